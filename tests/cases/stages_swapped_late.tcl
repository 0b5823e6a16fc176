# Stage table whose swapped source is two phases back.
block  pipe
port   EN    input      static  4
gate   a     4      asqual__buf_1   {A port:EN}
gate   b     1      asqual__buf_1   {A a}
gate   c     2      asqual__and2_1  {A !a B b}

# Stage table in which an and2 has a source for A only.
block  pipe
port   EN    input      static  4
gate   a     4      asqual__buf_1   {A port:EN}
gate   b     1      asqual__and2_1  {A a}

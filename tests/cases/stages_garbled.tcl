# Stage table with a line that is no gate.
gate   a     4      asqual__buf_1   {A port:EN}
wire   b     1      asqual__buf_1   {A a}
block  pipe
port   EN    input      static  4

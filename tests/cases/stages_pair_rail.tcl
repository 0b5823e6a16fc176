# Stage table in which an EQUAL gate's rail pair is joined to one rail of another gate.
block  pipe
port   EN    input      static  4
gate   a     4      asqual__buf_1   {A port:EN}
gate   b     1      asqual__buf_1   {A a.Y}

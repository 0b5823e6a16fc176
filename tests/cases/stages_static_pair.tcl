# Stage table in which a static buffer's single input is joined to a gate's rail pair.
block  pipe
port   EN    input      static  4
port   Q     output     static  4
gate   a     4      asqual__buf_1   {A port:EN}
gate   Q     -      asqual__sbuf_1  {A a}

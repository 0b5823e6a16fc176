# Stage table of a two-stage pipeline from EN with a constant and an output buffer.
block  pipe
port   EN    input      static  4
port   Q     output     static  1
gate   a     4      asqual__buf_1   {A port:EN}
gate   b     1      asqual__and2_1  {A a B 1}
gate   Q     -      asqual__sbuf_1  {A b.Y_N}

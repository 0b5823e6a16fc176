# Stage table in which a gate and a static gate differ only in case.
block  pipe
port   EN    input      static  4
port   Q     output     static  1
gate   a     4      asqual__buf_1   {A port:EN}
gate   q     1      asqual__buf_1   {A a}
gate   Q     -      asqual__sbuf_1  {A q.Y}

# Stage table whose input buffer on EN drives nothing: the s2e cell reads the port itself.
block  pipe
port   EN    input      static  4
port   Q     output     static  4
gate   en_in -      asqual__sbuf_1  {A port:EN}
gate   a     4      asqual__s2e_1   {D port:EN}
gate   Q     -      asqual__e2s_1   {A a}

# Stage table whose e2s cell reads a constant.
block  pipe
port   EN    input      static  4
port   Q     output     static  4
gate   a     4      asqual__s2e_1   {D port:EN}
gate   Q     -      asqual__e2s_1   {A 1}

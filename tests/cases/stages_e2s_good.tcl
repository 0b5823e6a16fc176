# Stage table of an input buffer, an s2e cell and an e2s cell that reads a swapped pair of phase 1.
block  pipe
port   EN    input      static  4
port   Q     output     static  1
gate   en_in -      asqual__sbuf_1  {A port:EN}
gate   a     4      asqual__s2e_1   {D en_in}
gate   b     1      asqual__buf_1   {A a}
gate   Q     -      asqual__e2s_1   {A !b}

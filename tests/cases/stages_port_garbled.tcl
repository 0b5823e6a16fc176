# Stage table whose port line gives no phase.
block  pipe
port   EN    input      static
gate   a     4      asqual__buf_1   {A port:EN}

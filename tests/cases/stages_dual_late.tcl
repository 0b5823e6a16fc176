# Stage table whose phase-2 gate reads a dual-rail port of phase 4, a phase late.
block  pipe
port   D     input      pair    4
port   y     output     pair    2
gate   x     1      asqual__buf_1   {A port:D}
gate   y     2      asqual__and2_1  {A x B port:!D}

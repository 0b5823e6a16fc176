# A block between two EQUAL neighbours: it takes the pair D from a neighbour's phase-4 gate, the
# static E through an s2e cell and the static F straight into a phase-2 gate, and hands the pair y
# = F & (D -> E) on to the next neighbour and D ^ E out as a static level.
block   bridge
vectors bridge.vectors

#      name  direction  kind    phase
port   D     input      pair    4
port   E     input      static  4
port   F     input      static  2
port   Q     output     static  1
port   y     output     pair    2

#      name  phase  cell            inputs
gate   held  4      asqual__s2e_1   {D port:E}
gate   x     1      asqual__xor2_1  {A port:D B held}
gate   a     1      asqual__and2_1  {A port:!D B held}
gate   y     2      asqual__oa3_1   {A1 !x A2 a B1 port:F}
gate   Q     -      asqual__e2s_1   {A x}

# Stages of the counter: Q0' = !CLR & (Q0 ^ EN), Q1' = !CLR & (Q1 ^ (Q0 & EN)), one EQUAL gate a
# stage, four stages a period. The syntax and the rules are those of doc "The counter", section
# "Your own block". EN and CLR enter on phase 4 through s2e cells; keep reads !CLR through an
# inverter. A gate that drives two gates, or the inputs of an X2 gate, is X2, but for the s2e
# cells, which come at X1 only, and s0, since oa3 has no X2 yet.
block   counter
vectors counter.vectors

#      name  direction  kind    phase
port   EN    input      static  4
port   CLR   input      static  4
port   Q0    output     static  4
port   Q1    output     static  4

#      name  phase  cell            inputs
gate   en_in  -     asqual__sbuf_1  {A port:EN}
gate   enable 4     asqual__s2e_1   {D en_in}
gate   keep  4      asqual__s2e_1   {D port:!CLR}
gate   x0    1      asqual__xor2_1  {A s0 B enable}
gate   c     1      asqual__wcsand2_1 {A s0 B enable}
gate   d1    1      asqual__buf_1   {A s1}
gate   keep1 1      asqual__buf_2   {A keep}
gate   x1    2      asqual__xor2_1  {A d1 B c}
gate   n0    2      asqual__and2_1  {A x0 B keep1}
gate   keep2 2      asqual__buf_1   {A keep1}
gate   n1    3      asqual__and2_2  {A x1 B keep2}
gate   m0    3      asqual__or2_1   {A n0 B 0}
gate   s1    4      asqual__or2_2   {A n1 B 0}
gate   s0    4      asqual__oa3_1   {A1 m0 A2 0 B1 1}
gate   Q0    -      asqual__e2s_1   {A s0}
gate   Q1    -      asqual__e2s_1   {A s1}

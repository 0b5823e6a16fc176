# Cell table. Sizes are in um; every nfet of an EQUAL cell has nfet_w, every pfet pfet_w, all have
# length. An EQUAL cell wider than the row's finger of 0.42 um takes its network that many times
# over in parallel, one finger each (X2: two), and is benched with a load chain a unit of drive. A
# static cell gives a width a stage (the inverter's, the buffer's two, the tie's cross pair), drawn
# as fingers of at most 0.42 um. An s2e cell is an EQUAL buffer of its one static input whose
# complement comes from a static inverter inside the cell, of the same sizes. An e2s cell is a latch
# on VPWR set by its EQUAL input pair; its lengths are those of the devices on the rails, of the
# keepers and inverters, and of the keepers' current limiter (study "Interface cells").
# trim is met1, in grid nodes of 0.24 um, added beside the rails to Y_N (positive) or Y (negative),
# and variant the routed placements passed over before the one drawn; both are chosen so that the
# outputs draw the same energy in every transition (study "Output balance and trim").
#    name  kind   function   drive  nfet_w  pfet_w  length  trim  variant
row  buf   equal  {A}        1      0.42    0.42    0.15    0     1
row  and2  equal  {A & B}    1      0.42    0.42    0.15    12    1
row  or2   equal  {A | B}    1      0.42    0.42    0.18    -2    6
row  xor2  equal  {A ^ B}    1      0.42    0.42    0.18    14    0
row  oa3   equal  {(A1 | A2) & B1}  1  0.42  0.42    0.18    12    3
row  buf   equal  {A}        2      0.84    0.84    0.15    -12   0
row  and2  equal  {A & B}    2      0.84    0.84    0.15    20    1
row  or2   equal  {A | B}    2      0.84    0.84    0.18    8     2
row  wcsand2 wcs  {A & B}    1      0.42    0.42    0.15    8     4
row  s2e   s2e    {D}        1      0.42    0.42    0.15    0     0
row  e2s   e2s    {X = A}    1      0.42    0.42    {0.15 0.3 4.0}  -  -
row  sinv  static {Y = !A}   1      {0.42}  {0.42}  0.15    -     -
row  sbuf  static {X = A}    1      {0.42 0.84}  {0.42 0.84}  0.15  -  -
row  conb  static {HI = 1, LO = 0}  1  {0.42}  {0.42}  0.15  -  -
row  tap   tap    {}         1      -       -       -       -     -
row  fill  fill   {}         1      -       -       -       -     -
row  fill  fill   {}         2      -       -       -       -     -

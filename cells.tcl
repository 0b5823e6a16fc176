# Cell table. Sizes are in um; every nfet of a cell has nfet_w, every pfet pfet_w, all have length.
# trim is met1, in grid nodes of 0.24 um, added beside the rails to Y_N (positive) or Y (negative)
# so that the outputs draw the same energy in every transition (study "Output balance and trim").
#    name  kind   function   drive  nfet_w  pfet_w  length  trim
row  buf   equal  {A}        1      0.42    0.42    0.15    0
row  and2  equal  {A & B}    1      0.42    0.42    0.15    3
row  or2   equal  {A | B}    1      0.42    0.42    0.15    -3
row  xor2  equal  {A ^ B}    1      0.42    0.42    0.15    14
row  oa3   equal  {(A1 | A2) & B1}  1  0.42  0.42    0.15    -12
row  tap   tap    {}         1      -       -       -       -
row  fill  fill   {}         1      -       -       -       -
row  fill  fill   {}         2      -       -       -       -

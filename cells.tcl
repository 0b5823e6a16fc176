# Cell table. Sizes are in um; every nfet of a cell has nfet_w, every pfet pfet_w, all have length.
#    name  kind   function   drive  nfet_w  pfet_w  length
row  buf   equal  {A}        1      0.42    0.42    0.15
row  and2  equal  {A & B}    1      0.42    0.42    0.15
row  tap   tap    {}         1      -       -       -
row  fill  fill   {}         1      -       -       -
row  fill  fill   {}         2      -       -       -

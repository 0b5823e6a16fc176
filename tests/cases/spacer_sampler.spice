* A stand-in for an EQUAL cell in the spacer tests: each output is high where its rail was high
* when PC last rose through 1.2362 V, 4.5 ns after PC's rising 50 % point at 13.56 MHz and a
* transition of 21.8 ns. So the setup limit is 4 ns and the hold limit 5 ns.
.subckt sampler A A_N PC VGND VNB VPB VPWR Y Y_N
Strue A true VGND PC open_below
Sfalse A_N false VGND PC open_below
Ctrue true VGND 1p
Cfalse false VGND 1p
By Y VGND V = 1.8 / (1 + exp(-100 * (V(true) - 0.9)))
Byn Y_N VGND V = 1.8 / (1 + exp(-100 * (V(false) - 0.9)))
.model open_below sw vt=-1.2362 vh=0 ron=1 roff=1e12
.ends

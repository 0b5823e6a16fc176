# Output balance and trim

An EQUAL cell draws the energy of one transition from PC between two peaks of PC: it gets back the
charge of the rail that was high and draws the charge of the rail that goes high. If Y and Y_N
carry different capacitance, a transition into Y costs more than one into Y_N, and NED grows with
the difference. On the four-phase bench, 0.25 fF more on Y of the extracted and2 moved NED at ss_hot from 0.33 to
0.57.

The router does not draw Y and Y_N alike, so each cell's table row has a trim: met1 runs beside
the rails (the tracks next to VGND and VPWR first, then others), in grid nodes of 0.24 um, added to
Y_N where the trim is positive and to Y where it is negative. A node there adds about 0.04 fF in
signoff's extraction. The trim is chosen by energy on the bench, not by equal wiring: for buf_1
equal wiring (17 nodes on Y_N) gave NED 0.185 at tt against 0.051 with no trim.

The figures come from `make balance CELL=... TRIMS=...` (bench/balance.tcl): buf_1 on the tree of
commit 4cda53a and and2_1 on that of commit 80e4f27, which changed only how a trim is drawn. Each
trim is drawn, extracted by signoff and run on the four-phase bench.

asqual__buf_1 (table: 0)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| -3 | 0.123 | 0.0530 | 1.240 | 0.154 | 0.0655 | 1.049 |
| -1 | 0.0732 | 0.0294 | 1.232 | 0.0880 | 0.0362 | 1.042 |
| 0 | 0.0511 | 0.0203 | 1.228 | 0.0624 | 0.0238 | 1.038 |
| 1 | 0.0706 | 0.0297 | 1.237 | 0.0793 | 0.0329 | 1.046 |
| 3 | 0.219 | 0.0888 | 1.252 | 0.252 | 0.104 | 1.059 |

asqual__and2_1 (table: 3)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| 0 | 0.292 | 0.0908 | 1.998 | 0.328 | 0.103 | 1.827 |
| 2 | 0.197 | 0.0612 | 2.032 | 0.228 | 0.0708 | 1.856 |
| 3 | 0.182 | 0.0575 | 2.041 | 0.206 | 0.0669 | 1.864 |
| 5 | 0.190 | 0.0598 | 2.058 | 0.205 | 0.0694 | 1.878 |
| 6 | 0.192 | 0.0598 | 2.062 | 0.207 | 0.0693 | 1.882 |
| 7 | 0.195 | 0.0618 | 2.069 | 0.209 | 0.0715 | 1.888 |
| 9 | 0.205 | 0.0705 | 2.089 | 0.222 | 0.0809 | 1.907 |

For and2 the trim takes NED from 0.328 to 0.206 at ss_hot; 3 to 6 nodes are about equally good,
and 3 was taken, which costs the least energy. A trim of 4 is not drawn: a run of met1 needs two
nodes at least, and beside the three on the VGND side there is no room for a fourth. NED is steep
in the trim (one node moves it by up to 0.06), so a change of the layout or the router calls for
this study again.

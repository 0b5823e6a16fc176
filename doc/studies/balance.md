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

The figures come from `make balance CELL=... TRIMS=...` (bench/balance.tcl) on the tree of commit
4cda53a: each trim is drawn, extracted by signoff and run on the four-phase bench.

asqual__buf_1 (table: 0)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| -3 | 0.123 | 0.0530 | 1.240 | 0.154 | 0.0655 | 1.049 |
| -1 | 0.0732 | 0.0294 | 1.232 | 0.0880 | 0.0362 | 1.042 |
| 0 | 0.0511 | 0.0203 | 1.228 | 0.0624 | 0.0238 | 1.038 |
| 1 | 0.0706 | 0.0297 | 1.237 | 0.0793 | 0.0329 | 1.046 |
| 3 | 0.219 | 0.0888 | 1.252 | 0.252 | 0.104 | 1.059 |

asqual__and2_1 (table: 5)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| 0 | 0.292 | 0.0908 | 1.998 | 0.328 | 0.103 | 1.827 |
| 3 | 0.197 | 0.0612 | 2.032 | 0.228 | 0.0708 | 1.856 |
| 4 | 0.182 | 0.0575 | 2.041 | 0.206 | 0.0669 | 1.864 |
| 5 | 0.187 | 0.0579 | 2.052 | 0.202 | 0.0674 | 1.873 |
| 6 | 0.190 | 0.0598 | 2.058 | 0.205 | 0.0694 | 1.878 |
| 7 | 0.192 | 0.0598 | 2.062 | 0.207 | 0.0693 | 1.882 |
| 9 | 0.198 | 0.0647 | 2.076 | 0.212 | 0.0746 | 1.894 |

For and2 the trim takes NED from 0.328 to 0.202 at ss_hot; 4 to 6 nodes are about equally good,
and 5 was taken. NED is steep in the trim (one node moves it by up to 0.06), so a change of the
layout or the router calls for this study again.

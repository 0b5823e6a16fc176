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
commit 4cda53a and and2_1 on that of commit 80e4f27, which changed only how a trim is drawn; or2_1,
xor2_1 and oa3_1 on the working tree of the commit that added them, one trim a process. Each trim
is drawn, extracted by signoff and run on the four-phase bench.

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

asqual__or2_1 (table: -3)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| -6 | 0.238 | 0.0699 | 2.145 | 0.255 | 0.0786 | 1.961 |
| -4 | 0.234 | 0.0691 | 2.135 | 0.252 | 0.0779 | 1.952 |
| -3 | 0.230 | 0.0710 | 2.125 | 0.248 | 0.0798 | 1.944 |
| -2 | 0.235 | 0.0744 | 2.117 | 0.265 | 0.0834 | 1.936 |
| 0 | 0.268 | 0.0870 | 2.093 | 0.302 | 0.0972 | 1.916 |
| 2 | 0.293 | 0.0977 | 2.104 | 0.327 | 0.109 | 1.925 |

asqual__xor2_1 (table: 14)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| 0 | 0.315 | 0.105 | 4.268 | 0.323 | 0.110 | 4.151 |
| 2 | 0.287 | 0.0943 | 4.280 | 0.294 | 0.0985 | 4.161 |
| 4 | 0.262 | 0.0856 | 4.291 | 0.268 | 0.0894 | 4.171 |
| 6 | 0.231 | 0.0729 | 4.318 | 0.239 | 0.0762 | 4.195 |
| 8 | 0.219 | 0.0669 | 4.334 | 0.227 | 0.0700 | 4.209 |
| 10 | 0.209 | 0.0640 | 4.347 | 0.216 | 0.0669 | 4.221 |
| 12 | 0.207 | 0.0637 | 4.355 | 0.213 | 0.0666 | 4.228 |
| 14 | 0.200 | 0.0636 | 4.368 | 0.206 | 0.0666 | 4.240 |

asqual__oa3_1 (table: -12)

| trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|
| -24 | 0.291 | 0.0853 | 3.033 | 0.320 | 0.0962 | 2.886 |
| -16 | 0.287 | 0.0844 | 3.024 | 0.315 | 0.0952 | 2.879 |
| -14 | 0.252 | 0.0737 | 3.005 | 0.282 | 0.0846 | 2.861 |
| -13 | 0.252 | 0.0721 | 2.994 | 0.283 | 0.0830 | 2.852 |
| -12 | 0.252 | 0.0732 | 2.987 | 0.283 | 0.0842 | 2.845 |
| -11 | 0.252 | 0.0758 | 2.982 | 0.283 | 0.0868 | 2.841 |
| -10 | 0.252 | 0.0781 | 2.979 | 0.283 | 0.0891 | 2.838 |
| -8 | 0.278 | 0.0860 | 2.971 | 0.306 | 0.0972 | 2.832 |
| -4 | 0.330 | 0.101 | 2.958 | 0.360 | 0.113 | 2.819 |
| 0 | 0.399 | 0.128 | 2.943 | 0.431 | 0.140 | 2.806 |
| 4 | 0.465 | 0.160 | 2.973 | 0.499 | 0.174 | 2.832 |

For or2 and xor2 we took the trim with the least NED at ss_hot. For oa3 NED stays at 0.283 at
ss_hot from -10 to -14 and is steep on both sides, so we took the middle of that plateau, where a
small change of the wiring keeps it. A trim of -20 is not drawn: Y found room for 19 nodes only.
On the plateau NED is no longer set by the outputs: the four-phase bench on the schematic netlists,
with no wiring at all (`make bench CELL=asqual__oa3_1 BENCH_NETLISTS="build/netlist/asqual__oa3_1.spice
build/netlist/asqual__buf_1.spice"`), already gives 0.269 at tt. There the transitions into the
symbols 000, 110 and 111 (A1 A2 B1) cost 1.8 to 2.1 fJ and those into the others 2.3 to 2.5 fJ.

Before the placements were ranked by the span of their inner nodes (see the specification's
layout section), oa3 stood on 13 sites with its inner nodes spread over 20 columns; trims of 10,
16 and 22 on Y_N there gave NED 0.64, 0.62 and 0.60 at ss_hot, since e3_1, which the inputs can
leave charged, carried 0.80 fF of wiring.

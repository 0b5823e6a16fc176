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
drawn before the met2 pins, equal wiring (17 nodes on Y_N) gave NED 0.185 at tt against 0.051
with no trim.

The trim moves energy between the two outputs only. What the inputs do to the energy (their
coupling to PC and to the outputs, and the charge left on the inner stack nodes) depends on where
the router puts each net, and a trim can't undo it. So each row also has a variant, the number of
routed placements that the generator passes over before the one it draws, and the variant and
the trim are chosen together.

The figures come from `make balance CELL=... VARIANT=... TRIMS=...` (bench/balance.tcl) on the
working tree of the commit that gave the cells their met2 pins, one trim a process. Each trim is
drawn, extracted by signoff and run on the four-phase bench, with the extracted asqual__buf_1 of
the table as the bench's drivers and loads.

| cell | variant | trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_1 | 1 | -2 | 0.128 | 0.0521 | 1.337 | 0.152 | 0.0622 | 1.131 |
| asqual__buf_1 | 1 | 0 (table) | 0.0734 | 0.0315 | 1.330 | 0.0876 | 0.0371 | 1.125 |
| asqual__buf_1 | 1 | 2 | 0.187 | 0.0744 | 1.358 | 0.221 | 0.0898 | 1.148 |
| asqual__and2_1 | 1 | 8 | 0.269 | 0.0853 | 2.202 | 0.296 | 0.0961 | 2.013 |
| asqual__and2_1 | 1 | 10 | 0.194 | 0.0613 | 2.221 | 0.222 | 0.0713 | 2.029 |
| asqual__and2_1 | 1 | 12 (table) | 0.161 | 0.0478 | 2.238 | 0.188 | 0.0583 | 2.045 |
| asqual__and2_1 | 1 | 14 | 0.160 | 0.0476 | 2.248 | 0.186 | 0.0579 | 2.054 |
| asqual__or2_1 | 6 | -7 | 0.223 | 0.0721 | 2.290 | 0.238 | 0.0812 | 2.094 |
| asqual__or2_1 | 6 | -5 | 0.218 | 0.0674 | 2.279 | 0.234 | 0.0761 | 2.084 |
| asqual__or2_1 | 6 | -4 (table) | 0.216 | 0.0674 | 2.275 | 0.232 | 0.0762 | 2.080 |
| asqual__xor2_1 | 0 | 8 | 0.217 | 0.0762 | 4.473 | 0.222 | 0.0794 | 4.340 |
| asqual__xor2_1 | 0 | 11 | 0.207 | 0.0733 | 4.484 | 0.215 | 0.0764 | 4.350 |
| asqual__xor2_1 | 0 | 14 (table) | 0.203 | 0.0702 | 4.496 | 0.211 | 0.0732 | 4.362 |
| asqual__xor2_1 | 0 | 20 | 0.201 | 0.0683 | 4.514 | 0.209 | 0.0713 | 4.378 |
| asqual__oa3_1 | 3 | 8 | 0.232 | 0.0661 | 3.349 | 0.259 | 0.0761 | 3.186 |
| asqual__oa3_1 | 3 | 12 (table) | 0.228 | 0.0682 | 3.380 | 0.256 | 0.0776 | 3.214 |
| asqual__oa3_1 | 3 | 14 | 0.228 | 0.0685 | 3.390 | 0.255 | 0.0778 | 3.224 |
| asqual__oa3_1 | 3 | 16 | 0.227 | 0.0678 | 3.403 | 0.254 | 0.0772 | 3.236 |

Some trims are not drawn, because a run of met1 takes two nodes at least and the free tracks beside
the first runs hold fewer: buf_1 at -1 and 1, and2_1 at 16, or2_1 at -1 and -3, xor2_1 at 17 and oa3_1 at
10. We took the trim with the least NED at ss_hot, or the least energy where NED is flat within
0.002 (and2_1 at 12 against 14, xor2_1 at 14 against 20, oa3_1 at 12 against 14 and 16).

The variants were searched first, at ss_hot only, by a scratch script that draws a variant at a
trim, has signoff extract it and runs the bench; the drivers there were the buf_1 drawn before its
own variant was chosen, so its figures differ from the table's in the third decimal. Each entry is
the least NED at ss_hot over the trims tried (for buf_1 -6 to 18, and2_1 0 to 16, or2_1 -10 to -1,
oa3_1 -4 to 16). xor2_1 routes only by negotiation with its pins placed after the nets, and
routing one placement of it took 12 to 44 s in these runs, so we kept its variant 0 and searched
only its trim.

| cell | variant: least NED at ss_hot (trim) |
|---|---|
| asqual__buf_1 | 0: 0.193 (13), 1: 0.088 (0), 2: 0.168 (0), 3: 0.202 (0), 4: 0.165 (0), 5: 0.174 (0) |
| asqual__and2_1 | 0: 0.392 (12), 1: 0.165 (12), 2: 0.328 (16) |
| asqual__or2_1 | 4: 0.335 (-7), 5: 0.233 (-7), 6: 0.209 (-4), 7: 0.296 (-10) |
| asqual__oa3_1 | 0: 0.582 (-4), 1: 0.276 (4), 2: 0.291 (-4), 3: 0.251 (16) |

The spread between variants of one cell, up to 0.3 in NED at the same trim, is larger than what
any trim does, and we have found no figure of a placement that predicts it short of the bench. So
the variant and trim must be chosen again whenever the router, the pin style or a cell's
placement changes.

Before the met2 pins (study "Pin access"), the table held trims of 0 (buf_1), 3 (and2_1), -3
(or2_1), 14 (xor2_1) and -12 (oa3_1), each on its first routed placement, which gave NED 0.062, 0.206, 0.248, 0.206
and 0.283 at ss_hot. On the plateau of oa3 NED was no longer set by the outputs: the four-phase
bench on the schematic netlists, with no wiring at all (`make bench CELL=asqual__oa3_1
BENCH_NETLISTS="build/netlist/asqual__oa3_1.spice build/netlist/asqual__buf_1.spice"`), already
gives 0.269 at tt.

## X2 cells

The X2 cells were searched the same way on the working tree of the commit that added them, with
`make balance` on their final placements and two load chains on the bench, as in their
specification rows; the drivers are the table's asqual__buf_1. Each run is one process with both
corners.

| cell | variant | trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_2 | 0 | -16 | 0.139 | 0.0536 | 2.275 | 0.164 | 0.0641 | 1.889 |
| asqual__buf_2 | 0 | -12 (table) | 0.138 | 0.0537 | 2.267 | 0.163 | 0.0645 | 1.882 |
| asqual__buf_2 | 0 | -8 | 0.140 | 0.0640 | 2.253 | 0.169 | 0.0784 | 1.869 |
| asqual__buf_2 | 0 | 0 | 0.414 | 0.190 | 2.193 | 0.486 | 0.235 | 1.819 |
| asqual__and2_2 | 1 | 8 | 0.211 | 0.0625 | 3.661 | 0.248 | 0.0749 | 3.294 |
| asqual__and2_2 | 1 | 14 | 0.208 | 0.0616 | 3.673 | 0.245 | 0.0739 | 3.305 |
| asqual__and2_2 | 1 | 20 (table) | 0.199 | 0.0597 | 3.698 | 0.238 | 0.0722 | 3.329 |
| asqual__or2_2 | 2 | 4 | 0.211 | 0.0631 | 3.912 | 0.228 | 0.0723 | 3.555 |
| asqual__or2_2 | 2 | 8 (table) | 0.198 | 0.0600 | 3.946 | 0.214 | 0.0693 | 3.585 |
| asqual__or2_2 | 2 | 12 | 0.193 | 0.0601 | 3.990 | 0.220 | 0.0694 | 3.624 |

buf_2 was tried from 16 to -20. Some trims are not drawn: and2_2's Y takes 7 nodes at most on
variant 0 and its Y_N 15, and or2_2's Y takes 7 on variant 0 and its Y_N 15 on variant 2. The variants, as least NED at ss_hot (trim):

| cell | variant: NED at ss_hot (trim) |
|---|---|
| asqual__buf_2 | 0: 0.163 (-12), 1: 0.525 (-12), 2: 0.654 (-12) |
| asqual__and2_2 | 0: 0.471 (8), 1: 0.238 (20), 2: 0.697 (8), 3: 0.568 (8), 4: 0.432 (14), 5: 0.239 (14) |
| asqual__or2_2 | 0: 0.370 (0), 1: 0.482 (-6), 2: 0.214 (8), 3: 0.299 (0), 4: 0.321 (-6), 5: 0.479 (-6), 6: 0.233 (6), 7: 0.299 (0), 8: 0.371 (0) |

The first X2 placements, before the search counted a placement once whatever finger copy stands
where, had every variant of a cell drawn alike, since the routed placements passed over differed
only in the copies' names; buf_2 then reached 0.274 at ss_hot at best (trim -32, 14 sites), and
or2_2 no better than 0.314 (trim -24, 18 sites). The same buf_1 with two load chains in place of
one gave NED 0.249 at tt against 0.073, so a load's share of the imbalance grows with the load
and a cell's trim holds for the load it was benched with (specification, "Drives").

## The WCS-QuAL reference

asqual__wcsand2_1 was searched on the working tree of the commit that added it, with `make balance`
and one load chain, one process a variant and trim, several at once; the drivers are the table's
asqual__buf_1.

| cell | variant | trim | NED tt | NSD tt | energy tt (fJ) | NED ss_hot | NSD ss_hot | energy ss_hot (fJ) |
|---|---|---|---|---|---|---|---|---|
| asqual__wcsand2_1 | 0 | -8 | 0.343 | 0.109 | 3.825 | 0.362 | 0.116 | 3.683 |
| asqual__wcsand2_1 | 0 | -4 | 0.330 | 0.104 | 3.816 | 0.349 | 0.112 | 3.675 |
| asqual__wcsand2_1 | 0 | 0 | 0.264 | 0.0838 | 3.802 | 0.278 | 0.0914 | 3.662 |
| asqual__wcsand2_1 | 0 | 2 | 0.226 | 0.0751 | 3.830 | 0.250 | 0.0834 | 3.689 |
| asqual__wcsand2_1 | 0 | 4 | 0.219 | 0.0727 | 3.838 | 0.243 | 0.0811 | 3.695 |
| asqual__wcsand2_1 | 0 | 7 | 0.221 | 0.0729 | 3.843 | 0.245 | 0.0813 | 3.700 |
| asqual__wcsand2_1 | 2 | -4 | 0.279 | 0.0887 | 3.646 | 0.306 | 0.0980 | 3.499 |
| asqual__wcsand2_1 | 2 | 0 | 0.231 | 0.0758 | 3.625 | 0.255 | 0.0868 | 3.481 |
| asqual__wcsand2_1 | 2 | 4 | 0.216 | 0.0754 | 3.649 | 0.242 | 0.0872 | 3.502 |
| asqual__wcsand2_1 | 4 | -4 | 0.255 | 0.0850 | 3.642 | 0.277 | 0.0942 | 3.496 |
| asqual__wcsand2_1 | 4 | 0 | 0.201 | 0.0712 | 3.622 | 0.223 | 0.0823 | 3.478 |
| asqual__wcsand2_1 | 4 | 4 | 0.177 | 0.0708 | 3.646 | 0.198 | 0.0827 | 3.499 |
| asqual__wcsand2_1 | 4 | 6 | 0.166 | 0.0720 | 3.656 | 0.185 | 0.0844 | 3.508 |
| asqual__wcsand2_1 | 4 | 8 (table) | 0.159 | 0.0743 | 3.668 | 0.182 | 0.0869 | 3.519 |
| asqual__wcsand2_1 | 4 | 10 | 0.172 | 0.0814 | 3.693 | 0.200 | 0.0945 | 3.540 |
| asqual__wcsand2_1 | 4 | 12 | 0.189 | 0.0860 | 3.709 | 0.215 | 0.0994 | 3.555 |
| asqual__wcsand2_1 | 6 | 0 | 0.212 | 0.0723 | 3.625 | 0.235 | 0.0833 | 3.481 |
| asqual__wcsand2_1 | 6 | 4 | 0.189 | 0.0719 | 3.648 | 0.211 | 0.0838 | 3.502 |

Variants 1, 3 and 5 at trim 0 gave NED 0.472, 0.469 and 0.466 at ss_hot. On variant 0, trims of 6
and 8 are not drawn: Y_N took only 5 and 7 of their nodes. Variants 1
and 2, and 3 and 4, have the same lower row and differ above it. The trim of least NED at ss_hot
on variant 4 is 8, with NSD rising past it. Each draw of this cell takes 4 to 11 minutes, most of
it in the placements that don't route (specification, "Cells").

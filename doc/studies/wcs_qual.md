# WCS-QuAL against EQUAL

The EQUAL paper ("Efficient Quasi-Adiabatic Logic", Sections III to V and Table I) sets its and2
against the WCS-QuAL and2: 12 devices against 20, less energy, and NED and NSD only slightly worse.
We built the WCS-QuAL and2 as asqual__wcsand2_1 with the same generator, row template, device size
(every nfet and both pfets W = 0.42, L = 0.15), trim study and bench as the EQUAL asqual__and2_1,
so that the two are compared in SKY130 after extraction rather than quoted from 65 nm. The
specification's section "Networks" gives both networks; the counter uses the reference for its
gate c.

## The two cells

| | asqual__and2_1 | asqual__wcsand2_1 |
|---|---|---|
| E1 (PC to Y) and E3 (VGND to Y_N) | A · B | A · B + B · A |
| E2 (PC to Y_N) and E4 (VGND to Y) | A_N + B_N | (A_N + B_N) · (B_N + A_N) |
| nodes inside the networks | 2 | 6 |
| width (sites) | 10 | 14 |
| variant and trim | 1 and 12 | 4 and 8 |
| placement | E3 beside E4, inputs pinned first | E4 beside E3, pins after the nets, negotiated |

Each cell has its own variant and trim from the study "Output balance and trim", chosen for the
least NED at ss_hot on the bench below.

## After extraction

The four-phase bench of the specification ("Four-phase bench"), one load chain, on the netlists
that signoff extracts, from `signoff run signoff/asqual.toml` on the working tree of the commit
that added the reference, which passed every item of both cells; then `make compare`
(bench/compare.tcl), which reads that run's bench values and the committed Liberty files. The
delays are Liberty's at a PC transition of 21.8 ns; the PC capacitance is the PC pin's.

| cell | devices | area (um2) | corner | energy (fJ) | NED | NSD | PC capacitance (fF) | PC to Y rise / fall at 3 fF (ps) |
|---|---|---|---|---|---|---|---|---|
| asqual__and2_1 | 12 | 15.984 | tt | 2.238 | 0.161 | 0.0478 | 7.43 | 335 / 353 |
| asqual__and2_1 | 12 | 15.984 | ss_hot | 2.045 | 0.188 | 0.0583 | 7.71 | 342 / 344 |
| asqual__wcsand2_1 | 20 | 22.378 | tt | 3.668 | 0.159 | 0.0743 | 9.49 | 246 / 276 |
| asqual__wcsand2_1 | 20 | 22.378 | ss_hot | 3.519 | 0.182 | 0.0869 | 9.88 | 284 / 302 |

The energy of each transition, from one PC1 peak to the next, with the symbol written as A then
B (the same run). The mean of each column is the energy above to the last digit printed.

| inputs from, to | and2_1 tt (fJ) | wcsand2_1 tt (fJ) | and2_1 ss_hot (fJ) | wcsand2_1 ss_hot (fJ) |
|---|---|---|---|---|
| 11, 00 | 2.099 | 3.347 | 1.895 | 3.170 |
| 00, 00 | 2.149 | 3.341 | 1.925 | 3.143 |
| 00, 01 | 2.356 | 3.949 | 2.171 | 3.821 |
| 01, 00 | 2.032 | 3.325 | 1.806 | 3.133 |
| 00, 10 | 2.344 | 3.955 | 2.157 | 3.831 |
| 10, 00 | 2.043 | 3.327 | 1.818 | 3.135 |
| 00, 11 | 2.422 | 3.486 | 2.224 | 3.301 |
| 11, 01 | 2.265 | 3.929 | 2.100 | 3.827 |
| 01, 01 | 2.228 | 3.919 | 2.044 | 3.801 |
| 01, 10 | 2.228 | 3.944 | 2.039 | 3.826 |
| 10, 01 | 2.249 | 3.944 | 2.064 | 3.826 |
| 01, 11 | 2.305 | 3.462 | 2.109 | 3.285 |
| 11, 10 | 2.257 | 3.929 | 2.089 | 3.827 |
| 10, 10 | 2.220 | 3.922 | 2.031 | 3.803 |
| 10, 11 | 2.310 | 3.463 | 2.112 | 3.285 |
| 11, 11 | 2.307 | 3.449 | 2.129 | 3.290 |

The reference's energies fall into three groups by the new symbol, whatever the one before: 3.33
to 3.35 fJ into 00, 3.45 to 3.49 into 11, and 3.92 to 3.96 into 01 and 10 at tt. The EQUAL and2
spreads more evenly, from 2.03 to 2.42 fJ. So the two cells have almost the same NED, the spread
between the extremes, while the reference's NSD is half as large again, since eight of its sixteen
transitions sit at the top of its range. With exactly one input high, one of the reference's two
E1 stacks has its device next to PC on and its device next to Y off, so its inner node follows PC
alone, which neither 00 nor 11 does; we read this from the structure and have not measured that
node's charge on the bench.

## Before wiring

The same bench on the schematic netlists, with no wiring at all and no trim (`make bench
CELL=... CORNER=... BENCH_NETLISTS="build/netlist/CELL.spice build/netlist/asqual__buf_1.spice"`
on the same working tree):

| cell | energy tt / ss_hot (fJ) | NED tt / ss_hot | NSD tt / ss_hot |
|---|---|---|---|
| asqual__and2_1 | 1.473 / 1.391 | 0.284 / 0.332 | 0.0912 / 0.110 |
| asqual__wcsand2_1 | 2.993 / 3.019 | 0.232 / 0.255 | 0.127 / 0.141 |

## The paper's figures

From another process (65 nm, a sinusoidal power-clock of 1.2 V at 13.56 MHz, simulated before
layout), as context and not as limits:

| figure | EQUAL NAND/AND | WCS-QuAL NAND/AND | where |
|---|---|---|---|
| energy per transition | 1.75 fJ | 2.1 fJ | Table I |
| devices | 12 | 20 | Table I |
| energy over the 16 transitions | 30 fJ, 18 % below WCS-QuAL | | Section V |
| NED and NSD | worse than SPGAL's and WCS-QuAL's by 8 % and 4 % at most | | Section V |

## Where SKY130 agrees with the paper

| figure | paper | SKY130 after extraction, tt / ss_hot | agrees |
|---|---|---|---|
| devices | EQUAL 40 % fewer | the same, by construction | yes |
| energy | EQUAL 17 % below WCS-QuAL | EQUAL 39 % / 42 % below | ranking yes, gap larger |
| NED | EQUAL slightly worse | EQUAL 1 % / 3 % above | yes |
| NSD | EQUAL slightly worse | EQUAL 36 % / 33 % below | no |
| area | not given | EQUAL 29 % smaller | |

The ranking of energy and devices holds in SKY130, and the gap in energy is more than twice the
paper's:
the reference's eight extra devices add 2.1 fF to the PC pin, four more inner nodes and four more
sites of wiring, at 1.8 V instead of 1.2 V. NED after extraction is set mostly by each cell's
trim, which the study chose for the least NED; the two cells end up within 3 % of one another, as
the paper finds. Before wiring, where the networks alone decide, the reference's NED is lower by 18
to 23 %, more than the paper's 8 %, in its favour. NSD goes the other way at both stages: the
reference's grouping of energies by symbol, above, makes its NSD larger. The paper gives its NED
and NSD as bars in a figure that the text we have does not hold, and in words as in the table.

The reference is faster from PC to Y, whose rise goes through two stacks in parallel, and slower
to Y_N (397 against 234 ps rising at tt, specification "Characterised figures"), whose E2 is two
parallel pairs in series.

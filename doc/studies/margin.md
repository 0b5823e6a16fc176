# Margin under mismatch and load

A cell's NED and NSD are specified at its own load on the four-phase bench: one chain of two
asqual__buf_1 a unit of drive, on phases 2 and 3 (specification, "Four-phase bench"). Two things
move them from there. Device mismatch spreads them round the nominal point, and the mismatch
score (30 samples with fixed seeds at tt and ss_hot, signoff/corners.toml) had a worst sample past
the specification's limits for or2_1, oa3_1 and xor2_1 (NED) and buf_2 (NSD). And a heavier load
moves the nominal point itself. This study measures the second, then tries the levers on the
first, and gives the choice that the table now holds.

## Load

`make margin-loads` runs every EQUAL cell's bench with one, two and four load chains at tt and
ss_hot (`make bench CELL=... CORNER=... LOADS=N`, bench/run.tcl with loads=N) and tabulates them
with bench/margin.tcl. Besides the bench's figures it splits the cell's own PC energy by the rail
that each cycle drives high, and gives the spread, the greatest less the least cycle. The X1
cells' own and four-PC figures are in the specification ("Load"); here are the spread and the
rail split of every cell, and the X2 cells' figures, each with one, two and four chains. From the
runs on the working tree of the commit that drew or2, oa3 and xor2 at 0.18 um (below), energies
in fJ:

| cell | corner | spread | Y high | Y_N high |
|---|---|---|---|---|
| asqual__buf_1 | tt | 0.102 / 0.235 / 0.619 | 1.366 / 0.900 / 0.062 | 1.294 / 0.771 / -0.182 |
| asqual__buf_1 | ss_hot | 0.104 / 0.229 / 0.614 | 1.159 / 0.626 / -0.340 | 1.090 / 0.500 / -0.576 |
| asqual__and2_1 | tt | 0.390 / 0.491 / 0.932 | 2.336 / 1.856 / 0.995 | 2.206 / 1.659 / 0.657 |
| asqual__and2_1 | ss_hot | 0.418 / 0.541 / 0.990 | 2.143 / 1.599 / 0.619 | 2.012 / 1.399 / 0.273 |
| asqual__or2_1 | tt | 0.523 / 0.696 / 1.029 | 2.772 / 2.448 / 1.897 | 2.602 / 2.235 / 1.615 |
| asqual__or2_1 | ss_hot | 0.522 / 0.696 / 1.029 | 2.466 / 2.040 / 1.291 | 2.303 / 1.839 / 1.033 |
| asqual__xor2_1 | tt | 1.065 / 0.925 / 1.125 | 5.257 / 4.949 / 4.438 | 5.053 / 4.686 / 4.058 |
| asqual__xor2_1 | ss_hot | 1.091 / 0.954 / 1.128 | 4.999 / 4.595 / 3.900 | 4.815 / 4.355 / 3.549 |
| asqual__oa3_1 | tt | 0.883 / 0.942 / 1.259 | 3.842 / 3.499 / 2.919 | 4.027 / 3.618 / 2.900 |
| asqual__oa3_1 | ss_hot | 0.963 / 1.031 / 1.371 | 3.567 / 3.127 / 2.359 | 3.745 / 3.239 / 2.332 |
| asqual__wcsand2_1 | tt | 0.631 / 0.738 / 1.013 | 3.465 / 2.981 / 2.102 | 3.736 / 3.214 / 2.264 |
| asqual__wcsand2_1 | ss_hot | 0.698 / 0.835 / 1.128 | 3.290 / 2.741 / 1.741 | 3.595 / 3.011 / 1.948 |

| X2 cell | corner | own PC | NED | NSD | spread | four PCs | NED | NSD |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_2 | tt | 2.803 / 2.267 / 1.252 | 0.051 / 0.138 / 0.450 | 0.0210 / 0.0537 / 0.2117 | 0.144 / 0.331 / 0.718 | 6.748 / 9.405 / 14.762 | 0.037 / 0.035 / 0.044 | 0.0139 / 0.0148 / 0.0169 |
| asqual__buf_2 | ss_hot | 2.490 / 1.882 / 0.727 | 0.056 / 0.163 / 0.673 | 0.0231 / 0.0645 / 0.3662 | 0.141 / 0.328 / 0.716 | 5.817 / 8.062 / 12.601 | 0.046 / 0.044 / 0.050 | 0.0168 / 0.0179 / 0.0202 |
| asqual__and2_2 | tt | 4.268 / 3.698 / 2.613 | 0.170 / 0.199 / 0.314 | 0.0537 / 0.0597 / 0.0981 | 0.789 / 0.805 / 0.938 | 10.069 / 12.704 / 18.020 | 0.135 / 0.116 / 0.097 | 0.0434 / 0.0360 / 0.0286 |
| asqual__and2_2 | ss_hot | 3.969 / 3.329 / 2.107 | 0.198 / 0.238 / 0.408 | 0.0615 / 0.0722 / 0.1345 | 0.867 / 0.876 / 1.012 | 8.882 / 11.110 / 15.615 | 0.154 / 0.133 / 0.114 | 0.0513 / 0.0428 / 0.0341 |
| asqual__or2_2 | tt | 5.186 / 4.807 / 4.109 | 0.125 / 0.163 / 0.257 | 0.0382 / 0.0480 / 0.0789 | 0.703 / 0.862 / 1.208 | 10.753 / 13.505 / 19.059 | 0.145 / 0.117 / 0.088 | 0.0485 / 0.0386 / 0.0280 |
| asqual__or2_2 | ss_hot | 4.729 / 4.246 / 3.341 | 0.153 / 0.181 / 0.306 | 0.0456 / 0.0574 / 0.0987 | 0.791 / 0.861 / 1.207 | 9.348 / 11.658 / 16.330 | 0.176 / 0.143 / 0.112 | 0.0593 / 0.0478 / 0.0352 |

### Why they move

Every added chain takes 0.33 to 0.57 fJ at tt from the energy that the cell draws from its own PC,
in every cell, X2 as X1, and nearly the same amount for each chain: buf_1 draws 1.330, 0.835 and
-0.060 fJ with one, two and four chains, 0.47 fJ less a chain. The cells at 0.18 um lose least
(0.34 to 0.39 fJ for the second chain, against 0.50 to 0.57 at 0.15 um), which we have not
explained. The sum of the bench's four PCs
meanwhile grows by what the added gates draw, and the bench shows where the difference goes.
From the same runs at tt, each PC's mean energy a cycle with one, two and four chains behind buf_1
under test (read from each run's values, not a second simulation):

| PC | gates on it | 1 chain (fJ) | 2 chains (fJ) | 4 chains (fJ) |
|---|---|---|---|---|
| PC1 | buf_1 under test | 1.330 | 0.835 | -0.060 |
| PC2 | one load buffer a chain, each with one load | 1.328 | 2.650 | 5.277 |
| PC3 | one load buffer a chain, each with none | 1.860 | 3.719 | 7.436 |
| PC4 | the driving buffer | 1.455 | 1.456 | 1.458 |

A buffer with no load draws 1.86 fJ (PC3), one with one load 1.33 fJ (PC2 and PC1 with one chain),
and the buffer under test draws 0.47 fJ less for each chain more. So each load gate hands about
0.5 fJ back to the PC of the gate that drives it. We read this as the load's input devices, gated
by the driver's high rail, carrying their channel up as the load's own PC rises and pushing charge
back through the gate capacitance into that rail, which the driver's conducting device returns to
its own PC, past its peak and falling. The load draws that charge from its own PC, so the energy
moves between power-clocks and the sum stays what the gates dissipate: the four PCs' sum grows by
2.69 fJ for the second chain at tt (buf_1 under test), 1.33 + 1.86 - 0.50 from the table above.

NED rises with load for two reasons, both in the table. The mean falls while the transitions'
differences stay, so the same spread is a larger share of a smaller energy. And the spread grows,
in every cell but xor2_1, whose spread is much the same with every load. In every cell the cycles
that drive Y_N high lose more than those that drive Y high, by 0.04 to 0.07 fJ a chain (buf_1:
1.30 fJ against 1.48 fJ from one chain to four). Since it is so in cells of every function, it is the load buffer that hands back more through A_N than through A. Its
Liberty capacitance differs by 1.7 % between the two pins (1.938 against 1.971 fF at tt), which
would account for about 0.01 fJ of the 0.06, so the rest must come from how each input's devices
sit in the load's own layout, which we have not separated. The cell's trim was
chosen for one chain and can't follow a load that grows on one rail more than on the other. The
four-PC sum, where the returned charge cancels, keeps its NED nearly flat or falling with load
(and2_1: 0.070, 0.053 and 0.053 at tt; buf_2, the most that it rises: 0.035 to 0.044).

For a user this means the cell's own figure is its figure at its own load only, and the drive
rule (doc "The counter", section "Your own block") is what keeps a gate's own balance: an X1 gate
drives one X1 input pair, an X2 gate two. What an attacker measures on a power-clock is the sum
over the gates on it, and there each gate's loss is what counts, which the four-PC columns give.

## Levers against mismatch

Each candidate is the project copied with its table's row changed (`tclsh bench/margin.tcl
candidate FOLDER CELL:length=L ...`): the cell drawn and extracted anew, `signoff sim
signoff/corners.toml BENCH --samples 30` at tt and ss_hot (the score's samples, seeds 1 to 30, the
mismatch on every device of the bench), the nominal bench at ss_cold, ff_cold and ff_hot, and the
cell characterised at tt and ss_hot; the table gives the tt delay, PC to Y rise and fall at a PC
transition of 21.8 ns and 3 fF. `make balance` in the candidate's copy chose the trim anew at the new length. The base
rows are the same procedure on the table as it was, and give the score's own figures again. From
the runs on copies of the working tree of the commit before the change, energies in fJ, tt /
ss_hot:

| candidate | cell | L (um) | trim | energy | NED | NED worst | NED mean ss_hot | NSD worst | NED ff_hot | PC to Y rise / fall tt (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| base | or2_1 | 0.15 | -4 | 2.275 / 2.080 | 0.216 / 0.232 | 0.295 / **0.312** | 0.241 | 0.0905 / 0.0990 | 0.259 | 233 / 265 |
| | or2_1 | 0.18 | -4 | 2.750 / 2.443 | 0.183 / 0.201 | 0.266 / 0.285 | 0.209 | 0.0788 / 0.0894 | | 278 / 339 |
| chosen | or2_1 | 0.18 | -2 | 2.729 / 2.426 | 0.176 / 0.195 | 0.259 / 0.280 | 0.199 | 0.0749 / 0.0833 | 0.243 | 276 / 336 |
| | or2_1 | 0.22 | -4 | 3.300 / 2.908 | 0.155 / 0.173 | 0.205 / 0.217 | 0.183 | 0.0557 / 0.0656 | | 222 / 274 |
| chosen | or2_2 | 0.18 | 8 | 4.807 / 4.245 | 0.163 / 0.181 | 0.228 / 0.255 | 0.193 | 0.0706 / 0.0789 | 0.228 | 210 / 249 |
| base | oa3_1 | 0.15 | 12 | 3.380 / 3.214 | 0.228 / 0.256 | **0.316 / 0.333** | 0.273 | 0.0893 / 0.0987 | 0.279 | 401 / 432 |
| chosen | oa3_1 | 0.18 | 12 | 3.958 / 3.679 | 0.202 / 0.233 | 0.255 / 0.277 | 0.240 | 0.0709 / 0.0792 | | 528 / 600 |
| | oa3_1 | 0.22 | 12 | 4.653 / 4.300 | 0.182 / 0.211 | 0.220 / 0.242 | 0.216 | 0.0616 / 0.0706 | | 467 / 578 |
| base | xor2_1 | 0.15 | 14 | 4.496 / 4.362 | 0.203 / 0.211 | 0.294 / **0.3003** | 0.220 | 0.1077 / 0.1101 | 0.224 | 460 / 500 |
| chosen | xor2_1 | 0.18 | 14 | 5.155 / 4.907 | 0.184 / 0.196 | 0.246 / 0.256 | 0.196 | 0.0851 / 0.0881 | 0.213 | 607 / 689 |
| | xor2_1 | 0.22 | 14 | 5.965 / 5.655 | 0.167 / 0.181 | 0.223 / 0.238 | 0.185 | 0.0744 / 0.0779 | 0.198 | 542 / 673 |
| base, kept | buf_2 | 0.15 | -12 | 2.267 / 1.882 | 0.138 / 0.163 | 0.252 / 0.286 | 0.179 | 0.1171 / **0.1330** | 0.200 | 141 / 152 |
| | buf_2 | 0.18 | -12 | 2.972 / 2.384 | 0.109 / 0.134 | 0.232 / 0.261 | 0.141 | **0.1284 / 0.1427** | 0.208 | 169 / 193 |
| | buf_2 | 0.20 | -12 | 3.386 / 2.699 | 0.098 / 0.121 | 0.159 / 0.184 | 0.128 | 0.0733 / 0.0859 | 0.202 | 144 / 163 |
| | buf_2 | 0.22 | -12 | 3.766 / 3.002 | 0.090 / 0.111 | 0.153 / 0.177 | 0.133 | 0.0650 / 0.0744 | 0.191 | 135 / 152 |
| loads | buf_1 | 0.18 | 0 | 1.699 / 1.370 | 0.061 / 0.075 | 0.226 / 0.255 | 0.114 | 0.0967 / 0.1102 | 0.164 | 236 / 277 |

Past the specification's limits in bold. NED ff_hot is left empty for the first candidates, run
before the script took the three other corners; `make corners` gives the chosen cells' figures at
every corner (specification, "Five corners and mismatch").

**Length.** A longer device has less mismatch for its area and a larger gate capacitance against
the wiring, which is the same for both rails, so both the nominal NED and its spread fall, for
energy that grows with L but less than in proportion to it: 0.18 um costs 12 to 22 % more energy a
cycle in the logic cells and 27 to 31 % in buf_2, 0.22 um 30 to 66 %. At 0.18 um or2_1, or2_2,
oa3_1 and xor2_1 hold every sample with 0.020 to 0.045 to spare at ss_hot. The delays don't follow
L in order (or2_1 and oa3_1 are faster at 0.22 than at 0.18); each length has its own placement
from the generator's search, and we have not looked into the delays further. All stay under
0.7 ns, against the 18.4 ns that a gate has before its PC's peak.

**Trim and variant.** At 0.18 um or2_1's least NED at ss_hot is at a trim of -2 (0.195 against
0.201 at -4; -1 and -3 can't be drawn); oa3_1 is flat within 0.002 from 12 to 16 and xor2_1 from
14 to 20, so both keep their trims at the least energy, and or2_2 keeps 8 (0.181 against 0.182 at
10 and 12). The trim moves the nominal point, not the spread: buf_2's nominal NSD at ss_hot is
0.053 to 0.054 for trims from -18 to -10 at 0.18 um. Its variants 1 to 3 at 0.15 um, each over
trims from -20 to 4, give a least nominal NED at ss_hot of 0.482, 0.225 and 0.263, against 0.163
for the variant drawn, so no variant helps it (`make balance CELL=asqual__buf_2 VARIANT=N` in the
base copy).

**Loads.** buf_1 at 0.18 um as the bench's drivers and loads, with buf_2 at 0.15 um, leaves
buf_2's worst NSD at 0.119 (tt) and 0.140 (ss_hot), no better, so buf_2's spread is its own and
not its loads'.

**Inner stack nodes.** We did not draw candidates that move the inner nodes; the length met the
limits at under a quarter more energy for three of the four cells, and the layout generator has no
control of an inner node's capacitance yet.

## Choice

| cell | change |
|---|---|
| asqual__or2_1 | L 0.15 to 0.18 um, trim -4 to -2 |
| asqual__or2_2 | L 0.15 to 0.18 um with its X1 cell, trim kept at 8 |
| asqual__oa3_1 | L 0.15 to 0.18 um |
| asqual__xor2_1 | L 0.15 to 0.18 um |
| asqual__buf_2 | none |

The specification ("Five corners and mismatch") gives what each change costs in energy, 12.5 to
21.8 % a cycle, and the score after it: every sample of the four changed cells holds at tt and
ss_hot, and so does a second draw of 30 at ss_hot.

buf_2 holds every sample from 0.20 um on, at 49.4 % (tt) and 43.4 % (ss_hot) more energy, past
the 25 % more energy a cycle that we set as the most a margin may cost, and its family would have
to follow: buf_1, the bench's driver and load for every cell, would move every other cell's figures.
So buf_2 keeps 0.15 um and its row stays in signoff/pending with both choices. The other cells
keep their layouts byte for byte.

# The counter

The library's block is a 2-bit synchronous counter with enable (EN) and synchronous clear (CLR),
built as a four-phase EQUAL pipeline. Its next state is

    Q0' = !CLR & (Q0 ^ EN)
    Q1' = !CLR & (Q1 ^ (Q0 & EN))

and one trip round the state loop is four EQUAL gates, so it advances once a period of the
power-clocks (73.75 ns at 13.56 MHz). Every gate of phase k reads only gates of phase k - 1, the
tie cell's constants or static inputs.

## Ports

| port | direction | meaning |
|---|---|---|
| PC1 to PC4 | input | power-clocks, 90 degrees apart; PC of phase k rises through half its swing at k quarter periods |
| EN | input | count enable, static, sampled as PC4 rises |
| CLR | input | synchronous clear, static, sampled as PC4 rises; it wins over EN |
| Q0, Q1 | output | the count, static; it changes while PC4 rises and holds until the next change, and is read at PC4's peak |
| Q0_N, Q1_N | output | their complements |
| VPWR, VGND | supply | 1.8 V for the static cells and the n-well, and ground |

## Stages

block/stages.tcl is the stage table, and block/views.tcl writes block/counter.v, the
constraints block/counter.sdc and the SPICE schematic block/counter.spice from it. The table
names the block, its vectors (block/counter.vectors), its ports with their phases and its gates;
section "Your own block" gives the syntax and the rules, which any block follows. When the
generator was made to take any table, the counter's three views changed in their first line and
in the constraints' comments alone, and its routed DEF and netlists came out byte for byte the
same (`make block` on the trees before and after). A gate reads
a source's two rails on its pin and the pin's complement, or swapped with a ! before the name
(`!m0`), which costs nothing in dual-rail logic.

| phase | gate | cell | function |
|---|---|---|---|
| - | en_in | asqual__sbuf_1 | EN's input buffer, a static level into enable |
| 4 | enable | asqual__s2e_1 | EN, whose complement the cell makes itself; drives x0 and c |
| 4 | keep | asqual__s2e_1 | !CLR, from asqual__sinv_1 and CLR |
| 1 | x0 | asqual__xor2_1 | Q0 ^ EN |
| 1 | c | asqual__wcsand2_1 | Q0 & EN, on the WCS-QuAL reference |
| 1 | d1 | asqual__buf_1 | Q1, one stage on |
| 1 | keep1 | asqual__buf_2 | !CLR, one stage on; drives n0 and keep2 |
| 2 | x1 | asqual__xor2_1 | Q1 ^ (Q0 & EN) |
| 2 | n0 | asqual__and2_1 | !CLR & (Q0 ^ EN) |
| 2 | keep2 | asqual__buf_1 | !CLR, one stage on |
| 3 | n1 | asqual__and2_2 | !CLR & (Q1 ^ (Q0 & EN)); drives the X2 inputs of s1 |
| 3 | m0 | asqual__or2_1 | n0 \| 0, one stage on |
| 4 | s1 | asqual__or2_2 | Q1 = n1 \| 0; drives d1 and the output cell Q1 |
| 4 | s0 | asqual__oa3_1 | Q0 = (m0 \| 0) & 1; drives x0, c and the output cell Q0 |
| - | Q0 | asqual__e2s_1 | Q0 and Q0_N, static, from the pair s0 |
| - | Q1 | asqual__e2s_1 | Q1 and Q1_N, static, from the pair s1 |

The constants come from one asqual__conb_1: a constant 1 takes HI on the true rail and LO on the
complement. Each state pair drives one asqual__e2s_1, a latch on VPWR that the pair's rising rail
sets while PC4 rises, to the two output ports; it draws VPWR when the count changes and holds
through the spacer. asqual__sbuf_1 stays in the block as EN's input buffer, where it reads a
static level, since every row cell must be in the block. A gate that drives two gates, or the inputs of an X2
gate, is X2, but for enable: the s2e cell comes at X1 only, and it drives x0 and c. m0 is an or2
with a constant 0, so that both drives of or2 are in the block, and c
is the WCS-QuAL and2, so that the reference is routed and simulated in a block like the EQUAL
cells. The netlist holds every logic cell of the library.

## Timing of the phases

A gate evaluates while its PC rises, holds while it is high, and returns its outputs to the spacer
as it falls. Its inputs come from the phase before, which is at its peak when this one rises
through half its swing, and they return to the spacer while this gate holds.

| phase | PC minimum | rises through half | PC maximum | falls through half |
|---|---|---|---|---|
| 1 | 0 | 18.44 ns | 36.87 ns | 55.31 ns |
| 2 | 18.44 ns | 36.87 ns | 55.31 ns | 73.75 ns |
| 3 | 36.87 ns | 55.31 ns | 73.75 ns | 92.18 ns |
| 4 | 55.31 ns | 73.75 ns | 92.18 ns | 110.62 ns |

EN and CLR are set at PC4's minimum and pass the s2e cells as PC4 rises; the count they decide is
read at PC4's peak one period later. The s2e cells are transparent while PC4 is high, so EN and
CLR must then hold until PC4 has fallen through half its swing (specification, "Interface
cells"); at PC4's minimum they are 18.44 ns clear of that edge.

## Start-up and clear

The latches start in no defined state, and an EQUAL gate that evaluates with spacer or unknown
inputs settles on whatever charge it holds. With CLR asserted, keep is a legal 0, and an and2 with a
legal 0 on one input gives a legal 0 whatever the other carries, so n0 and n1 and then s0 and s1
are cleared about 1.25 periods after the power-clocks start. CLR must be held for two periods at
least. The Verilog models give the function's value wherever the known input pairs decide it, as
the transistors do, so that the gate-level simulation clears as well.

## Place and route

block/flow.tcl is the project's OpenROAD script, and `make block` runs it through
block/route.tcl. It reads the sky130hs technology LEF, the site and the cells' LEF files and the
tt Liberty file; makes a floorplan of asqual_unit rows at 40 % utilization with the row template's
tracks; places asqual__tap_1 with tapcell, a tap every 58 sites in a row and the rows in a
checkerboard; builds the VPWR and VGND grid with pdngen (met1 rails along the rows and met4
straps that reach the die's edge, where they are the block's VPWR and VGND pins, so that the
GDS labels them for LVS; the power-clocks are signal nets); runs global and detailed placement, places
asqual__fill_1 and asqual__fill_2, and routes on met1 to met5 with at most 20 iterations of the
detailed router. It runs no clock-tree synthesis, no repair_design or repair_timing and no
buffering of any kind: the Liberty arcs run from PC to Y, so every EQUAL net looks like a clock
to the tools, and the only buffer they could put in is the static sbuf, which on one rail would
unbalance the pair and draw energy from VPWR that depends on the data. Every net is marked
dont_touch before placement as a second guard.

route.tcl fails where the router leaves a violation. Magic then draws the routed DEF with the
cells' own layouts and writes the GDS (build/block/counter/route/counter.gds), and block/netcheck.tcl
compares OpenROAD's routed Verilog, written with its supply pins, with the written netlist: the
same instances with the same cells and signal connections, tap and fill cells with supply pins
alone besides, every supply pin on its own supply net, and every pin on a power-clock net a PC
pin. Its tests put a static buffer on one rail, a PC pin on VPWR, drop an instance and garble
the netlist, and each fails. signoff's routed check reads the database and the GDS.

![The routed counter](block.png)

From the run on the working tree of the commit that added the EQUAL-to-static cell (`make
block`, 7 s of wall time and 6 s of processor time):

| figure | value |
|---|---|
| die | 38.91 um by 42.63 um, 8 rows of 61 sites |
| instances | 166: 18 logic cells, 10 taps, 138 fillers |
| logic cells | and2_1 1, and2_2 1, wcsand2_1 1, buf_1 2, buf_2 1, or2_1 1, or2_2 1, xor2_1 2, oa3_1 1, s2e_1 2, e2s_1 2, sinv_1 1, sbuf_1 1, conb_1 1 |
| wire length | met1 5 um, met2 279 um, met3 229 um, met4 22 um |
| router violations | 5 after the first iteration, 0 after the second |

`signoff run signoff/asqual.toml` on the same working tree found every drawn row cell in the block
as drawn, and no violation in Magic's or KLayout's DRC. tapcell put a tap in every second
row; the rows in between share their n-well with the tapped row below. In the run of the commit
that first routed the counter (7 rows of 53 sites), every point of the core lay within 14.0 um of
a tap cell (a check on the placed rows by a scratch script, not a test); we have not repeated it
on 57 sites.

## Constraints and static timing

block/counter.sdc declares a clock on each PC port with the period of 73.75 ns, PC of phase k
rising through half its swing at k times 18.44 ns, and a clock transition of 21.8 ns. EN and CLR
arrive a quarter period after PC4 falls, at its minimum, and the outputs are read a quarter
period before PC4 falls, at its peak. The data-to-output arcs of every EQUAL gate fed by another
EQUAL gate are disabled, with the reason beside them: such a gate holds while its inputs return
to the spacer, so the arc never fires, and left in place it gives OpenSTA a false hold path from
the PC two phases back and a combinational loop round the state. The phase-4 s2e cells keep
theirs, since static EN and CLR do pass through them while PC4 is high, and their Liberty gives D
a setup against PC4's rise and a hold against its fall for either edge of D, so that OpenSTA
checks EN and CLR against the window: set 3 ns before PC4 falls through half its swing, EN gives a
hold slack of -2.11 ns as it rises through its sbuf, and the check fails (tests/timing.test).

`make block-timing` runs block/timing.tcl in OpenSTA on the committed netlist and Liberty files.
It fails on a negative slack, on an unconstrained endpoint, on a path between phases that the
pipeline never has (phase k to any but k + 1), and on a loop that no disabled arc cuts; OpenSTA's
loop check still lists five loops round the state, each through arcs that the constraints
disable. From the run on the working tree of the commit that gave the s2e cell's D a setup and a
hold for each edge (slacks in ns):

| paths | tt setup | tt hold | ss_hot setup | ss_hot hold |
|---|---|---|---|---|
| PC1 to PC2 | 34.10 | 32.65 | 34.02 | 33.67 |
| PC2 to PC3 | 34.27 | 33.64 | 33.98 | 34.66 |
| PC3 to PC4 | 34.13 | 34.66 | 34.14 | 34.68 |
| PC4 to PC1 | 33.87 | 32.74 | 32.87 | 33.76 |
| PC4 to PC4 (outputs) | 16.15 | 56.27 | 15.78 | 56.39 |
| EN and CLR to PC4 (s2e cells) | 49.88 | 19.23 | 48.38 | 23.27 |
| EN and CLR to PC1 | 51.88 | 51.56 | 50.75 | 52.69 |

The hold of EN and CLR at PC4 is the s2e cell's window: 18.44 ns from PC4's falling 50 % point
to its minimum, plus the 0.5 ns (tt) or 4.5 ns (ss_hot) by which the cell's hold is negative and
the delay of the static cell before it; EN passes an sbuf and CLR an sinv, the faster of the two,
so the worst hold is CLR's. The outputs leave through the e2s cells, which
the state gates set while PC4 rises and which hold through the spacer, so their hold slack is
most of a period.

Every phase has more than 32 ns of slack both ways, because a gate's inputs are valid a quarter
period before its PC rises and the cells' setup and hold against PC are -15 to -17 ns. The
outputs have the least setup slack, 15.8 ns, from PC4's rise through the state gate and the e2s
cell to PC4's peak.

## Simulations

Both simulations run on the written netlist and on OpenROAD's routed one, whose extra tap and
fill instances have no signal pins. They run the vectors of block/counter.vectors: EN and CLR are
set at PC4's minimum and the count is read at PC4's peak, once a period. CLR is held for three periods from the start, the
counter counts through 3 and wraps to 0, holds for two periods with EN low, counts to 3 again and
is cleared there with EN low, where it would otherwise hold, and counts twice more. The reference
count follows Q0' and Q1' from the inputs sampled a period before, and is unknown until the clear
decides it; tests/stages.test checks the vectors against the equations.

| period | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| EN, CLR sampled | 0 1 | 0 1 | 0 1 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0 | 0 0 | 0 0 | 1 0 | 1 0 | 0 1 | 1 0 | 1 0 | |
| expected count | x | 0 | 0 | 0 | 1 | 2 | 3 | 0 | 1 | 1 | 1 | 2 | 3 | 0 | 1 | 2 |
| gate level, written and routed | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 0 | 1 | 1 | 1 | 2 | 3 | 0 | 1 | 2 |
| transistor level, tt and ss_hot, written and routed | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 0 | 1 | 1 | 1 | 2 | 3 | 0 | 1 | 2 |

`make block-gatesim` runs block/gatesim.tcl: Icarus Verilog with the cells' models and their
specify delays, four digital power-clocks high while the sinusoids are above half their swing,
and a testbench that prints every output at every read. `make block-spice` runs block/spice.tcl:
one ngspice session a corner, each instance the cell's netlist from `signoff extract`, the four
sinusoidal power-clocks of the four-phase bench, and VPWR at 1.8 V; an output reads only where
its e2s cell's pair and the state gate's pair are both legal and agree, at gate level as at
transistor level, since the e2s cell holds its value and its outputs alone would not show a state
gate that failed to evaluate. Either fails on an output that differs from its vector, or x where
the vector has a value.

From the transistor-level runs on the working tree of the commit that added the EQUAL-to-static
cell: the state rails that should be high stayed at or above 1.800 V at every read from period 2
on, and those that should be low at or below 0.2 mV, on both netlists. The energy per period, each
source integrated with its sign from one PC4 peak to the next, over the nine counting periods (EN
1, CLR 0), on the routed netlist (the written one gives the same to 0.01 fJ):

| corner | PC1 (fJ) | PC2 (fJ) | PC3 (fJ) | PC4 (fJ) | VPWR (fJ) |
|---|---|---|---|---|---|
| tt | 12.62 | 8.17 | 5.75 | 3.16 | 67.11 |
| ss_hot | 11.54 | 7.56 | 5.15 | 2.29 | 72.26 |

The pipeline of 13 gates takes 29.7 fJ a period from its four power-clocks at tt. VPWR's 67 fJ is
almost all the two e2s cells': they draw it when the count changes, 1.5 flips a period while
counting, and next to nothing in a period where it holds. With the four sbufs that the e2s cells
replace, VPWR took 396.5 fJ at tt and hardly depended on the count, because their inputs were
EQUAL rails, which keep 0.6 to 0.8 V after the power-clock falls, and a static inverter with its
input there conducts through both devices.

The transistor-level run connects the cells' extracted netlists by ideal nodes; the routed wires'
own capacitance is not in it. The next section takes the routed layout whole.

| run | wall | processor |
|---|---|---|
| `make block-gatesim` (written netlist) | 0.5 s | 0.5 s |
| `make block-spice` (written netlist, tt and ss_hot one after the other) | 78 s | 78 s |
| `make block-sim` (`make block`, then both netlists in both simulations, 4 jobs, on the commit that added the X2 cells) | 102 s | 256 s |
| `make block-timing` (tt and ss_hot) | 0.6 s | 0.6 s |

## After extraction

signoff/counter.toml takes the routed counter to signoff as one layout of kind analog, with the
specification's rows in the locked signoff/counter.limits.toml at tt, ss_hot and ff_cold. Its
layout is the GDS that `make block` writes and its schematic is block/counter.spice, which
block/views.tcl writes from the stage table on the library's subcircuits in spice/asqual.spice,
never from the layout. signoff's DRC, LVS and extraction take the whole routed layout, wires
included, and its bench `counter` runs `tclsh block/spice.tcl signoff` once a corner on the
netlist that signoff extracts: the sequence above, with the block as one instance whose state
rails are read inside it. The bench prints these figures:

| figure | meaning |
|---|---|
| errors | readings of Q0 or Q1 that differ from their vector, or are x where the vector has a value |
| energy_fj | mean energy a period over the nine counting periods, PC1 to PC4 and VPWR with their signs |
| vpwr_fj | the same for VPWR alone |
| pc_ned | (Emax - Emin) / Emax of the four power-clocks' summed energy over the counting periods |
| pair_mismatch | the largest |C(Y) - C(Y_N)| / max(C(Y), C(Y_N)) over the 13 EQUAL gates, C being the sum of the extracted capacitors on the net |

The capacitors of the worst pair are summed again by ngspice in CI: each net is ramped by 1 V
with every other net held at ground, and the charge it takes must agree with the sum within 5 %
(`make counter-signoff`; n1 4.997 and 4.999 fF, n1_N 8.332 and 8.337 fF). The stage table's
crossed filler, s0 reading m0 with its rails swapped, is the configuration's planted fault: the
schematic and the layout are both written from the table and agree, and the bench's errors row
catches it.

From `signoff run signoff/counter.toml` on the working tree of the commit that added the
EQUAL-to-static cell, whose e2s cells give the outputs (no DRC violation; LVS matches). The
ideal-wire figures are `tclsh block/spice.tcl` on the routed netlist of the same tree, over the
same nine periods:

| corner | wires | PC1 (fJ) | PC2 (fJ) | PC3 (fJ) | PC4 (fJ) | VPWR (fJ) | every source (fJ) | errors |
|---|---|---|---|---|---|---|---|---|
| tt | ideal | 12.62 | 8.17 | 5.75 | 3.16 | 67.11 | 96.8 | 0 |
| tt | extracted | 16.35 | 14.95 | 7.62 | 0.36 | 75.86 | 115.1 | 0 |
| ss_hot | ideal | 11.54 | 7.56 | 5.15 | 2.29 | 72.26 | 98.8 | 0 |
| ss_hot | extracted | 15.01 | 14.16 | 6.86 | -0.74 | 80.16 | 115.5 | 0 |
| ff_cold | ideal | 13.06 | 8.37 | 5.99 | 3.37 | 63.97 | 94.8 | 0 |
| ff_cold | extracted | 16.89 | 15.21 | 7.91 | 0.51 | 72.38 | 112.9 | 0 |

counter_energy (every source, at most 150 fJ) and counter_vpwr (at most 120 fJ) are met at all
three corners with no load on Q0, Q0_N, Q1 and Q1_N, as the bench runs them; with the four sbufs
they were 448.6 and 409.0 fJ at tt. The wires add 17 to 18 fJ a period, 9 to 10 fJ on the
power-clocks and 8 to 9 fJ on VPWR. A load on the outputs adds to VPWR: every output edge that
rises takes its load's C V^2 from VPWR (9.7 fJ for 3 fF, 97.2 fJ for 30 fF at 1.8 V), and each
change of Q0 or Q1 raises one rail of its pair. With 30 fF on each output, the max_capacitance
that the Liberty files give the e2s cell's outputs, both rows are missed at tt and at ss_hot while
the count stays right; with the 3 fF that block/counter.sdc sets, both are met.

NED over the counting periods, each power-clock alone and their sum (pc_ned):

| corner | wires | PC1 | PC2 | PC3 | PC4 | sum |
|---|---|---|---|---|---|---|
| tt | ideal | 0.058 | 0.062 | 0.140 | 0.635 | 0.103 |
| tt | extracted | 0.127 | 0.064 | 0.214 | 1.502 | 0.115 |
| ss_hot | ideal | 0.062 | 0.074 | 0.155 | 0.790 | 0.101 |
| ss_hot | extracted | 0.149 | 0.072 | 0.231 | 3.127 | 0.123 |
| ff_cold | ideal | 0.060 | 0.052 | 0.132 | 0.604 | 0.088 |
| ff_cold | extracted | 0.124 | 0.060 | 0.213 | 1.380 | 0.107 |

The stretch row pc_ned (0.10) is missed at every corner after extraction, and already with ideal
wires at tt and ss_hot, where the sbufs gave 0.077 and 0.081. With ideal wires the output cells
are the only change, so the e2s cells move it, PC4's most; we have not separated how much comes
from their input devices, whose gate capacitance follows the latch's state, and how much from
their flips coupling back into the rails, which the e2s bench shows in the cell alone (driver NED
0.11 at tt). The row stands in signoff/pending with its figures.

pair_mismatch is 0.37 at every corner, n1 with 4.928 fF against n1_N with 7.845 fF, seven times the
specification's stretch goal of 0.05. The router routes the two rails of a pair independently
(n1 reached s1's inputs with 4.6 um of wire and n1_N with 14.0 um, from the routed DEF of an
earlier tree), and matching them would need the pair routed together or padded, which the flow
does not do yet, so the row stays open in signoff/pending.

With or2, oa3 and xor2 drawn at L = 0.18 um for their margin under mismatch (study "Margin under
mismatch and load"), the same configuration in the CI run of commit 79c4450 gave every source
119.8, 119.2 and 119.1 fJ a counting period at tt, ss_hot and ff_cold, VPWR 75.8, 80.6 and 72.4 fJ,
pc_ned 0.104, 0.115 and 0.091, pair_mismatch 0.371 (n1 4.958 fF, n1_N 7.884 fF) and no errors.

## Beside the kit's counter

`make kit-counter CORNER=...` (block/kit_counter.tcl) synthesises the same next-state equations
(block/kit_counter.v) with Yosys onto the kit's sky130_fd_sc_hd cells and simulates them in
ngspice on the cells as `signoff extract` extracts them, joined by ideal wires: a square clock at
13.56 MHz, EN and CLR in the same sequence, each sample set a quarter period before the clock
edge that takes it, and no load on the outputs, as the EQUAL counter's ports carry none. Both
counts are right in every period. Energy a period over the nine counting periods, with the
least and most period, from the runs of the working tree of the commit that added the
EQUAL-to-static cell; the kit counter's clock source is ideal and takes back most of what it
gives, so it is left out, where a clock buffer would draw about 11.6 fJ a period more from its
own supply for the two flip-flops' clock pins:

| counter | corner | power-clocks (fJ) | VPWR (fJ) | every source (fJ) | cells | cell area (um2) |
|---|---|---|---|---|---|---|
| EQUAL, extracted | tt | 39.3 (36.9 to 41.8) | 75.9 (47.0 to 94.6) | 115.1 (84.0 to 134.6) | 18 | 343.7 |
| EQUAL, extracted | ss_hot | 35.3 (33.0 to 37.6) | 80.2 (49.0 to 100.7) | 115.5 (83.0 to 136.9) | 18 | 343.7 |
| kit, ideal wires | tt | | 204.2 (183.4 to 243.5) | 204.2 (183.4 to 243.5) | 7 | 68.8 |
| kit, ideal wires | ss_hot | | 207.8 (186.6 to 250.0) | 207.8 (186.6 to 250.0) | 7 | 68.8 |

The kit counter is mapped on the tt Liberty file at both corners, since the kit has none at
125 C and 1.8 V. Its two dfxtp_1 take some 84 fJ a period from VPWR on their clocks alone, which
is what it draws in a period with nothing to count; C V^2 of the flip-flops' internal clock nodes
(13.4 fF, the extracted wiring and the gates' area times their capacitance per area, a hand
calculation and not a simulation) is 87 fJ.

The EQUAL counter takes 56 % of the kit counter's energy with its wires against the kit's ideal
ones, and five times its cell area. Of its 115 fJ, 76 fJ is the two output cells turning the
count into static levels, and the 13 gates of the pipeline take 39 fJ. So EQUAL wins on energy
where a block's logic is large against its outputs: each EQUAL gate takes 2 to 4 fJ a period
whatever it computes, while each static output that changes costs some 47 fJ at the e2s cell,
and a static flip-flop's clock alone costs some 40 fJ a period. A block of a few hundred EQUAL
gates behind a handful of outputs gains by the ratio of its gates to its flops; a block that is
mostly outputs, as this counter is, gains little.

An output conversion draws its energy by whether its value changed: VPWR takes 47 to 95 fJ in a
counting period as one or both bits flip and under 1 fJ where the count holds. That difference
is visible on the supply, so a secret, or anything computed from one, should not cross the
boundary to static logic; only values that may be public should leave the EQUAL domain.

The whole run, with the planted fault's route and bench, took 1 min 51 s of wall time and 4.7
processor-minutes on the tree before the e2s cell; the three corners' benches run side by side.

## Planted cases

Three cases are planted in the committed netlist, each a patch in tests/faults/ that signoff's
faults check applies to a copy, runs both simulations on at tt, and expects to fail.

| case | gate level | transistor level | timing |
|---|---|---|---|
| the phase-3 filler m0 with Y and Y_N crossed | fails at period 2 (Q0 1 where 0 is due) | fails at period 2 (Q0 1 where 0 is due) | |
| m0 dropped, s0 reading n0 of phase 2 | passes: a miss | passes: a miss | fails: a path from PC2 to PC4 |
| the clear reaching Q0 only (n1 takes a constant 1 for keep2) | fails at period 2 (Q1 x) | fails at period 2 (Q1 1 where 0 is due) | |

The figures are from the CI run of the commit that made the flow take any table. The dropped
stage is a miss of both simulations, listed in signoff/pending. s0 evaluates while
PC4 rises from its minimum at 0.75 T, and n0 holds its value until PC2 falls through half its
swing at T, so s0 still sees a valid input and the count is right; the loop keeps its length in
periods, since the filler only moved a value on by a phase. The stage table's check refuses such
a table, and the timing check finds the path from PC2 to PC4, so it is caught before any
simulation. At transistor level the power-up state leaves Q1 at 1, and the clear that misses Q1
never resets it.

## Your own block

`make block STAGES=FILE` takes any stage table through the counter's flow: block/views.tcl writes
the structural Verilog, the constraints and the SPICE schematic under build/block/NAME/views,
block/route.tcl places and routes the netlist with block/flow.tcl, writes the GDS and checks the
routed netlist, and `make block-sim` and `make block-timing` with the same STAGES simulate and
time it. NAME is the table's block name, and everything the flow writes goes under
build/block/NAME. Without STAGES the flow builds the counter, whose views are committed in block/.
The bridge below, tests/cases/bridge_stages.tcl, is our own example; `make block-bridge` takes it
through the whole flow at tt in `make test`, so that the flow cannot quietly serve the counter
alone.

### The stage table

One statement a line; a # starts a comment.

| line | meaning |
|---|---|
| `block NAME` | the module's name; once, and required |
| `vectors FILE` | the simulations' vector file, a path from the table's folder |
| `port NAME input static K` | a static level, set at the minimum of PC of phase K |
| `port NAME input pair K` | a dual-rail pair NAME and NAME_N from a neighbouring block's gate of phase K |
| `port NAME output static K` | the output of the e2s cell or output buffer named NAME, whose input is of phase K; an e2s cell drives NAME_N as well |
| `port NAME output pair K` | the rails NAME and NAME_N of the EQUAL gate named NAME, of phase K, for a neighbouring block's gate of phase K + 1 |
| `gate NAME PHASE CELL {PIN SOURCE ...}` | an instance of CELL; PHASE 1 to 4, or - for a static or e2s cell; a source for each true input pin |

The module's ports are PC1 to PC4, then the inputs and the outputs in the order of their lines.
A source is one of these:

| source | the pin reads | who may read it |
|---|---|---|
| `g` | gate g's Y on PIN and Y_N on PIN_N | an EQUAL gate of the phase after g's; an e2s cell |
| `!g` | the same swapped, the complement of g at no cost | the same |
| `g.Y`, `g.Y_N` | one rail of g | a static output buffer, which drives the output port of its own name |
| `0`, `1` | the tie cell's constant on the true rail and its complement on the other | an EQUAL gate; an s2e cell |
| `port:P`, `port:!P`, P static | the level, its complement from an asqual__sinv_1 | an EQUAL gate or s2e cell of P's phase; a static input buffer, which drives the net of its own name |
| `port:P`, `port:!P`, P a pair | P and P_N, swapped with the ! | an EQUAL gate of the phase after P's; an e2s cell |
| `b`, b an input buffer | the buffer's level | an s2e cell of its port's phase |

block/views.tcl refuses, each with a message that names the gate or port: a gate that reads a
gate or a pair port of another phase than the one before its own, a static port read at another
phase than its own, an EQUAL input pair joined to a single rail, a static input joined to a pair,
a static cell or s2e cell that reads a pair port, an e2s cell that reads anything but a pair, an
input buffer that no s2e cell reads, an input port that no gate reads, an output port without the
gate of its name, of the right kind and phase, an e2s cell or output buffer whose port the table
does not declare, a name of the block's own (PC1 to PC4, VPWR, VGND, VPB, VNB, tie_hi, tie_lo),
and two nets whose names differ only in case, since SPICE, Magic and netgen would join them.
tests/stages.test holds a case for each, and for a garbled line.

### Rules

- **Phases.** A gate of phase k reads gates and pair ports of phase k - 1, phase 1 reading phase
  4 of the period before. A value that must wait goes through buffers, one a phase, as keep1 and
  keep2 do in the counter.
- **Drive.** A gate that drives two gates, or the inputs of an X2 gate, should be X2; an e2s cell
  is one load. The s2e cell comes at X1 only, and oa3, xor2 and the X4 drives are not built yet,
  so the counter's enable and s0 drive two gates at X1. The generator does not check drive: the
  transistor-level run on the extracted cells is the test, and a pair output is unloaded there,
  where the neighbour's gate would load it.
- **Static inputs.** The s2e cell is the way in: its output is a pair with a spacer like any
  gate's, charged from its power-clock. An EQUAL gate may read a static port directly, as the
  bridge's F: the level and its complement from the inverter then sit on the gate's inputs all
  period, as a constant does, and the charge of those inputs comes from the port's driver and
  from VPWR, by the data. Either way a static port of phase K changes only at the minimum of PC of
  phase K, so that no gate of phase K is evaluating or holding, and the constraints put its input
  delay a quarter period after that PC falls. A static port whose gates are of two phases needs
  two ports.
- **Outputs.** A block may end on any phase. An output of phase K is valid from PC of phase K's
  rise through half its swing until it falls, and is read at that PC's peak; an e2s cell's output
  holds from that rise to the next one. A neighbouring block's gate of phase K + 1 reads a pair
  output, and the constraints put each output's delay a quarter period before its own PC falls.
- **Secrets.** An e2s cell draws from VPWR by whether its value changed, so only values that may
  be public should leave the EQUAL domain through it (section "Beside the kit's counter").

### Vectors and times

Period j is the pipeline's j-th trip; PC of phase k rises through half its swing at
(j - 1 + k / 4) T, T = 73.75 ns. In period j an input of phase k is set a quarter period before
its PC rises (at t = 0 for j = 1) and an output of phase k is read a quarter period after, at its
PC's peak. A gate of phase k + 1 reads the phase-k value of the same period, and a gate of phase 1
reads phase 4 of the period before, so an input of phase 4 reaches the outputs in the next
period. The vector file has a ports line and then one vector a period:

```
ports   D E F / Q y
vector  0 0 1 / x x
vector  0 1 1 / 0 1
```

Inputs take 0 or 1, outputs 0, 1 or x, where x allows any reading. Both simulations drive a static
input as a step of 0.1 ns at its input time and a pair input as its phase's PC on the rail of its
value and 0 on the other, as a neighbouring gate gives it (in ngspice an ideal source whose
energy is not counted). They read a pair output as legal where one rail is above half the supply
and the other below, a single static output as 1 above 80 % of the supply and 0 below 20 %, and
the output of an e2s cell or output buffer together with the pair it follows, both legal and in
agreement, so that a gate that failed to evaluate is seen even where the output cell holds. A
reading that breaks its vector fails the run. The transistor-level report gives every source's
energy from one PC4 peak to the next.

### The flow's settings

| make variable | default | meaning |
|---|---|---|
| STAGES | block/stages.tcl | the stage table |
| UTILIZATION | 40 | the share of the core that the cells fill, in percent |
| BLOCK_CORNERS | tt ss_hot | the corners of `make block-spice`: tt, ss_hot, ss_cold, ff_cold, ff_hot |

block/route.tcl writes the settings of block/flow.tcl, a file of key and value lines that
FLOW_SETTINGS names (build/block/NAME/route/flow.settings):

| key | default | meaning |
|---|---|---|
| design | none | the module to link |
| verilog | none | the written netlist |
| folder | none | the output folder, which must lie under build/ |
| liberty | none | Liberty files to read; block/route.tcl gives the tt one |
| lef | lef/ | the folder of the cells' LEF files |
| utilization | 40 | the core's fill in percent, with an aspect ratio of 1 |
| droute_end_iter | 20 | the detailed router's last iteration |
| threads | 1 | OpenROAD's threads; one repeats a run byte for byte |
| allow_congestion | 0 | 1 lets global routing finish over its estimate (the stress blocks) |
| placement | none | a file of `size ROWS SITES` and `place INSTANCE CELL ROW SITE ORIENTATION` lines that fixes every instance instead of placing them |

| output | under build/block/NAME |
|---|---|
| views/NAME.v, .sdc, .spice | the written views (block/ for the counter) |
| route/NAME.def, .odb, .gds, NAME_routed.v | the routed block; summary.txt has its die, cells and wire length |
| gatesim/written, gatesim/routed | Icarus Verilog's testbench and output |
| spice/written/CORNER, spice/routed/CORNER | the ngspice deck, values and report.txt |
| timing/tt.md, timing/ss_hot.md | the OpenSTA reports |

`make block-timing` reads the constraints' port delays for its rows: each phase to the next,
each output group from its PC, and each input group to every PC it reaches. A phase that hands
nothing on gives an empty row; any path between phases that are not neighbours fails, but for a
static input's path to the gates of its own phase.

### The bridge

The bridge sits between two EQUAL neighbours. It takes the pair D from a neighbour's phase-4 gate,
the static E through an s2e cell and the static F straight into a phase-2 gate, hands
y = F & (D -> E) on to the next neighbour as a pair of phase 2, and gives D ^ E out as a static
level through an e2s cell. It uses a swapped pair port (`port:!D`), a swapped gate (`!x`) and both
ways in for a static port.

```
block   bridge
vectors bridge.vectors
port   D     input      pair    4
port   E     input      static  4
port   F     input      static  2
port   Q     output     static  1
port   y     output     pair    2
gate   held  4      asqual__s2e_1   {D port:E}
gate   x     1      asqual__xor2_1  {A port:D B held}
gate   a     1      asqual__and2_1  {A port:!D B held}
gate   y     2      asqual__oa3_1   {A1 !x A2 a B1 port:F}
gate   Q     -      asqual__e2s_1   {A x}
```

D and E set for period j reach x and a in period j + 1, so Q and y are read a period after the D
and E that decide them, y with the F of its own period. Its ten vectors give every pair of D and
E to y with F high, and y with F low. From `make block-bridge` on the working tree of the commit
that added this section:

| figure | value |
|---|---|
| die | 26.91 um by 30.63 um |
| instances | 61: 6 logic cells (s2e_1, xor2_1, and2_1, oa3_1, e2s_1, and F's sinv_1), 3 taps, 52 fillers |
| wire length | met1 2 um, met2 147 um, met3 139 um |
| router violations, netlist check | 0, passed |
| gate level, written and routed | every reading as its vector asks |
| transistor level at tt, written and routed | every reading as its vector asks; EQUAL rails at or above 1.7998 V high and at or below 0.1 mV low |
| energy a period at tt, periods 2 to 9 | PC1 8.72 fJ, PC2 2.99 fJ, PC3 0, PC4 -2.07 fJ, VPWR 25.43 fJ |
| least slack at tt | setup 16.45 ns (Q_N), hold 18.79 ns (y_N) |

PC4's energy is negative for the reason of the s2e cell's own bench (specification, "Interface
cells"): its static input keeps the input device on through PC4's low half, and the phase-1
gates hand charge back through it. VPWR is the e2s cell's flips and F's inverter.

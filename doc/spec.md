# asqual specification

An asqual cell is an EQUAL gate: a cross-coupled latch of two pfet_01v8 pull-ups (sources on PC,
bodies on VPB) and two nfet_01v8 pull-downs, with four nfet_01v8 networks around it. E1 takes PC to
Y when the function F is true and E2 takes PC to Y_N when it is false; E3 (a copy of E1) holds Y_N
at VGND while Y rises, and E4 (a copy of E2) holds Y. E3 is E1 turned upside down, so seen from its
output node it has the same device order: the device next to Y in E1 is next to Y_N in E3, and the
device next to PC is next to VGND. E4 follows E2 in the same way. All nfets of a cell have one size
and both pfets another. The limits that verification needs are in the locked file
signoff/asqual.limits.toml; this page gives the drawn template and the figures measured so far.

## Ports

| port | direction | meaning |
|---|---|---|
| A, B (A1, A2, B1 for oa3) | input | data, true rail |
| A_N, B_N, ... | input | data, complement rail |
| PC | input, clock | power-clock of the cell's phase; a met2 shape, never on a rail |
| Y, Y_N | output | function and complement; both low (the spacer) while PC is low |
| VGND | ground | rail, and the sources of E3, E4 and the latch nfets |
| VPWR | power | rail at 1.8 V DC; it feeds the n-well, through the taps, and the static cells |
| VPB, VNB | well | n-well and substrate, tied by asqual__tap_1 |

The static cells have the kit's pins: A and Y for the inverter, A and X for the buffer, HI and LO
for the tie cell, with VGND, VNB, VPB and VPWR, and no PC. Tap and fill cells have VGND and
VPWR, and the fill cells VPB and VNB too.

## Row template

The template is set once in asqual/template.tcl, which the generator reads. Lengths are in um.

| item | value |
|---|---|
| cell height | 3.33 (nine met1 tracks) |
| site | asqual_unit, 0.48 by 3.33, SYMMETRY Y, in lef/asqual_unit.lef |
| met1 tracks, horizontal | pitch 0.37, offset 0.185 |
| li1 and met2 tracks, vertical | pitch 0.48, offset 0.24 (the site centres) |
| poly pitch | 0.48, gates on the site centres, diffusion contacts on the site edges |
| rails | VGND centred on y = 0 and VPWR on y = 3.33, each 0.48 wide on met1 and 0.17 wide on li1, with an mcon on every site centre |
| n-well | from y = 2.30 to 3.52 (0.19 past the top edge), and 0.19 past both sides |
| implants | Magic draws n+ and p+ 0.125 around each diffusion; n diffusion stays below y = 1.96 and p diffusion above 2.48, so the implants meet nowhere; the tap's p+ spans the site from y = 0.19 and its n+ to y = 3.14 |
| device rows | lower nfet row centred on y = 0.555, upper nfet row on 1.665, pfet row on 2.775; one finger of at most 0.42 per device |
| met3 tracks, horizontal (the flow's) | pitch 0.74, offset 0.37, so at y = 0.37, 1.11, 1.85 and 2.59 in a cell of either orientation |
| signal pins | every input, output and PC pin is met2 alone, 0.26 wide, on a met2 track other than the cell's first and last, one pin a track, over a via1 from the cell's met1; its li1 and met1 are obstructions in the LEF |
| input pins | via at the poly contact (y = 2.405) on the first gate of the input; the met2 covers the met3 tracks at 1.85 and 2.59, each with 0.10 to spare (y = 1.75 to 2.69), and no other net's met1 runs under it |
| output and PC pins | via where the routed net reaches a free track; the met2 covers the nearest met3 track with 0.10 to spare and the via's enclosure |
| pin landing | pins on neighbouring met2 tracks must be able to take different met3 tracks for the router's via2 |
| taps | asqual__tap_1 at least every 58 sites (27.84), so no point is further than 14.2 from a tap, within the 15 of the kit's latch-up rule |

## Cells

| cell | function Y | devices | width (sites) | area (um2) |
|---|---|---|---|---|
| asqual__buf_1 | A | 8 | 8 | 12.787 |
| asqual__and2_1 | A & B | 12 | 10 | 15.984 |
| asqual__or2_1 | A \| B | 12 | 10 | 15.984 |
| asqual__xor2_1 | A ^ B | 20 | 15 | 23.976 |
| asqual__oa3_1 | (A1 \| A2) & B1 | 16 | 14 | 22.378 |
| asqual__buf_2 | A | 16 | 12 | 19.181 |
| asqual__and2_2 | A & B | 24 | 16 | 25.574 |
| asqual__or2_2 | A \| B | 24 | 16 | 25.574 |
| asqual__wcsand2_1 | A & B (WCS-QuAL reference) | 20 | 14 | 22.378 |
| asqual__s2e_1 | D, from a static D (static to EQUAL) | 10 | 11 | 17.582 |
| asqual__e2s_1 | X = A, X_N = A_N, static, from an EQUAL pair (EQUAL to static) | 11 | 21 | 33.566 |
| asqual__sinv_1 | Y = !A (static) | 2 | 4 | 6.394 |
| asqual__sbuf_1 | X = A (static) | 6 | 5 | 7.992 |
| asqual__conb_1 | HI = 1, LO = 0 (static) | 2 | 4 | 6.394 |
| asqual__tap_1 | | 0 | 1 | 1.598 |
| asqual__fill_1 | | 0 | 1 | 1.598 |
| asqual__fill_2 | | 0 | 2 | 3.197 |

The EQUAL cells' devices are nfet_01v8 of W = 0.42 and pfet_01v8 of W = 0.42, with L = 0.15 but
in or2 and in the X1 oa3 and xor2, whose devices have L = 0.18 for their NED margin under mismatch
(study "Margin under mismatch and load"); the cells' widths stayed as they were.
The areas are signoff's CELL.area_um2 from `signoff run signoff/asqual.toml`: buf_1, and2_1,
tap_1, fill_1 and fill_2 in .ci/run on a clean clone of commit 2008d1c, the others in the run of
the commit that added them, where every cell passed drc, abutment, lvs, pex, lef, original and
rebuilt.

The static cells are ordinary CMOS on VPWR and VGND, for the block around the pipeline: the tie
cell gives the constants (a constant 1 takes HI on the true rail and LO on the complement), the
inverter the complement rail of a static input, and the buffer drives each output port from one
rail of the counter's last stage, so that the EQUAL gates' rails stay balanced. Their devices are
nfet_01v8 and pfet_01v8 of L = 0.15 with a width a stage in the table; the buffer's second stage
is twice its first (W = 0.84, drawn as two fingers of 0.42). The tie's HI comes through a pfet that
LO holds on, and LO through an nfet that HI holds on, so neither rail reaches an output through a
gate alone. The static cells are drawn on the same template: nfets in the lower row and pfets in
the pfet row, each pair on one poly whose contact stands between the rows, wired by the same
router, with the same met2 pins placed once the nets are routed.

Each EQUAL cell is laid out by the generator: asqual/placement.tcl arranges the device rows,
asqual/route.tcl is the grid router, asqual/shapes.tcl turns both into Magic's shapes, and
asqual/layout.tcl places the pins and drives the rest. The lower nfet row holds E3 and E4 and the upper
row holds E1 and E2 directly above them, so one poly line gates a device of E1 and its copy in E3;
the input's pin sits at the top of that line. Each end of the cell is a latch column, in which a
latch nfet and the pfet with the same gate share one poly. A small router then wires the contacts
on li1 and met1 on a grid of 0.24 by 0.185, keeping every two nets two grid steps apart.

The generator tries every arrangement of the lower row: each network as one or more chains of
shared diffusion, E3 and E4 side by side or, cut once each, their pieces mixed. It ranks them by
crowding, the most nets whose contacts or gates lie on both sides of one column, then by the
columns that the contacts of each node inside a stack span, then by width, and tries them in that
order. Crowding comes first because a crowded placement may take many tries and still not route.
The inner nodes come next because a node that is left charged when its stack opens gives its
charge to VGND in a later cycle, so that its wiring costs energy that depends on the data. oa3
on 13 sites, with its inner nodes spanning 20 columns, gave NED 0.71 at tt on the four-phase bench
with no trim, against 0.40 on 14 sites with a span of 8 (runs of `signoff run` and of bench/balance.tcl on
the working tree while this ranking was chosen, not on a commit).

A placement is routed net by net, and where no order of the nets routes it, the nets negotiate:
each is routed as if alone, paying for grid nodes near other nets' routes and for nodes that were
crowded in earlier rounds, and all are routed again until none crowds another (40 rounds at most).
Every arrangement of xor2 with E3 beside E4 has eight nets crossing one column; the 384 narrowest
of them (14 and 15 sites) did not route in 40 orders each, nor did the 25 of them we tried with
negotiation. Mixing the pieces brings xor2 to seven crossings at 15 sites, where the negotiation
routes the first placement.

The input pins are placed before any net is routed, each on its first gate, and the met1 under
their met2 is kept free of other nets. The power-clock and output pins are placed once the nets
are routed, each where its net reaches a free track nearest to it. xor2's inputs each gate two
columns, whose routes must join; with their pins placed first no placement routes, so xor2 places
every pin after routing. So does wcsand2, whose inputs also gate two columns each: the first 11
placements of its ranking, all with six crossings, route in no way, and every routed one takes
the pins after the nets and the negotiation. Drawing its variant 4 takes 9 min 50 s of processor
time (`tclsh asqual/generate.tcl sky130A build/views layout asqual__wcsand2_1` on the working tree
of the commit that added it), against seconds for the others. The table's variant passes over
that many routed placements before the one drawn, and is chosen with the trim (study "Output
balance and trim").

The search runs only when a designer runs `make placements` (every X1 cell, or those that PLACED
names), and records each cell's choice in placements.tcl beside the table: the placement as the
search listed it and, for a static or e2s cell, the routing modes it was first routed with, under
a sha256 of what the search read, the cell's devices, pins and variant. `make drawn` draws every
cell from its record with one routing pass and no search, and the records of today's cells give
every layout and LEF byte for byte. A cell whose record was searched for other devices, pins or
variant, or has none, fails with its name and the command that searches it; so does a record that
names a device the cell lacks or leaves one out, gives a device other nets than the cell's, puts
a net beside a device that the device doesn't join, or uses a column past its width
(tests/records.test). The trim is grown after the routing and changes no record. The search takes
X1 networks only and lists at most 50000 arrangements of a cell's lower row: xor2 and wcsand2, the
largest X1 networks, list 43648, and and2_2 listed 153600 in 26 s. A wider cell without a record
of its own is drawn from its X1 cell's record tiled, never searched (one whose record was made for
other devices, pins or variant fails until the record is taken out). The tiling keeps the X1
order. A unit is a run of the X1 placement's gate columns that stack nodes join (one device, or a
stack such as and2's A · B); each unit is laid once a finger, side by side, the device of copy k
named NAMEfk with its own stack nodes, and each copy is laid as in the X1 placement or mirrored,
whichever makes the cell narrowest: neighbouring copies share an end contact where every row shows
the same nets there, are bridged through an empty gate column where only the lower row's nets
agree, and are parted by a break of four columns otherwise (a stack node is never shared between
copies). So each input's fingers stand side by side on one poly bar. Tiled twice, buf_1 and
and2_1 give the very placements that the searches of buf_2 and and2_2 recorded, and or2_1 another
placement of or2_2's width, 16 sites; the X2 cells keep their records. Tiled four times, buf_1,
and2_1 and or2_1 route at 20, 28 and 28 sites (tests/records.test); the X4 cells are not in the
table yet. A tiling in which two copies would meet on different nets, or leave two strips closer
than a break, fails, and so does a record whose neighbouring pfets disagree on their shared
contact. An earlier tiling laid whole copies of the X1 placement side by side; its buffer X4 did
not route, and its unmirrored copies put Y and Y_N on one pfet contact.

`make drawn` on clean clones, the schematics and layouts of every cell on 8 jobs with nothing else
running, took 278.3 s of wall time and 444.2 s of processor time with the search (commit 52ef956)
and 13.2 s and 42.1 s from the records (commit dd4b799).

| cell | variant | placement | crossings | inner span (columns) | routed by |
|---|---|---|---|---|---|
| asqual__buf_1 | 1 | E3 beside E4 | 3 | 0 | input pins first, the second order of the nets |
| asqual__and2_1 | 1 | E3 beside E4 | 3 | 0 | input pins first, the third order |
| asqual__or2_1 | 6 | E4 beside E3 | 3 | 0 | input pins first, negotiation |
| asqual__xor2_1 | 0 | mixed, E4 E3 E4 | 7 | 24 | pins after the nets, negotiation |
| asqual__oa3_1 | 3 | E3 beside E4 | 5 | 8 | input pins first, the third order |
| asqual__buf_2 | 0 | E3 beside E4 | 4 | 0 | input pins first, the third order |
| asqual__and2_2 | 1 | E3 beside E4 | 5 | 0 | input pins first, negotiation |
| asqual__or2_2 | 2 | E3 beside E4 | 5 | 0 | input pins first, the first order |
| asqual__wcsand2_1 | 4 | E4 beside E3 | 6 | 8 | pins after the nets, negotiation |

### Networks

Each network is written from its supply (PC for E1 and E2, VGND for E3 and E4) to its output: A · B
is a series with A on the supply side and A + B a parallel pair. E3 is E1 on the other output and
E4 is E2, so one column gives both.

| cell | E1 (PC to Y) and E3 (VGND to Y_N) | E2 (PC to Y_N) and E4 (VGND to Y) | nfets in E1 to E4 | devices |
|---|---|---|---|---|
| buf | A | A_N | 4 | 8 |
| and2 | A · B | A_N + B_N | 8 | 12 |
| or2 | A + B | A_N · B_N | 8 | 12 |
| xor2 | A · B_N + A_N · B | (A_N + B) · (A + B_N) | 16 | 20 |
| oa3 | (A1 + A2) · B1 | A1_N · A2_N + B1_N | 12 | 16 |
| wcsand2 | A · B + B · A | (A_N + B_N) · (B_N + A_N) | 16 | 20 |

asqual__wcsand2_1 is the WCS-QuAL and2, the gate that the EQUAL paper measures its own against
("Efficient Quasi-Adiabatic Logic", Sections III and IV and Table I). The paper gives its
structure in words: a dual-duplicate evaluation network, with a symmetric logic implementation at
the outputs so that their capacitance and RC delay are the same for every input combination, 20
devices in all. Its schematic is a figure that the text we have does not hold, so the network is
our reading of that description: each evaluation network is taken twice in parallel with the
series order reversed (style wcs of asqual/network.tcl), so that each output meets one device of
every input rail whatever the inputs are, and the latch is the EQUAL cells' own. EQUAL's and2
reaches the same balance with one copy (the E3 of Y_N mirrors the E1 of Y), which is where its 8
fewer devices come from. The reference is drawn, characterised and benched as any other cell, and
it stands in the counter, but it is there to be compared (study "WCS-QuAL against EQUAL"), not
as a cell for new designs.

### Drives

An X2 cell is its X1 network taken twice in parallel: each device of W = 0.84 becomes two fingers
of 0.42, named NAMEf1 and NAMEf2 in the schematic as in the layout, and each copy of a stack keeps
its own inner node (e3_1f1 and e3_1f2), so the fingers of a stack need no wire between them and
LVS compares them one to one. Each finger of E1 stands over its own finger of E3 (and E2 over E4)
with its stack turned upside down, so the series order rule holds finger by finger. The template's
rows stay as they are and the cell grows in width.
Each latch device is two fingers side by side that share their middle contact, with the pfet's
fingers over the nfet's; either the output or the supply may take the middle. Where two fingers of
one device stand in neighbouring gate columns, a poly bar joins their pads and one contact serves
both, so an input of an X2 cell is one net on one pin, as in X1. The placement search treats the
copies as interchangeable and counts a placement once whatever copy stands where. In and2_2 and
or2_2 a stack's two copies stand end to end with their outer device split round them, for example
VGND A e3_1f1 B Y_N B e3_1f2 A VGND, so that the stack's inner nodes take no contact.

Each X2 cell has its own trim and variant from the balance study, run on the bench with two load
chains. X1 layouts come out byte for byte the same as before the fingers.

### Interface cells

asqual__s2e_1 takes a static level into the pipeline. It is an EQUAL buffer of its input D whose
complement comes from a static inverter inside the cell (nfet NI and pfet PI on VPWR and VGND, of
the EQUAL devices' size), so a static signal enters through one cell where the first release needed
an EQUAL buffer and asqual__sinv_1. Its pins are D, PC, Y and Y_N with the supplies, and Y = PC & D,
Y_N = PC & !D. The inverter stands at the left end of the cell as a column of its own, its nfet in
the lower row and its pfet above it on one poly like a latch column, with its own diffusion, since
the pfets' nets differ (VPWR against the latch's PC). Its output D_N is an inner net that gates E2
and E4 and has no pin. The rest is the buffer's placement, moved right by three sites, and the
router joins D to the inverter's gate and the buffer's E1 and E3, and D_N to E2 and E4.

D is a static level that may change at any time, and the cell is transparent while PC is high,
so D must be stable from PC's minimum until PC has fallen through half its swing. The window
session of the characterisation (char/interface.tcl) measures the edge: the cell on PC1 drives a
buffer and an and2 (B at 1) on PC2, D carries the new value for one period and the old one in the
next, and changes to the new one at an offset from PC1's falling 50 % point, where PC2 peaks and
both gates are read. The offset is where D's edge crosses half the supply, the input threshold of
the Liberty files and the point at which OpenSTA places D's arrival. D's edge is a linear ramp
whose transition from 10 to 90 % of the supply, the files' slew thresholds, is 0.05, 0.3, 1 or
6 ns: sharper than any and slower than any that the library's static cells give in their Liberty
tables (0.14 to 0.90 ns from asqual__sbuf_1 and 0.63 to 5.35 ns from asqual__sinv_1, whose tables
start at an input transition of 8 ns). The sharpest edge needs the most hold and the slowest the
most setup, so each direction of D takes the worst of the four. An offset at which both gates
show the new value with the high rail at 0.9 of the supply or more and the low rail at 0.1 or
less takes the new value, one at which both show the old one keeps it, and any other (the gates
disagree, or a rail falls short) is inside the window. A coarse sweep in steps of 2 ns from -24
to 4 ns finds the edges and a fine one in steps of 0.5 ns fills them in, one transient each with
every offset its own slot, for each direction and transition. `make s2e-window` prints the table
from the sessions of the five corners, on the working tree of the commit that gave D a setup and
a hold for each edge (offsets in ns, at the four transitions in turn):

| corner | D | last offset taking the new value | first offset keeping the old value | setup (ns) | hold (ns) |
|---|---|---|---|---|---|
| tt | rises | -4.5 / -4.5 / -5 / -5 | -0.5 / -0.5 / -1 / -2.5 | -31.87 | -0.5 |
| tt | falls | -4 / -4 / -4 / -5 | -0.5 / -0.5 / -1 / -1.5 | -31.87 | -0.5 |
| ss_hot | rises | -5.5 / -5.5 / -6 / -6.5 | -4.5 / -4.5 / -4.5 / -5.5 | -30.37 | -4.5 |
| ss_hot | falls | -5 / -5 / -5 / -5.5 | -4.5 / -4.5 / -4.5 / -5 | -31.37 | -4.5 |
| ss_cold | rises | -5.5 / -5.5 / -5.5 / -6.5 | -3.5 / -3.5 / -4 / -5 | -30.37 | -3.5 |
| ss_cold | falls | -5 / -5 / -5.5 / -6.5 | -3.5 / -3.5 / -4 / -5 | -30.37 | -3.5 |
| ff_cold | rises | -3.5 / -4 / -4 / -4.5 | 0 / 0 / -0.5 / -2 | -32.37 | 0 |
| ff_cold | falls | -3.5 / -3.5 / -3.5 / -4 | 0 / 0 / -0.5 / -1 | -32.87 | 0 |
| ff_hot | rises | -4 / -4 / -4 / -4.5 | 0 / 0 / -0.5 / -0.5 | -32.37 | 0 |
| ff_hot | falls | -3.5 / -3.5 / -3.5 / -4.5 | 0 / 0 / 0 / -0.5 | -32.37 | 0 |

The rule holds at every corner, with nothing to spare at ff_cold and ff_hot: there a change of D
at PC's falling 50 % point leaves both gates with the old value and one 0.5 ns before it does
not, while at tt, ss_cold and ss_hot D may change 0.5, 3.5 and 4.5 ns before that point. Earlier
changes reach some gates and not others, as in the design review's trial. Liberty states the
window with D's input threshold as its reference: D's setup against PC's rising 50 % point is
the last offset that takes the new value less half a period (-31.87 ns at tt: D may arrive that
long after PC's rise and still be taken), and D's hold against PC's falling 50 % point is the
first offset that keeps the old value (-0.5 ns at tt), each given for a rising D
(rise_constraint) and a falling one (fall_constraint), so that OpenSTA checks both edges of D;
the Verilog model gives the four as $setup and $hold on posedge and negedge D. tests/interface.test
places an ideal D, with ramps of 1 and 0.1 ns, at the hold of each direction in the ss_hot and
ff_cold files, and both gates keep the old value. In the counter, EN and CLR are set at PC4's
minimum, 18.44 ns after the hold's edge, and the constraints (block/counter.sdc) check them
against it: with EN set 3 ns before PC4 falls through half its swing, the hold slack of its
rising edge through its sbuf is -2.11 ns and the timing check fails (tests/timing.test).

The s2e bench (bench s2e_1) is the four-phase bench with an ideal static source on D that
changes at PC1's minima in place of the phase-4 buffers, and a VPWR source of the cell's own. At tt
and ss_hot (signoff run on the working tree of the commit that added the cell) the outputs are
right in every cycle (high 1.800 V, low under 0.1 mV, spacer 0.179 V), and VPWR gives 3.06 and
3.17 fJ a cycle against the specification's 5 fJ. Over the four cycles of the sequence the
inverter's output rises once and falls once, and each rise with a fall takes C V^2 from VPWR:
with C as buffer's A_N pin capacitance in the Liberty file (1.971 fF) and the s2e cell's extra
wiring of D_N from the extracted capacitors (0.918 fF), C V^2 / 4 is 2.34 fJ, and the bench's
3.06 fJ is 1.31 times that, the rest being the inverter's drains and the charge its pfet's channel
takes from VPWR as it turns on (tests/interface.test holds the ratio within 0.7 to 1.45).

At the five corners (`make corners` on the working tree of the commit that added the cell) every
output is right, and the cell's own power-clock and VPWR take:

| corner | PC energy per cycle (fJ) | VPWR per cycle (fJ) | high (V) | spacer (V) |
|---|---|---|---|---|
| tt | -0.885 | 3.064 | 1.800 | 0.1793 |
| ss_hot | -0.845 | 3.172 | 1.800 | 0.1789 |
| ss_cold | -0.490 | 3.038 | 1.800 | 0.1793 |
| ff_cold | -0.922 | 3.092 | 1.800 | 0.1796 |
| ff_hot | -0.524 | 4.129 | 1.800 | 0.1793 |

The cell's own power-clock energy is negative at every corner, between -1.18 and -0.61 fJ by
transition at tt. D is static, so E1 or E2 stays on while PC falls
and the high output follows PC all the way to ground. It keeps no residue near the pfet's
threshold, as an EQUAL gate's output does once its inputs have returned to the spacer, and the
cell loses almost nothing; what the bench integrates is the charge that the load gates on PC2 hand
back into the output as their own power-clock rises (specification risk on load), which is more
than the cell dissipates. With a negative mean the specification's energy row (at least 0) is
missed and NED and NSD have no meaning (the bench prints -0.95 and -0.24), so these three rows stand
in signoff/pending. The bench's four power-clocks together take 2.43 fJ a cycle at tt with NED
0.28 (2.10 fJ and 0.31 at ss_hot; `make bench CELL=asqual__s2e_1`), against 5.97 fJ and 0.058
for buf_1's bench, whose drivers are EQUAL buffers on PC4; by transition at tt PC1 takes -1.18 to
-0.61 fJ, PC2 1.43 to 1.49 and PC3 1.76 to 1.97. We have not found a way to give the cell an EQUAL gate's
balanced loss without a second power-clock to return its input to the spacer.

asqual__e2s_1 gives an EQUAL pair out as a static level and its complement (pins A, A_N, X,
X_N and the supplies). It is a latch on VPWR: the rail that rises with the driver's PC pulls one
latch node down and, through an nfet from VPWR, the other up, and the keepers that hold the
nodes between rises are small pfets fed through one pfet of 4 um, so that a pull-down never
fights a full keeper while the slow rail climbs. X comes from an inverter on Q_N and X_N from a
second inverter on X. The study "Interface cells" gives the devices, the candidates it was chosen
from and the layout, 21 sites wide, whose placement search keeps the latch nodes short and the
rails' coupling to X even. Its Liberty gives X = A and X_N = A_N, each output rising with one rail
and falling with the other, measured as signoff drives the pair, both rails switching together;
the Verilog model holds through (0, 0), is x until the first legal pair and x on (1, 1).

The e2s bench (bench e2s_1) feeds an EQUAL buffer on PC4 from an ideal phase-3 pair through the de
Bruijn sequence of one input (two flips and two holds), the buffer's rails drive the cell, the
cell has a VPWR and VPB of its own, and each output carries 2 fF. VPWR is integrated from the PC4
minimum before each symbol to the one after, the buffer's PC4 from peak to peak, and both outputs
are read at PC4's peak and minimum. tests/converter_bench.test reads one run a second way, the
waveform of VPWR integrated by the trapezoid rule and each cycle called a flip by X itself, and
holds the flip within 2 % and the hold within 0.05 fJ of the bench's.

At the five corners (`signoff run signoff/asqual.toml` at tt and ss_hot and `make corners` at all
five, on a clean clone of the commit that added the cell) every output is right at every read
(low under 0.2 mV) and every binding row is met:

| corner | flip (fJ) | period without a flip (fJ) | driver NED | lowest high (V) |
|---|---|---|---|---|
| tt | 47.07 | 0.023 | 0.114 | 1.800 |
| ss_hot | 50.68 | 0.031 | 0.136 | 1.800 |
| ss_cold | 47.27 | 0.017 | 0.110 | 1.798 |
| ff_cold | 45.58 | 0.023 | 0.101 | 1.800 |
| ff_hot | 55.87 | 0.068 | 0.082 | 1.800 |

ff_hot is the worst corner, 4.1 fJ under the limit of 60 fJ a flip; the limit for a period without
a flip is 2 fJ either way. The driver's NED misses the stretch row's 0.10 at four corners, by up
to 0.036 (signoff/pending). A flip charges one latch node from VPWR (3 to 5 fF with its wiring
and the gates on it, a hand calculation from the extracted netlist and the devices' areas) and
one output (3 to 6 fF with its 2 fF load and the gates it drives), some 8 fF, so C V^2 is about
27 fJ at 1.8 V; the rest of the flip is the current through both devices while the latch node and the
inverter on it pass through mid-rail.

| corner | A to X rise (ps) | A_N to X fall (ps) | A_N to X_N rise (ps) | A to X_N fall (ps) | A / A_N (fF) | leakage (pW) |
|---|---|---|---|---|---|---|
| tt | 75 | 3562 | 3904 | 190 | 2.057 / 2.192 | 26.5 |
| ss_hot | 455 | 3931 | 4304 | 606 | 2.043 / 2.178 | 145.4 |

Delays at a rail transition of 21.8 ns and 3 fF, from the committed Liberty files. An output that
rises with its own rail follows the pull-down at once; one that falls waits for the other latch
node to rise through its limited keeper, and X_N then waits for X.

## Timing and power models

Each EQUAL cell is characterised on the netlist that `signoff extract` writes
(build/extracted/CELL.spice), at tt 27 C and ss 125 C, all at 1.8 V. char/run.tcl writes four
decks per cell and corner, each run as one ngspice session on one thread in its own folder under
build/char/CELL/CORNER/. A session loads the kit's models once and runs every table point as its
own transient. A measure that fails or prints no number stops the run.

| deck | what it measures |
|---|---|
| clock | PC to Y and Y_N, rise and fall, in every legal input state; the slowest state sets the table |
| data | each data pin to Y and Y_N with PC held high, its complement swapping with it |
| power | energy and charge taken from PC over its rising and its falling edge, unloaded, averaged over the states; each data pin's charge with PC low; static current from PC and VPWR with PC high |
| spacer | setup and hold on the spacer protocol, below |

Every edge in the decks is a raised cosine, the shape of a sinusoid from its minimum to its
maximum, and `[models] waveform` gives signoff the same shape. Transitions are 10 to 90 % times,
so the real power-clock at 13.56 MHz is the index point 21.8 ns. The tables are indexed by 8, 14,
21.8 and 30 ns and by loads of 1, 3, 10 and 30 fF. Delays are taken at 50 %.

In the Liberty files PC is the clock pin, and Y = PC & F and Y_N = PC & !F are written in the rail
that drives each (for and2 `(PC&(A&B))` and `(PC&(A_N|B_N))`). Each data pin has a setup on the
rising edge of its rail and a hold on the falling edge, against PC rising. The energy the cell
takes from PC is internal power of the PC pin: rise_power is the energy drawn while PC rises,
fall_power the energy handed back while it falls, so their sum is the dissipation per cycle.

Setup and hold are measured over two periods of PC. In the first, the pair under test carries the
opposite value, whose stranded charge favours the wrong answer. In the second, one rail arrives
with a 5 ns edge at an offset from PC's rising 50 % point (setup), or arrives early and returns to
the spacer at an offset (hold), and the latch is judged at PC's peak (the high output above 90 %
and the low one below 10 % of the supply). Each state of a pair has its own instance for either
sweep, each with its own edge, and one ngspice session a cell and corner searches them all at once
to 1 ns in 8 transients: the safe end (setup -20 ns, hold 10 ns), the far end of the setup sweep
(18 ns), then a bisection between the last offset that passed and the first that failed. A sweep
that fails at its safe end stops the run, and a setup sweep that passes at its far end never fails.

A hold rail that returns before PC's minimum (-18.46 ns) passes again, because it arrived in the
first period's fall and the latch keeps what it took then; the Verilog model gives x for an
evaluation from spacer inputs, so we count such a rail as not held. The hold search therefore ends
at -19 ns, which counts as a failure, and a rail that passes down to -18 ns has its limit there.
Where the cell's own asymmetry gets one rail right with no input at all, the pair's limit comes
from its other rail. A negative setup means that the input may arrive after PC's 50 % point. On
the 1 ns readings of the sweep that this search replaced (commit db79d55), the search reads the
same limits for every cell and corner, and the Liberty files came out byte for byte the same.
Bisection assumes one boundary in the range: a failure window that lies wholly between two offsets
the search reads is missed, and tests/char.test keeps a case that shows it.

The Verilog model gives 0 on both outputs while PC is low, follows the function with PC high and
legal inputs, holds while the inputs return to the spacer, and gives x for an evaluation that
starts from spacer or illegal inputs and at power-up. Its specify delays are the tt tables at
21.8 ns and 3 fF.

### Static cells

The static cells are characterised from VPWR on their extracted netlists at the same corners, in
two sessions a cell and corner; the tie cell has only the second (`tclsh char/run.tcl CELL kinds`
prints them).

| deck | what it measures |
|---|---|
| switching | A rises and falls once at every table point, on an instance with its own supply and load: the delay and slew to the output, the supply's energy and A's charge over the window of each input edge (the edge and the 10 ns after it) |
| leakage | every state of A held: the power that the supply and A deliver at rest, and each output's level, which must lie within 10 % of the rail that the function gives |

The tables share the data arcs' index and raised-cosine edge, but each edge is drawn as long as
the 16-point pulse needs for its own 10 to 90 % time to be the index: 36.74 ns at 21.8 ns, where
the cosine's share gives 36.93 ns. The static delays at a slow input are the difference of two
large times, and the 0.5 % longer edge moved sinv_1's fall at ss_hot, 21.8 ns and 1 fF by 2 ps,
past signoff's bound. The EQUAL decks still take the cosine's share; signoff passes them.

Liberty writes the inverter and the buffer as combinational cells with function `(!A)` and `(A)`,
a negative_unate or positive_unate arc from A, and leakage_power in each state of A with their
mean as cell_leakage_power; the tie cell's HI and LO have function `1` and `0` and no arc. The
switching energy is internal_power of the output pin, related to A, as in the kit's own inverter:
signoff compares an input pin's energy only over changes in which no output moves, which an
inverter or a buffer never makes. An edge's energy is what the supply delivers over its window,
less the leakage of the state it leaves behind and half the load's C V^2, so that rise_power plus
fall_power is what the cell spends per cycle beyond its load; fall_power is negative at heavy
loads, as in the kit's tables. With input edges of 8 ns and more both devices conduct for much of
the edge, and this short-circuit current is most of the energy.

The inverter's nfet and pfet have one width, so the nfet is the stronger and the threshold lies
below half the supply: at tt the output falls before a slow A reaches 50 %, and cell_fall is
negative at 21.8 ns up to 3 fF. The buffer's cell_rise does the same. Liberty keeps the negative
values. The Verilog model drives the function while VPWR, VPB, VGND and VNB are at their levels and
x otherwise, and the tie cell's HI and LO at 1 and 0. Its specify delays are the tt tables at 21.8
ns and 3 fF, the point of the EQUAL cells, whose outputs drive the buffer; a Verilog path delay
cannot be negative, so a negative value is written as 0. The tie cell has no path between its rails,
and its leakage comes out of the transient a few aW either side of zero; a figure within 1 fW of
zero is written as zero.

### Characterised figures

From `make models` on the working tree of the commit that gave the cells their met2 pins, and for
the X2 cells and the WCS-QuAL reference on that of the commit that added each, whose Liberty files
hold the cells before them byte for byte as before. Delays
are at a PC transition of 21.8 ns and a load of 3 fF; capacitances are Liberty's pin capacitance;
energy per cycle is rise_power plus fall_power at 21.8 ns with no load; setup and hold are those
of pin A (A1 for oa3). The inputs of xor2, of the X2 cells and of wcsand2 each gate four nfets,
the others' two. Against the cells drawn before the met2 pins, the pins add 0.17 to 0.57 fF to pin A and 0.09
to 0.54 fF to PC.

| cell | corner | PC to Y rise / fall (ps) | PC to Y_N rise / fall (ps) | A (fF) | PC (fF) | energy per cycle (fJ) | setup / hold of A (ns) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_1 | tt | 199 / 220 | 198 / 219 | 1.938 | 5.774 | 0.193 | -17 / -17 | 45.8 |
| asqual__buf_1 | ss_hot | 229 / 242 | 228 / 241 | 1.921 | 5.993 | 0.220 | -17 / -17 | 935.7 |
| asqual__and2_1 | tt | 335 / 353 | 234 / 268 | 2.042 | 7.430 | 0.257 | -17 / -16 | 56.0 |
| asqual__and2_1 | ss_hot | 342 / 344 | 271 / 295 | 2.026 | 7.713 | 0.293 | -16 / -16 | 964.9 |
| asqual__or2_1 | tt | 233 / 265 | 336 / 356 | 2.046 | 7.233 | 0.251 | -17 / -16 | 56.0 |
| asqual__or2_1 | ss_hot | 269 / 292 | 345 / 347 | 2.029 | 7.516 | 0.287 | -16 / -16 | 964.9 |
| asqual__xor2_1 | tt | 460 / 500 | 425 / 460 | 3.383 | 10.415 | 0.429 | -16 / -15 | 76.2 |
| asqual__xor2_1 | ss_hot | 475 / 498 | 438 / 456 | 3.349 | 10.827 | 0.511 | -16 / -15 | 1026.6 |
| asqual__oa3_1 | tt | 401 / 432 | 431 / 498 | 1.811 | 9.315 | 0.348 | -16 / -18 | 65.8 |
| asqual__oa3_1 | ss_hot | 414 / 427 | 447 / 504 | 1.795 | 9.692 | 0.407 | -16 / -17 | 1009.3 |
| asqual__buf_2 | tt | 141 / 152 | 140 / 151 | 3.104 | 9.949 | 0.322 | -17 / -17 | 91.5 |
| asqual__buf_2 | ss_hot | 161 / 168 | 160 / 167 | 3.070 | 10.270 | 0.365 | -17 / -17 | 1840.7 |
| asqual__and2_2 | tt | 248 / 260 | 177 / 198 | 3.579 | 12.586 | 0.427 | -17 / -16 | 111.9 |
| asqual__and2_2 | ss_hot | 252 / 253 | 204 / 220 | 3.547 | 13.052 | 0.489 | -16 / -16 | 1884.7 |
| asqual__or2_2 | tt | 174 / 193 | 251 / 264 | 2.947 | 12.553 | 0.423 | -17 / -16 | 111.9 |
| asqual__or2_2 | ss_hot | 200 / 215 | 255 / 256 | 2.913 | 13.019 | 0.484 | -16 / -16 | 1884.7 |
| asqual__wcsand2_1 | tt | 246 / 276 | 397 / 430 | 3.341 | 9.494 | 0.352 | -16 / -16 | 73.7 |
| asqual__wcsand2_1 | ss_hot | 284 / 302 | 409 / 423 | 3.310 | 9.885 | 0.413 | -15 / -16 | 1018.6 |

In the four-phase pipeline a gate's inputs become valid a quarter period (18.4 ns) before its
PC's rising 50 % point and leave a quarter period after it, so both constraints hold with more
than 30 ns to spare.

The static cells, from `make` on the working tree that added their models. Delays are from A at a
transition of 21.8 ns and a load of 3 fF, to the output rising and falling; energy per cycle is
rise_power plus fall_power at the same point, beyond the load's C V^2. Rise and fall capacitance
agree to 0.001 fF. The tie cell's leakage is within 1 fW of zero at both corners.

| cell | corner | A to output rise / fall (ps) | A (fF) | energy per cycle (fJ) | leakage with A low / high (pW) |
|---|---|---|---|---|---|
| asqual__sinv_1 | tt | 1513 / -447 | 1.709 | 72.8 | 3.30 / 29.4 |
| asqual__sinv_1 | ss_hot | 989 / 192 | 1.708 | 95.2 | 17.4 / 867.3 |
| asqual__sbuf_1 | tt | -178 / 1636 | 1.877 | 98.8 | 62.0 / 36.0 |
| asqual__sbuf_1 | ss_hot | 445 / 1171 | 1.875 | 125.8 | 1733.4 / 885.9 |
| asqual__conb_1 | tt, ss_hot | | | | 0 |

Characterising the three cells at both corners takes 120 s of processor time (ten ngspice
sessions of 6 to 19 s, most of each in loading the kit's models).

Beside the kit's own cells, from sky130_fd_sc_hd__tt_025C_1v80.lib (its tables reach input
transitions of 1.5 ns only, ours start at 8 ns, so the delays are at the nearest points of each,
with 3 fF; the areas of our cells are signoff's from the run of the commit that added them, the
leakage the mean over the states):

| cell | area (um2) | input transition (ns) | rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| asqual__sinv_1 | 6.394 | 8 | 785 / 22 | 16.4 |
| sky130_fd_sc_hd__inv_1 | 3.754 | 1.5 | 272 / 104 | 5.3 |
| asqual__sbuf_1 | 7.992 | 8 | 194 / 877 | 49.0 |
| sky130_fd_sc_hd__buf_1 | 3.754 | 1.5 | 162 / 384 | 1.2 |

Our cells stand on the EQUAL template, three device rows and met2 pins on their own tracks, so
they take about twice the kit's area; the slower edges are those of their inputs.

### Models against signoff

`signoff run signoff/asqual.toml --only logic,liberty,arcs` at commit e69ed0c passed every item of
buf_1 and and2_1 at both corners: logic (Liberty and Verilog, 10 and 25 steps), liberty (pins,
area, tables, senses, completeness, specify) and arcs. At the smallest load the arcs check
agreed closely, for example PC to Y of buf_1 falling at 21.8 ns and 1 fF, table 156.7 ps against
ngspice 156.5 ps, so the load index starts at 1 fF. Leakage was compared with all sources, PC
included (45.76 pW at tt). The arcs check noted the setup and hold of every data pin and the
energy of PC as "not simulated, since no allowed input sequence shows them": with legal inputs
it never reaches the spacer and never sees PC's energy. No item failed, so nothing is declared in
`[models] differs`; the spacer sweep and the tests below stand in for them. The whole `signoff run`
of the commit that added or2_1, xor2_1 and oa3_1 passed every logic, liberty and arcs item of
those three at both corners as well, with the same notes.

`signoff run signoff/asqual.toml --only logic,liberty,arcs` on the working tree that added the
static cells' models passed every item of sinv_1, sbuf_1 and conb_1 at both corners: logic (Liberty
and Verilog, 3 steps for sinv_1 and sbuf_1, 1 for conb_1), liberty (pins, area, tables, senses,
completeness, and specify for sinv_1 and sbuf_1) and arcs for sinv_1 and sbuf_1 (delay and slew of
both edges at one grid point each, A's capacitance, the energy of the output, both leakage states
and their mean). The energy agreed within 0.3 %, for example sinv_1 at tt, 8 ns and 1 fF: 28.20 fJ a
cycle in Liberty against 28.26 fJ from the supplies in ngspice. The charge over swing that signoff
measured on A came out 0.4 to 0.7 % above the Liberty figure (1.718 to 1.720 against 1.709 fF for
sinv_1 at tt). The first run, with edges from the cosine's share, failed sinv_1's fall at ss_hot,
21.8 ns and 1 fF: -22.15 ps against -20.1 ps, 2.05 ps apart where 2 ps is allowed; with the drawn
edges it gives -20.63 ps against -20.14 ps. The tie cell has no arc and no input, so arcs has
nothing of it to simulate.

| figure that signoff does not simulate | own check |
|---|---|
| setup and hold | the spacer search; tests/char.test checks it just past each end of both sweeps, in both orders, on failed sweeps and on missing or garbled readings, against the full 1 ns sweep on every boundary, and in one ngspice run on a stand-in cell |
| energy | tests/char.test runs the energy integrator on 20 kohm and 50 fF driven by the power-clock and compares one period with pi omega R C^2 Va^2 / (1 + (omega R C)^2) within 1 % |
| pin capacitance (also simulated by signoff) | tests/models.test charges A of the extracted buf_1 from a step through 10 kohm and compares the charge with the Liberty file's capacitance (1.94 fF) within 5 % |
| static energy (also simulated by signoff) | tests/static_char.test integrates VPWR's charge into sinv_1 over each edge of A at 21.8 ns and 30 fF and compares it, less half of C V^2 and the leakage, with rise_power and fall_power of the tt Liberty file within 0.1 fJ (77.00 and -24.86 fJ, 0.0003 fJ apart) |
| tie cell leakage and levels | the leakage session checks HI and LO against the function; tests/static_char.test checks the 1 fW floor and the levels just past their limits |

## Four-phase bench

The bench (bench/bench.tcl) drives four sinusoidal power-clocks at 13.56 MHz from 0 to 1.8 V, PC of
phase k being 0.9 V - 0.9 V cos(2 pi f t - (k - 1) pi / 2), so PC1 has its minimum at t = 0 and
each phase lags the one before by 18.44 ns. Ideal phase-3 sources (a bit times PC3) feed
asqual__buf_1 on phase 4, which drives the cell under test on phase 1; a buffer on phase 2 loads
it and one on phase 3 loads that. The input symbols follow a de Bruijn sequence of order two, so
every ordered pair of symbols follows once: 4 transitions for one input, 16 for two and 64 for
three, after a start-up cycle and a warm-up cycle. signoff runs it as the [[bench]] of each cell
on the netlists it extracts, one ngspice session on one thread a corner.

| figure | how it is taken |
|---|---|
| energy_fj | mean over the transitions of the energy taken from PC1, integrated with its sign from one peak of PC1 to the next |
| ned | (greatest - least) / greatest of those energies |
| nsd | population standard deviation / mean |
| high_v | lowest output that should be high, at the peaks of PC1 |
| low_v | highest output that should be low, at the same peaks |
| spacer_v | highest output, either rail, as PC1 rises through 0.18 V (10 % of 1.8 V) |
| errors | peaks at which the rail that should be high is below 0.9 V or the other is above it |

The energy is printed with whatever sign the integral gives, and the specification's energy rows
judge it: each has a minimum of 0 beside its cap, since over whole cycles a cell can only
dissipate. A reading that is missing or not a number stops the run.
Note that the rail that is about to go high follows PC through E1 from the start of PC's rise, so
spacer_v reads that rail 0.4 to 4 mV under PC, that is just under the specification's 0.18 V, on
every cell. The row still catches a rail that was not discharged, whose residue is near 0.7 V.

### Specification rows

From `signoff run signoff/asqual.toml` on the working tree of the commit that gave the cells their
met2 pins, whose trims and variants were chosen again in the study "Output balance and trim";
the X2 rows from the run on the working tree of the commit that added them, on the bench with two
load chains, and the WCS-QuAL reference's from that of the commit that added it; or2_1, or2_2,
oa3_1 and xor2_1 from the run on a clean clone of commit 8890ae6, which drew them at L = 0.18 um
(study "Margin under mismatch and load"). All nine cells pass every row at both corners.

| cell | corner | energy (fJ) | NED | NSD | high (V) | low (mV) | spacer (V) | errors |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_1 | tt | 1.330 | 0.0734 | 0.0315 | 1.800 | 0.007 | 0.1791 | 0 |
| asqual__buf_1 | ss_hot | 1.125 | 0.0876 | 0.0371 | 1.800 | 0.009 | 0.1785 | 0 |
| asqual__and2_1 | tt | 2.238 | 0.161 | 0.0478 | 1.800 | 0.003 | 0.1795 | 0 |
| asqual__and2_1 | ss_hot | 2.045 | 0.188 | 0.0583 | 1.800 | 0.002 | 0.1792 | 0 |
| asqual__or2_1 | tt | 2.729 | 0.176 | 0.0503 | 1.800 | -0.003 | 0.1795 | 0 |
| asqual__or2_1 | ss_hot | 2.426 | 0.195 | 0.0591 | 1.800 | -0.009 | 0.1791 | 0 |
| asqual__xor2_1 | tt | 5.155 | 0.184 | 0.0616 | 1.800 | -0.057 | 0.1774 | 0 |
| asqual__xor2_1 | ss_hot | 4.907 | 0.196 | 0.0660 | 1.800 | -0.101 | 0.1756 | 0 |
| asqual__oa3_1 | tt | 3.958 | 0.202 | 0.0587 | 1.800 | -0.003 | 0.1793 | 0 |
| asqual__oa3_1 | ss_hot | 3.679 | 0.233 | 0.0689 | 1.800 | -0.009 | 0.1787 | 0 |
| asqual__buf_2 | tt | 2.267 | 0.138 | 0.0537 | 1.800 | 0.012 | 0.1793 | 0 |
| asqual__buf_2 | ss_hot | 1.882 | 0.163 | 0.0645 | 1.800 | 0.016 | 0.1788 | 0 |
| asqual__and2_2 | tt | 3.698 | 0.199 | 0.0597 | 1.800 | 0.002 | 0.1796 | 0 |
| asqual__and2_2 | ss_hot | 3.329 | 0.238 | 0.0722 | 1.800 | 0.000 | 0.1793 | 0 |
| asqual__or2_2 | tt | 4.807 | 0.163 | 0.0480 | 1.800 | -0.004 | 0.1796 | 0 |
| asqual__or2_2 | ss_hot | 4.246 | 0.181 | 0.0574 | 1.800 | -0.012 | 0.1793 | 0 |
| asqual__wcsand2_1 | tt | 3.668 | 0.159 | 0.0743 | 1.800 | -0.111 | 0.1790 | 0 |
| asqual__wcsand2_1 | ss_hot | 3.519 | 0.182 | 0.0869 | 1.800 | -0.189 | 0.1783 | 0 |

The low rail sits within 0.2 mV of ground at every peak, far inside the specification's 0.18 V,
because the rail of E3 or E4 that holds it conducts to VGND through the whole evaluation.

Every cell meets NED only with its variant and output trim (study "Output balance and trim"), and
oa3 only on a placement whose inner nodes are short; its NED at ss_hot is 0.067 under the
specification's 0.30. The study "Series order of and2" compares the two orders of its stacks.

### Five corners and mismatch

`make corners` characterises every cell at ss and ff at -40 C and ff at 125 C, writes their
Liberty files (lib/asqual__ss_n40C_1v80.lib, lib/asqual__ff_n40C_1v80.lib and
lib/asqual__ff_125C_1v80.lib) and runs `signoff run signoff/corners.toml`, which takes the same
library to the five corners of the locked signoff/corners.limits.toml. On a clean clone of commit
f08aad9 it ended with SIGNOFF PASS: every cell passed every row at all five corners, Liberty,
logic and arcs included. It took 32 min 12 s of wall time and 161.6 processor-minutes on this
machine's 8 cores, with CI's run of the same commit beside it; the characterisation of the three
corners and signoff's run of 21 min 30 s and 169.4 processor-minutes on the working tree before,
with nothing beside them, gave the same figures. It is not part of CI. The figures below are from
the clean clone, and those of or2_1, or2_2, oa3_1 and xor2_1 from `make corners` on a clean clone
of commit 8890ae6 (SIGNOFF OPEN: only the rows in signoff/pending fail); tt and ss_hot are in the
table above, the other three:

| cell | corner | energy (fJ) | NED | NSD | high (V) | low (mV) | spacer (V) | errors |
|---|---|---|---|---|---|---|---|---|
| asqual__buf_1 | ss_cold | 2.218 | 0.051 | 0.0214 | 1.800 | 0.022 | 0.1790 | 0 |
| asqual__buf_1 | ff_cold | 1.417 | 0.072 | 0.0300 | 1.800 | 0.006 | 0.1794 | 0 |
| asqual__buf_1 | ff_hot | 1.010 | 0.154 | 0.0662 | 1.800 | 0.027 | 0.1792 | 0 |
| asqual__and2_1 | ss_cold | 3.073 | 0.118 | 0.0348 | 1.800 | 0.015 | 0.1795 | 0 |
| asqual__and2_1 | ff_cold | 2.313 | 0.148 | 0.0425 | 1.800 | 0.003 | 0.1797 | 0 |
| asqual__and2_1 | ff_hot | 1.967 | 0.229 | 0.0675 | 1.800 | 0.022 | 0.1796 | 0 |
| asqual__or2_1 | ss_cold | 3.497 | 0.125 | 0.0357 | 1.800 | 0.019 | 0.1795 | 0 |
| asqual__or2_1 | ff_cold | 2.943 | 0.165 | 0.0449 | 1.800 | 0.000 | 0.1797 | 0 |
| asqual__or2_1 | ff_hot | 2.131 | 0.243 | 0.0658 | 1.800 | -0.004 | 0.1795 | 0 |
| asqual__xor2_1 | ss_cold | 5.783 | 0.194 | 0.0610 | 1.800 | 0.001 | 0.1772 | 0 |
| asqual__xor2_1 | ff_cold | 5.337 | 0.174 | 0.0585 | 1.800 | -0.034 | 0.1784 | 0 |
| asqual__xor2_1 | ff_hot | 4.690 | 0.213 | 0.0666 | 1.800 | -0.075 | 0.1774 | 0 |
| asqual__oa3_1 | ss_cold | 4.703 | 0.156 | 0.0457 | 1.800 | 0.013 | 0.1792 | 0 |
| asqual__oa3_1 | ff_cold | 4.152 | 0.182 | 0.0520 | 1.800 | -0.001 | 0.1796 | 0 |
| asqual__oa3_1 | ff_hot | 3.382 | 0.261 | 0.0751 | 1.800 | -0.004 | 0.1793 | 0 |
| asqual__buf_2 | ss_cold | 3.754 | 0.086 | 0.0319 | 1.800 | 0.024 | 0.1791 | 0 |
| asqual__buf_2 | ff_cold | 2.462 | 0.128 | 0.0498 | 1.800 | 0.010 | 0.1795 | 0 |
| asqual__buf_2 | ff_hot | 1.853 | 0.200 | 0.0830 | 1.800 | 0.031 | 0.1793 | 0 |
| asqual__and2_2 | ss_cold | 5.137 | 0.149 | 0.0440 | 1.800 | 0.014 | 0.1795 | 0 |
| asqual__and2_2 | ff_cold | 3.863 | 0.181 | 0.0537 | 1.800 | 0.003 | 0.1797 | 0 |
| asqual__and2_2 | ff_hot | 3.338 | 0.271 | 0.0775 | 1.800 | 0.021 | 0.1796 | 0 |
| asqual__or2_2 | ss_cold | 6.089 | 0.126 | 0.0361 | 1.800 | 0.018 | 0.1795 | 0 |
| asqual__or2_2 | ff_cold | 5.226 | 0.152 | 0.0426 | 1.800 | -0.000 | 0.1797 | 0 |
| asqual__or2_2 | ff_hot | 3.813 | 0.228 | 0.0670 | 1.800 | -0.006 | 0.1796 | 0 |
| asqual__wcsand2_1 | ss_cold | 4.250 | 0.145 | 0.0554 | 1.800 | -0.028 | 0.1788 | 0 |
| asqual__wcsand2_1 | ff_cold | 3.707 | 0.143 | 0.0652 | 1.800 | -0.073 | 0.1794 | 0 |
| asqual__wcsand2_1 | ff_hot | 3.572 | 0.187 | 0.0805 | 1.800 | -0.110 | 0.1791 | 0 |

NED rises with temperature and is highest at ff_hot, where and2_2 leaves 0.029 to the
specification's 0.30 and oa3_1 0.039; ss_cold gives the least for every cell but xor2_1, whose
least is at ff_cold. On an independent bench oa3_1 had given 0.299 at ff_hot (issue "make
corners"); ours gave 0.279 at L = 0.15 um and gives 0.261 at 0.18 um.

CI can't rebuild these three files, so each Liberty file records on its second line a sha256 over
what it was characterised from: every cell's LEF, the extracted netlists that `signoff extract`
writes, the table, the characteriser and the Liberty writer (asqual/liberty.tcl,
::asqual::liberty::inputs). `make digests`, in the test command, fails when a committed corner
file records a digest other than that of the inputs as CI builds them, or none (design review,
finding 15); `make corners` then builds the files again, and signoff/corners.toml's rebuilt check
compares them with a fresh build.

**Mismatch score.** signoff/corners.toml has stretch rows, which gate nothing, for NED and NSD of
every EQUAL cell over 30 mismatch samples at tt and ss_hot: signoff sets MC_MM_SWITCH=1 and
`.option seed=N` for N = 1 to 30 in the header of each run, and the mismatch reaches every device
of the bench, the drivers and loads as well as the cell. The nominal figures are in the rows
above; past the specification's limit in bold.

| cell | corner | NED worst (seed) | NED mean | NSD worst (seed) | NSD mean |
|---|---|---|---|---|---|
| asqual__buf_1 | tt | 0.210 (28) | 0.111 | 0.090 (28) | 0.045 |
| asqual__buf_1 | ss_hot | 0.233 (28) | 0.124 | 0.100 (28) | 0.051 |
| asqual__and2_1 | tt | 0.248 (1) | 0.185 | 0.081 (1) | 0.058 |
| asqual__and2_1 | ss_hot | 0.275 (1) | 0.210 | 0.090 (1) | 0.067 |
| asqual__or2_1 | tt | 0.259 (19) | 0.180 | 0.075 (19) | 0.055 |
| asqual__or2_1 | ss_hot | 0.280 (19) | 0.199 | 0.083 (19) | 0.063 |
| asqual__xor2_1 | tt | 0.246 (30) | 0.185 | 0.085 (30) | 0.063 |
| asqual__xor2_1 | ss_hot | 0.256 (30) | 0.196 | 0.088 (30) | 0.067 |
| asqual__oa3_1 | tt | 0.255 (10) | 0.213 | 0.071 (8) | 0.061 |
| asqual__oa3_1 | ss_hot | 0.277 (10) | 0.240 | 0.079 (10) | 0.070 |
| asqual__buf_2 | tt | 0.252 (17) | 0.157 | 0.117 (17) | 0.068 |
| asqual__buf_2 | ss_hot | 0.286 (17) | 0.179 | **0.133 (17)** | 0.077 |
| asqual__and2_2 | tt | 0.257 (27) | 0.217 | 0.083 (27) | 0.066 |
| asqual__and2_2 | ss_hot | 0.293 (27) | 0.252 | 0.095 (27) | 0.077 |
| asqual__or2_2 | tt | 0.228 (4) | 0.168 | 0.071 (4) | 0.051 |
| asqual__or2_2 | ss_hot | 0.255 (4) | 0.193 | 0.079 (4) | 0.060 |
| asqual__wcsand2_1 | tt | 0.247 (10) | 0.187 | 0.088 (10) | 0.075 |
| asqual__wcsand2_1 | ss_hot | 0.264 (10) | 0.208 | 0.098 (10) | 0.087 |

With or2_1, or2_2, oa3_1 and xor2_1 at L = 0.18 um, buf_2's NSD at ss_hot (0.133, seed 17) is the
only worst sample past the specification's limit, listed in signoff/pending; no cell's mean is
past a limit. At 0.15 um oa3_1's NED had reached 0.316 at tt and 0.333 at ss_hot (seed 21), or2_1's
0.312 at ss_hot (seed 23) and xor2_1's 0.3003 at ss_hot (seed 30); the study "Margin under
mismatch and load" gives the candidates and the choice. signoff's own note on each row gives the
same worst sample and mean as we take from its values (and2_1 at ss_hot: 0.2749 and 0.2098). The
worst sample of each cell is the same seed at both corners, so it is that draw of the devices,
not the corner, that sets it. An 8-sample trial of and2_1 at tt on an independent bench had spread
its NED from 0.16 to 0.26 about 0.18 (issue "make corners"); ours gives 0.146 to 0.248 about 0.185.

The margin's cost, the energy a cycle on the bench at each cell's own load, at L = 0.15 um from the
runs named with the rows above and at 0.18 um from those of 8890ae6:

| cell | tt, 0.15 um (fJ) | tt, 0.18 um (fJ) | more | ss_hot, 0.15 um (fJ) | ss_hot, 0.18 um (fJ) | more |
|---|---|---|---|---|---|---|
| asqual__or2_1 | 2.275 | 2.729 | 20.0 % | 2.080 | 2.426 | 16.6 % |
| asqual__or2_2 | 3.946 | 4.807 | 21.8 % | 3.585 | 4.246 | 18.4 % |
| asqual__oa3_1 | 3.380 | 3.958 | 17.1 % | 3.214 | 3.679 | 14.5 % |
| asqual__xor2_1 | 4.496 | 5.155 | 14.7 % | 4.362 | 4.907 | 12.5 % |

A second draw of 30 samples at ss_hot, `signoff sim signoff/corners.toml BENCH... --corner ss_hot
--samples 30 --seed 4242` on the extracted cells of the working tree of commit 32a8f2c with the
specification revision's lock (samples 42420001 to 42420030), gave the same picture; the rows of
or2_1, xor2_1, oa3_1 and or2_2 are the same draw at L = 0.18 um, on the extracted cells of the
working tree of commit 8890ae6 (3 min 18 s of wall time, 18.0 processor-minutes for the four):

| cell | NED worst (sample) | past 0.30 | NED mean | NSD worst (sample) | past 0.12 | NSD mean |
|---|---|---|---|---|---|---|
| asqual__buf_1 | 0.267 (42420004) | 0 | 0.141 | 0.1195 (42420028) | 0 | 0.059 |
| asqual__and2_1 | 0.264 (42420005) | 0 | 0.211 | 0.082 (42420005) | 0 | 0.067 |
| asqual__or2_1 | 0.258 (42420008) | 0 | 0.194 | 0.082 (42420007) | 0 | 0.062 |
| asqual__xor2_1 | 0.266 (42420003) | 0 | 0.206 | 0.095 (42420003) | 0 | 0.070 |
| asqual__oa3_1 | 0.271 (42420006) | 0 | 0.240 | 0.079 (42420024) | 0 | 0.071 |
| asqual__buf_2 | 0.283 (42420003) | 0 | 0.168 | **0.145 (42420003)** | 1 | 0.072 |
| asqual__and2_2 | 0.282 (42420009) | 0 | 0.249 | 0.090 (42420017) | 0 | 0.076 |
| asqual__or2_2 | 0.237 (42420017) | 0 | 0.186 | 0.076 (42420017) | 0 | 0.059 |
| asqual__wcsand2_1 | 0.246 (42420020) | 0 | 0.208 | 0.101 (42420018) | 0 | 0.088 |

buf_2 misses again, listed in signoff/pending beside the first draw's figure, and the means move
by less than 0.01 between the draws, so its miss is a tail of a spread that both draws share, not
one unlucky seed; at 0.15 um or2_1 and oa3_1 had missed again too (0.324 and 0.311, three samples
of thirty each). buf_1's NSD comes within 0.0005 of its limit at one sample. The draw took 19 min 55 s of
wall time and 55 processor-minutes on three cores.

### X1 against X2

At equal load, two load chains on the four-phase bench for both drives (`make bench CELL=...
LOADS=2` for X1, the specification rows for X2), and the delays from PC of the Liberty files at a
PC transition of 21.8 ns, on the working tree of the commit that added the X2 cells:

| cell | energy tt / ss_hot (fJ) | NED tt / ss_hot | PC to Y rise / fall at 3 fF, tt (ps) | at 10 fF, tt (ps) |
|---|---|---|---|---|
| asqual__buf_1 | 0.835 / 0.563 | 0.249 / 0.343 | 199 / 220 | 383 / 444 |
| asqual__buf_2 | 2.267 / 1.882 | 0.138 / 0.163 | 141 / 152 | 237 / 267 |
| asqual__and2_1 | 1.708 / 1.449 | 0.253 / 0.319 | 335 / 353 | 607 / 648 |
| asqual__and2_2 | 3.698 / 3.329 | 0.199 / 0.238 | 248 / 260 | 393 / 417 |
| asqual__or2_1 | 1.841 / 1.581 | 0.339 / 0.381 | 233 / 265 | 415 / 489 |
| asqual__or2_2 | 3.946 / 3.585 | 0.198 / 0.214 | 174 / 193 | 269 / 309 |

or2 was drawn at 0.15 um then; section "Load" gives or2_1 at 0.18 um with two chains, and the
study "Margin under mismatch and load" or2_2.

With one load chain (`make bench ... LOADS=1`) the X2 cells took 2.803 / 2.490 fJ (buf_2), 4.268 /
3.969 fJ (and2_2) and 4.420 / 4.130 fJ (or2_2), at NED 0.051 / 0.056, 0.170 / 0.198 and 0.145 /
0.171. An X2 cell costs 2.1 to 2.7 times the energy of its X1 cell at the same load at tt (2.3 to
3.3 at ss_hot) and, with its
outputs' own capacitance doubled, keeps the load's share of the imbalance smaller: X1 cells
trimmed for one chain miss the specification's NED at ss_hot (0.30) with two, and none of the X2
cells does. X2 halves the delay's growth with load, to 60 to 65 % of X1's delay at 10 fF.

A second load chain lowers the energy an X1 cell takes from PC1, and a second X2 chain lowers it
for X2 as well: each load gate hands charge back to the PC of the gate that drives it (next
section and study "Margin under mismatch and load").

### Load

Every X1 EQUAL cell with one, two and four load chains on the four-phase bench, its own PC and the
sum of the bench's four PCs, from `make margin-loads` (`make bench CELL=... CORNER=... LOADS=N`
for each) on the working tree of the commit that drew or2, oa3 and xor2 at 0.18 um; energies in
fJ, each figure for one / two / four chains:

| cell | corner | own PC | NED | NSD | four PCs | NED | NSD |
|---|---|---|---|---|---|---|---|
| asqual__buf_1 | tt | 1.330 / 0.835 / -0.060 | 0.073 / 0.249 / 2.436 | 0.0315 / 0.1004 / -3.7414 | 5.973 / 8.661 / 14.112 | 0.058 / 0.054 / 0.052 | 0.0243 / 0.0227 / 0.0217 |
| asqual__buf_1 | ss_hot | 1.125 / 0.563 / -0.458 | 0.088 / 0.343 / -4.076 | 0.0371 / 0.1455 / -0.4864 | 5.193 / 7.474 / 12.123 | 0.069 / 0.065 / 0.060 | 0.0287 / 0.0269 / 0.0256 |
| asqual__and2_1 | tt | 2.238 / 1.708 / 0.742 | 0.161 / 0.253 / 0.718 | 0.0478 / 0.0803 / 0.3261 | 8.614 / 11.281 / 16.690 | 0.070 / 0.053 / 0.053 | 0.0231 / 0.0178 / 0.0148 |
| asqual__and2_1 | ss_hot | 2.045 / 1.449 / 0.359 | 0.188 / 0.319 / 1.061 | 0.0583 / 0.1050 / 0.7227 | 7.624 / 9.888 / 14.504 | 0.086 / 0.067 / 0.064 | 0.0281 / 0.0218 / 0.0181 |
| asqual__or2_1 | tt | 2.729 / 2.394 / 1.827 | 0.176 / 0.259 / 0.462 | 0.0503 / 0.0780 / 0.1641 | 9.068 / 11.856 / 17.513 | 0.100 / 0.082 / 0.065 | 0.0343 / 0.0268 / 0.0199 |
| asqual__or2_1 | ss_hot | 2.426 / 1.990 / 1.227 | 0.195 / 0.303 / 0.628 | 0.0591 / 0.0952 / 0.2441 | 7.937 / 10.287 / 15.077 | 0.123 / 0.104 / 0.084 | 0.0418 / 0.0332 / 0.0249 |
| asqual__xor2_1 | tt | 5.155 / 4.817 / 4.248 | 0.184 / 0.171 / 0.224 | 0.0616 / 0.0647 / 0.0822 | 11.119 / 13.916 / 19.592 | 0.164 / 0.141 / 0.114 | 0.0524 / 0.0446 / 0.0359 |
| asqual__xor2_1 | ss_hot | 4.907 / 4.475 / 3.724 | 0.196 / 0.187 / 0.252 | 0.0660 / 0.0704 / 0.0933 | 9.916 / 12.285 / 17.119 | 0.183 / 0.159 / 0.130 | 0.0589 / 0.0505 / 0.0410 |
| asqual__oa3_1 | tt | 3.958 / 3.573 / 2.907 | 0.202 / 0.237 / 0.365 | 0.0587 / 0.0650 / 0.1005 | 12.089 / 14.865 / 20.496 | 0.122 / 0.100 / 0.081 | 0.0365 / 0.0309 / 0.0251 |
| asqual__oa3_1 | ss_hot | 3.679 / 3.197 / 2.342 | 0.233 / 0.284 / 0.466 | 0.0689 / 0.0800 / 0.1356 | 10.759 / 13.105 / 17.888 | 0.143 / 0.121 / 0.098 | 0.0434 / 0.0370 / 0.0304 |
| asqual__wcsand2_1 | tt | 3.668 / 3.156 / 2.224 | 0.159 / 0.211 / 0.370 | 0.0743 / 0.0876 / 0.1442 | 9.860 / 12.533 / 17.955 | 0.093 / 0.068 / 0.046 | 0.0347 / 0.0264 / 0.0188 |
| asqual__wcsand2_1 | ss_hot | 3.519 / 2.944 / 1.896 | 0.182 / 0.250 / 0.455 | 0.0869 / 0.1062 / 0.1899 | 8.821 / 11.093 / 15.729 | 0.111 / 0.085 / 0.059 | 0.0434 / 0.0334 / 0.0238 |

The cell's own PC gives less with every chain, by 0.33 to 0.57 fJ at tt, because each load gate
hands about that much back to the PC of the gate that drives it; its NED and NSD grow until, with
four chains, buf_1 draws less than nothing from PC1 and its NED and NSD lose their meaning. The
four PCs' sum grows by what the added gates dissipate, and its NED stays flat or falls. The
specification's rows hold each cell at its own drive's load, so a gate keeps its balance by the
drive rule: an X1 gate drives one X1 input pair, an X2 gate two (doc "The counter", section "Your
own block"). What a power-clock shows an attacker is the sum over its gates, as in the four-PC
columns.

### Energy beside the kit's nand2

The kit's sky130_fd_sc_hd__nand2_1, extracted by signoff, was run on a DC supply of 1.8 V with the
same de Bruijn sequence at one symbol per 73.75 ns, inputs switching in 0.1 ns, and its output
loaded by the A input of asqual__buf_1 on phase 2 (`make kit-nand2 CORNER=...`, bench/kit.tcl,
commit 4cda53a). Its figure is the mean energy per cycle taken from VPWR; the EQUAL figures are the
rows above. These figures are reported, not gated.

| corner | asqual__buf_1 (fJ) | asqual__and2_1 (fJ) | sky130_fd_sc_hd__nand2_1 (fJ) | and2_1 / nand2_1 |
|---|---|---|---|---|
| tt | 1.330 | 2.238 | 2.575 | 0.87 |
| ss_hot | 1.125 | 2.045 | 2.689 | 0.76 |

The static gate's energy per cycle swings from -3.7 to 15.3 fJ with the transition, while the
EQUAL and2's stays between 2.03 and 2.42 fJ at tt (1.81 and 2.22 fJ at ss_hot). The nand2 run
drove it from asqual__buf_1 as drawn before the met2 pins, whose A pin took 0.35 fF less.

## CI time

The first release must run .ci/run in 80 processor-minutes, 40 minutes on the two cores of a CI
machine (design review, finding 16). We time each step of the test command as its own make target,
in processor time (user plus system, what the budget counts) and in wall time, on this machine (8
cores, `nproc`), on clean clones of commit db79d55 with an empty HOME, each step as `make -j3
TARGET` one after another under `/usr/bin/time`. Before is the commit as it was, with the 1 ns
setup and hold sweep; after is the same clone with the bisection search of the spacer session.
Times are in seconds.

| step | make target | processor before | processor after | wall before | wall after |
|---|---|---|---|---|---|
| schematics, layouts and LEF | `make drawn` | 195.4 | 109.8 | 116.6 | 64.5 |
| xschem netlists | `make netlists` | 1.3 | 1.1 | 1.0 | 0.6 |
| extraction by signoff | `make extracted` | 26.8 | 28.2 | 10.9 | 10.4 |
| clock sessions, 10 | the clock values.tcl targets | 271.2 | 329.3 | 108.0 | 132.9 |
| data sessions, 10 | the data values.tcl targets | 193.3 | 230.8 | 77.0 | 94.0 |
| power sessions, 10 | the power values.tcl targets | 247.6 | 212.9 | 99.5 | 90.5 |
| spacer sessions (setup and hold), 10 | the spacer values.tcl targets | 1044.2 | 313.9 | 451.2 | 132.4 |
| static switching sessions, 4 | the switching values.tcl targets | 54.4 | 53.6 | 27.3 | 25.7 |
| static leakage sessions, 6 | the leakage values.tcl targets | 54.4 | 48.1 | 19.6 | 19.5 |
| reduction, Liberty and Verilog | `make characterised models` | 5.9 | 5.7 | 3.0 | 2.8 |
| unit tests | `make unit` | 248.6 | 233.3 | 248.8 | 233.5 |
| stress block | `make stress` | 52.5 | 38.4 | 52.5 | 38.5 |
| the counter placed and routed | `make block` | 9.1 | 7.7 | 9.1 | 7.7 |
| the counter's simulations | `make block-sim` | 224.3 | 189.2 | 106.4 | 84.3 |
| the counter's static timing | `make block-timing` | 0.8 | 0.6 | 0.8 | 0.6 |
| the views that signoff needs | `make views block` | 10.4 | 8.2 | 10.3 | 8.1 |
| sign-off | `signoff run signoff/asqual.toml` | 637.0 | 531.7 | 232.8 | 176.9 |
| summed | | 3277.2 (54.6 min) | 2342.4 (39.0 min) | 1574.8 (26.2 min) | 1123.0 (18.7 min) |

Other jobs shared the machine (load average 4 to 16), so a step's processor time moved by up to
45 % between runs of the same code: `make drawn` took 195.4 s and then 109.8 s. Only the spacer
row moved by more. Run once more on each clone, the spacer sessions took 921.9 s before and
302.3 s after, so the search saves 10 to 12 processor-minutes; a session now spends about 8 s of
its time loading the kit's models. Each step being its own make call, the counter's route ran
again inside `make block-sim` and `make views block`; one `make test` routes it once.

The whole .ci/run, on clean clones with an empty HOME on the same 8 cores, from `time`:

| commit | cells | wall | processor |
|---|---|---|---|
| db79d55 (1 ns sweep; other jobs on the machine) | 5 EQUAL, 3 static, tap and fills | 15 min 19 s | 63.6 min |
| d072975 (bisection, X2 cells, four stress blocks) | 8 EQUAL, 3 static, tap and fills | 11 min 3 s | 62.0 min |
| 31fda6f (review) | 8 EQUAL, 3 static, tap and fills | 9 min 34 s | 54.5 min |
| 98f2c15 (WCS-QuAL reference; other jobs on the machine) | 9 EQUAL, 3 static, tap and fills | 18 min 51 s | 83.4 min |
| f08aad9 (`make digests`; `make corners` beside it) | 9 EQUAL, 3 static, tap and fills | 30 min 49 s | 94.0 min |
| 82a6b25 (datasheets and their check; nothing beside it) | 9 EQUAL, 3 static, tap and fills | 17 min 1 s | 78.1 min |
| f7a778a (82a6b25 and a change to this page; nothing of ours beside it) | 9 EQUAL, 3 static, tap and fills | 24 min 9 s | 107.7 min |
| 9026c60 (`make` before `make test`, the counter's own sign-off at three corners; a build of the library beside it) | 9 EQUAL, 3 static, tap and fills | 27 min 48 s | 96.9 min |
| 7640a96 (the s2e cell, in the counter and the stress blocks; nothing beside it) | 9 EQUAL, 1 s2e, 3 static, tap and fills | 31 min 43 s | 115.0 min |
| 5b2a523 (the e2s cell, in the counter and a fifth stress block; nothing beside it) | 9 EQUAL, 1 s2e, 1 e2s, 3 static, tap and fills | 13 min 20 s | 46.0 min |
| 52ef956 (the block flow for any stage table with its second block; or2, oa3 and xor2 at L = 0.18 um; nothing beside it) | 9 EQUAL, 1 s2e, 1 e2s, 3 static, tap and fills | 13 min 40 s | 52.5 min |
| 6e09ac1 (every layout drawn from its recorded placement; a tiling trial on one core beside it for its last 3 minutes) | 9 EQUAL, 1 s2e, 1 e2s, 3 static, tap and fills | 9 min 22 s | 47.8 min |

The bisection saved about what the three X2 cells cost. The WCS-QuAL reference brought the test
command to the edge of the 80 processor-minutes: rebuilding its layout alone takes 9 min 50 s of
processor time (specification, "Cells"), and its characterisation, bench and block runs add the
rest. The same code took 78.1 processor-minutes in one run and 107.7 in the next, with none of our
jobs beside either, so on this machine, a virtual one whose cores the host shares, processor time
moves by a third from run to run and the budget can't be judged closer than that. At 78.1, two
cores would take 39 minutes at least (an estimate, not a run), inside CI's 60; at 107.7, 54.
The next cell will take the test command past the 80 processor-minutes in any run.

From 9026c60 on, .ci/run runs `make` before `make test`; the views it builds are those the tests need,
so the first step does the building and the second finds it done. The counter's configuration
(`make counter-signoff`) adds the routed layout's DRC, LVS and extraction and its bench at three
corners, 2 min 3 s of wall time and 4.9 processor-minutes on its own (doc "The counter").

With the s2e cell the quiet run took 115.0 processor-minutes, 35 over the 80 aimed at: `make`
took 17 min 17 s of its wall time, the layout search for wcsand2_1 alone about 10 processor-minutes
of that, and the s2e cell adds its four characterisation sessions at two corners, its bench, its
place in the stress blocks (4.2 processor-minutes for the four, against under one before) and the
counter's. The layout search leaves CI with recorded placements (issue "Layouts rebuilt without a
search"), which is the largest saving in reach; until then the budget is not met, and on two cores
the run would take about an hour (an estimate from the processor time, not a run).

The run with the e2s cell took 46.0 processor-minutes, under the 80 aimed at, against 115.0 for
the run before with one cell fewer. Nothing of ours ran beside either, and the e2s cell adds work
(its two characterisation sessions at two corners, its bench, a fifth stress block, three test
files), so the drop is the host's, not the code's: the layout search for wcsand2_1, the largest
single step, took 4 min 8 s of processor time on the code of 367986f and 4 min 3 s on that of
5b2a523, one after the other beside a CI run, against the 9 min 50 s measured when it was first
timed. The spread between quiet runs of this virtual machine is now a factor of 2.5, and a single
run no longer tells whether the budget is met.

With every layout drawn from its recorded placement, `make` took 3 min 39 s of the run's wall time
against 7 min 28 s in the run of 52ef956 before it, and the layout search, 444 processor-seconds of
`make drawn` before, is no longer part of CI (section "Cells").

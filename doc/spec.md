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
| VPWR | power | rail at 1.8 V DC; it feeds only the n-well, through the taps |
| VPB, VNB | well | n-well and substrate, tied by asqual__tap_1 |

Tap and fill cells have VGND and VPWR, and the fill cells VPB and VNB too.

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
| input pins | li1 on the gate's track, from y = 2.135 to 2.675, with met1 kept clear around y = 2.405 for the router's via |
| output pins | every li1 and met1 shape of Y and Y_N |
| power-clock pin | met2, 0.26 wide and 0.48 long, on a met2 track |
| taps | asqual__tap_1 at least every 58 sites (27.84), so no point is further than 14.2 from a tap, within the 15 of the kit's latch-up rule |

## Cells

| cell | function Y | devices | width (sites) | area (um2) |
|---|---|---|---|---|
| asqual__buf_1 | A | 8 | 8 | 12.787 |
| asqual__and2_1 | A & B | 12 | 10 | 15.984 |
| asqual__tap_1 | | 0 | 1 | 1.598 |
| asqual__fill_1 | | 0 | 1 | 1.598 |
| asqual__fill_2 | | 0 | 2 | 3.197 |

Devices are nfet_01v8 of W = 0.42 and pfet_01v8 of W = 0.42, all with L = 0.15. The areas are
signoff's CELL.area_um2 from `signoff run signoff/asqual.toml` in .ci/run on a clean clone of commit
2008d1c, where these five cells passed drc, abutment, lvs, pex, lef, original and rebuilt.

Each EQUAL cell is laid out by asqual/layout.tcl. The lower nfet row holds E3 and E4 and the upper
row holds E1 and E2 directly above them, so one poly line gates a device of E1 and its copy in E3;
the input's pin sits at the top of that line. Each end of the cell is a latch column, in which a
latch nfet and the pfet with the same gate share one poly. A small router then wires the contacts
on li1 and met1 on a grid of 0.24 by 0.185, keeping every two nets two grid steps apart.

## CI wall time

Measured on a clean clone of commit 2008d1c on this machine (8 cores, `nproc`), each step run on
its own.

| step | seconds |
|---|---|
| unit tests (`make unit`) | 4.0 |
| views of five cells (`make views`) | 4.8 |
| schematic netlists (`make netlists`) | 0.5 |
| `signoff run signoff/asqual.toml` | 12.1 |
| whole .ci/run | 19.6 |

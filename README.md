# asqual

asqual is a standard-cell library of EQUAL quasi-adiabatic gates for the SkyWater SKY130 process,
together with the Tcl generator that draws every view of every cell from one table. Each gate is
dual-rail and is powered by a sinusoidal power-clock (PC) instead of a DC supply. Four power-clocks
90 degrees apart make a four-phase pipeline in which every gate is one stage, and the energy each
gate takes per cycle hardly depends on its data.

The cells sit in rows of 3.33 um with their own 0.48 um site. The table `cells.tcl` gives each
cell's function, drive and device sizes; `asqual/` turns a row into an xschem schematic and symbol,
a Magic layout and a LEF abstract, and spice/asqual.spice holds every cell's xschem netlist as a
subcircuit for a user's own LVS; `char/` characterises the extracted cell in ngspice for the
Liberty files in lib/ and the Verilog models in verilog/. The library's block, a four-phase 2-bit
counter, is written from a stage table in block/ and simulated at gate and transistor level; the
same flow takes a user's own stage table from its gates to a routed and simulated layout. The
asqual specification in doc/ holds the row template, the models and the figures measured so far,
"The counter" the block, and the Design review the review of the plan. doc/cells/ has a one-page
datasheet of every cell, with an index in doc/cells/README.md.

## Use

| command | what it does |
|---|---|
| `make` | builds every view under build/views (schematics, layouts, LEF, the extraction that signoff writes, the characterisation, Liberty and Verilog) and copies the ones that changed into xschem/, mag/, lef/, lib/ and verilog/ |
| `make placements [PLACED="CELL..."]` | the placement search of every X1 cell, or those named, each choice recorded in placements.tcl, from which `make drawn` draws every cell without a search; for a designer who changes a cell's devices, pins or variant (specification, "Cells") |
| `make stress` | routes five stress blocks that together put every ordered pair of logic cells side by side, each pin on its own net, with OpenROAD, and fails on any router violation (study "Pin access") |
| `make block` | places and routes the counter (doc "The counter") with block/flow.tcl in OpenROAD, writes its GDS with Magic and checks the routed netlist against the written one; `STAGES=FILE` takes another stage table through the same flow, `UTILIZATION=N` sets the core's fill in percent (doc "The counter", section "Your own block") |
| `make block-sim` | the block in Icarus Verilog with the cells' models and in ngspice on the extracted cells at tt and ss_hot (`BLOCK_CORNERS=...` for others), each on the written and the routed netlist, driven and read by the vectors that its stage table names; fails on a wrong output |
| `make counter-signoff` | `signoff run signoff/counter.toml`: the routed counter as one layout, its DRC, LVS and extraction with the wires, and its bench at tt, ss_hot and ff_cold on the extracted netlist (doc "The counter", section "After extraction"); then the capacitance of its worst rail pair measured again in ngspice |
| `make block-timing` | the block's static timing in OpenSTA at tt and ss_hot; fails on a negative slack, an unconstrained endpoint or a path between phases that are not neighbours |
| `make block-bridge` | the bridge, the tests' own stage table (tests/cases/bridge_stages.tcl), through `make block block-sim block-timing` at tt |
| `make corners` | characterises every cell at ss and ff at -40 C and ff at 125 C, writes their Liberty files into lib/, and runs `signoff run signoff/corners.toml`: every check at all five corners, with a mismatch score of 30 samples at tt and ss_hot; not run in CI |
| `make figures [SIGNOFF_RUN=... CORNERS_RUN=...]` | writes doc/cells/figures.csv from the run folders of `signoff run signoff/asqual.toml` and `signoff/corners.toml` (build/signoff/asqual and build/signoff/corners unless named) and the Liberty files, each figure with the commit of its run |
| `make datasheets` | writes the cell pages and index in doc/cells/ from doc/cells/figures.csv, with a picture of each layout drawn by KLayout |
| `make test` | runs the unit tests (`tclsh tests/all.tcl`), the stress block, the counter's place and route, simulations and timing, the same for the bridge, checks that the committed corner Liberty files record the current inputs (`make digests`), rebuilds the views, runs `signoff run signoff/asqual.toml` and `make counter-signoff`, and checks the library run's tt and ss_hot figures against doc/cells/figures.csv within 1 % |

Make runs as many jobs as `nproc` reports; set `JOBS` to change that.

The four-phase bench in bench/ is what signoff runs for the specification's rows, and it also
runs outside sign-off for studies:

| command | what it does |
|---|---|
| `make bench CELL=... CORNER=... BENCH_NETLISTS="..." [LOADS=N]` | the bench on any netlists that define the cell and asqual__buf_1, with N load chains in place of one a unit of the cell's drive |
| `make margin-loads` | every EQUAL cell's bench with one, two and four load chains at tt and ss_hot, with the own PC's split by the rail driven high (study "Margin under mismatch and load") |
| `tclsh bench/margin.tcl candidate FOLDER CELL:length=L ...` | a copy of the project with table rows changed, the cells drawn, extracted, run through the mismatch score at tt and ss_hot and characterised (same study) |
| `make series-order` | both orders of and2's stacks, schematic and extracted (study "Series order of and2") |
| `make balance CELL=... TRIMS="..." [VARIANT=...]` | the output trim study (study "Output balance and trim"), at the table's variant or another; several may run at once on different trims |
| `make spacer-cycles CELL=... CORNER=...` | three spacer cycles after a valid symbol |
| `make kit-nand2 CORNER=...` | the kit's sky130_fd_sc_hd__nand2_1 at the same rate, for the energy table of the specification |
| `make kit-counter CORNER=...` | the counter's next state synthesised by Yosys onto sky130_fd_sc_hd and simulated in ngspice on the extracted kit cells with the counter's sequence, for the comparison in doc "The counter" |
| `make interface-study` | the candidate latches of asqual__e2s_1 on its bench at every corner (study "Interface cells") |
| `make s2e-window` | the input window of asqual__s2e_1 at every corner from its characterisation, swept against a buffer and an and2 on the next phase (specification, "Interface cells") |
| `make compare [COMPARE="CELL..."]` | the cells side by side from the specification benches of the last `signoff run` and the committed Liberty files, per transition too; by default the EQUAL and2 and the WCS-QuAL reference (study "WCS-QuAL against EQUAL") |

`make test` is the project's test command; .ci/run runs `make` and then `make test` in CI. It needs `PDK_ROOT` pointing
at an open_pdks install with sky130A, `FLOW_HOME` at OpenROAD-flow-scripts (for the sky130hs
technology LEF and tracks), and Magic, xschem, Netgen, ngspice, KLayout, OpenROAD, OpenSTA,
Icarus Verilog and patch on the path.

## Sign-off

The project needs the command `signoff`, which is installed on the build machine and judges the
library: design rules in Magic and KLayout, abutment, LVS, parasitic extraction, LEF, originality,
Liberty and Verilog against fresh ngspice runs, the specification's rows and the committed views
against a rebuild. signoff/asqual.toml configures it and includes the locked specification
signoff/asqual.limits.toml, which the project never edits; signoff/corners.toml takes the same
library (signoff/library.toml) to the five corners of the locked signoff/corners.limits.toml;
signoff/counter.toml takes the routed counter as one layout against its schematic
block/counter.spice, written from the stage table on the library's subcircuits, with the locked
signoff/counter.limits.toml. The last line of `signoff run` decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in signoff/pending, which CI prints and which must be empty before a release.

Design review
=============

Before any design work, concrete cases were worked through the plan with schematic-level ngspice
runs (sky130 models, minimum devices, one thread), and the plan was fixed wherever a case failed.
The table keeps each finding, the fix and what covers it. A cover that comes with a later
part names that part, and its row stays in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 26 22 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 1
     - With E1's output-side device next to VGND in E3, and2 gave NED 0.58 to 0.62 and NSD 0.32 at
       tt, twice the 0.30 limit; the other order gave 0.14 to 0.22.
     - high
     - E3 is E1 turned upside down and E4 is E2 turned upside down, so each has the same order
       seen from its output node.
     - tests/network.test (``network-order-*``: the order rule for and2, oa3, xor2 and or2, and the
       copied order shown to break it), and the bench study "Series order of and2": the
       copied order gave NED 0.51 to 0.71 against 0.18 to 0.33 with the rule.
     - unit tests run in CI; the study is run by make series-order
   * - 2
     - The rail that was high keeps 0.6 to 0.9 V through the whole PC-low window, so a spacer
       level read while PC is low can't meet any limit.
     - high
     - spacer_v is read as PC rises through 10 % of its amplitude.
     - The specification's spacer rows at tt and ss_hot, which the five central cells pass (0.1764
       to 0.1796 V). The rail that is about to go high follows PC from the start of its rise, so it
       reads 0.4 to 4 mV under the 0.18 V limit on every cell; the row bounds the residue.
     - run in CI
   * - 3
     - Windows from one PC minimum to the next hold the start of the next symbol's discharge and
       move NED by up to a factor of two.
     - medium
     - Each transition's energy is integrated from one PC peak to the next.
     - tests/bench.test (bench-rotation): buf_1 with its sequence rotated by 0, 1 and 2 gives NED
       within 0.01.
     - run in CI
   * - 4
     - Cutting a device of E4 raised and2's NED only to 0.22 at ss 125 C, under the limit.
     - high
     - The planted fault cuts the VGND-side device of E3, shown failing on the extracted netlist at
       both CI corners before its entry lands.
     - The [[fault]] and2_discharge_cut, which must fail spec and2_1_ned. On the extracted netlist
       it gave NED 0.91 at tt and 0.83 at ss_hot, with LVS still matching.
     - caught in CI
   * - 5
     - buf_1 used 1.6 to 1.95 fJ at ss -40 C against a 1.5 fJ cap, and2 2.5 to 2.7 fJ against 3.0.
     - medium
     - Energy caps set to about 1.5 times the worst schematic figure with wiring, in the locked
       limits.
     - The specification's energy rows at the five corners of make corners.
     - pending (project:corners:config)
   * - 6
     - The phase formula with k pi / 2 put phase 1's minimum at 18.44 ns.
     - medium
     - PC of phase k is 0.9 - 0.9 cos(2 pi f t - (k - 1) pi / 2).
     - tests/bench.test (bench-phases): each PC is 0 V at its minimum, a quarter period after the
       one before, starting with PC1 at t = 0, and 1.8 V half a period later.
     - run in CI
   * - 7
     - After a valid 1, three spacer cycles still gave Y = 1.8 V at each PC peak, while a model
       giving 0/0 disagreed; at power-up the state is decided by mismatch.
     - medium
     - The Verilog model gives X for an evaluation that starts with spacer inputs and at power-up,
       and the counter has a synchronous clear.
     - The spacer case of the study "Series order of and2": buf_1 and and2_1 repeat the last valid
       value through three spacer cycles. The counter's gate-level simulation from X with clear
       comes with the routed block.
     - spacer case run; simulation pending (project:block:gatesim)
   * - 8
     - With PC high the gate re-evaluates a swapped legal input in 48 to 81 ps, so signoff's legal
       swaps can't exercise setup or hold.
     - medium
     - Setup and hold are measured by the project's own sweep on the spacer protocol. Nothing is
       declared in [models] differs (finding 17): signoff notes the EQUAL cells' setup and hold as
       not simulated and fails no item.
     - The spacer sweep of char/ and its tests in tests/char.test. signoff's arcs check on buf_1
       and and2_1 (commit e69ed0c) noted setup and hold as "not simulated, since no allowed
       input sequence shows them" and failed no item.
     - own sweep in the Liberty files; signoff does not judge it
   * - 9
     - VPWR feeds only the n-well, so signoff reads about 0 from the supplies while the cell takes
       0.8 to 1.4 fJ per cycle from PC.
     - medium
     - Nothing is declared in [models] differs (finding 17); the own bench and the RC hand
       calculation stand in for the EQUAL cells' energy, and signoff's arcs check compares the
       static cells' energy and leakage.
     - tests/char.test (char-energy-hand) and the four-phase bench. In the same arcs run, leakage
       was compared with all sources, PC included, and agreed (45.76 pW for buf_1 at tt); the
       energy of PC was noted as not simulated, and no item failed. The bench prints the energy
       with its sign and each energy row has a minimum of 0, so the planted fault energy_sign
       fails and2_1_energy (-2.04 fJ at tt); energy_sign_hand catches the same patch in the
       hand-calculation test.
     - both faults caught in CI
   * - 10
     - A follower with 3 fF gave PC-to-Y delays of 62 to 80 ps for maximum steps of 27 to 1 ns.
     - medium
     - The load index starts near 200 ps of delay unless a buf_1 arcs run shows that smaller
       loads agree.
     - signoff's arcs check on buf_1 (commit e69ed0c): PC to Y falling at 21.8 ns and 1 fF gave
       156.7 ps in the table and 156.5 ps in its own ngspice run; the characterisation steps at
       most 0.05 ns.
     - the load index starts at 1 fF
   * - 11
     - Q0's new value had no phase-2 gate and Q1 no phase-1 gate, so the counter's loop did not
       close in four stages.
     - low
     - Every signal passes exactly one gate in each phase.
     - A gate-level simulation of the counter.
     - pending (project:block:gatesim)

The second round of the review covered the routed block, the static and X2 cells and the
specification's low_v row and energy floor. Its first two findings are the cases filed from a
second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 26 22 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 12
     - The Liberty arcs make every EQUAL net a clock to the flow, so clock-tree synthesis or repair
       can put asqual__sbuf_1 on one rail. The pair is then unbalanced, VPWR feeds it data-dependent
       energy, and LVS still passes because it compares with the routed netlist.
     - high
     - The block's own OpenROAD script runs no clock-tree synthesis, repair or buffering, and marks
       every net dont_touch. A netlist check requires the routed netlist to hold exactly the
       written instances and connections, tap and fill cells apart.
     - block/netcheck.tcl in `make block`, with cases in tests/netcheck.test: an extra sbuf on a
       rail, a PC pin on VPWR, a missing instance and a garbled netlist each fail, and the routed
       counter passes. block/flow.tcl runs no clock-tree synthesis, repair or buffering.
     - run in CI
   * - 13
     - A filler with Y and Y_N crossed inverts Q1 on every trip round the loop, and every cell
       check, DRC, LVS and the PC-pin check still pass. So would a missing stage or a clear that
       reaches one bit only.
     - high
     - The counter is simulated at gate level (Icarus Verilog with the cells' models) and at
       transistor level (ngspice, extracted cells, four sinusoidal power-clocks) through clear,
       all four counts, wrap-around, a hold with EN low and a second clear.
     - The two simulations (doc "The counter"), with three planted cases: the crossed filler and
       the clear that misses Q1 fail both; the dropped stage passes both, since s0 still reads a
       valid n0 as PC4 rises, and is caught by the stage table's check and the timing check.
     - run in CI on the written and the routed netlist; the dropped stage listed as a miss of both
       simulations
   * - 14
     - In a chain with PC to Y 0.20 ns, A to Y 0.07 ns and a hold of 0.5 ns, OpenSTA reports -0.23 ns
       of hold slack through the data-to-output arc of a gate that in fact holds, and sees the
       state loop as a combinational loop.
     - medium
     - The block's SDC disables the data-to-output arcs of EQUAL instances fed by EQUAL gates,
       with the reason beside it, and keeps them on the phase-4 input buffers.
     - `make block-timing` (block/timing.tcl in OpenSTA): no negative slack at tt and ss_hot, and a
       failure on any path between phases that are not neighbours; with the arcs left in, the loops
       are not cut and a path from PC2 to PC4 appears (tests/timing.test).
     - run in CI
   * - 15
     - CI builds Liberty at tt and ss_hot only, so committed files of the other three corners have
       no rebuilt twin and could go stale when a cell changes.
     - high
     - CI's [[rebuilt]] names the two CI corners. Each Liberty file records a digest of its
       inputs, and a short check in CI fails when a committed corner file's digest differs from
       the current build's.
     - `make digests` in the test command (char/digest.tcl): each corner file's second line records
       a sha256 over the extracted netlists, LEF files, table and characteriser, and a file whose
       digest differs or that has none fails. tests/liberty.test: a stale digest, a missing line,
       a garbled one and a missing file each fail, and one changed byte of an input changes the
       digest. `make corners` builds the three files and signoff/corners.toml compares them.
     - run in CI
   * - 16
     - CI time grows with every cell, corner and run of the block, and no step of the test command
       was timed against the budget of 80 processor-minutes (40 minutes on two cores). Timed step
       by step on a clean clone of commit db79d55, the test command took 54.6 processor-minutes,
       and its largest step was the spacer sweep at 17.4: 84 transients in each session, and the
       X2 cells bring more sessions of the same kind.
     - medium
     - Each step of the test command is timed as its own make target, in processor and wall time,
       and set against the budget. The spacer session searches all its slots at once: the safe
       end, the far end, then a bisection to 1 ns, 8 transients in place of 84. Every hold sweep
       passes again once its rail leaves before PC's minimum, where the latch keeps what it took in
       the first period's fall, so the hold search ends at PC's minimum and counts that offset as
       a failure.
     - The CI time in the specification, before and after the bisection, with Liberty files equal
       to the committed ones; measured again in each issue that adds cells or steps.
       tests/char.test: the search against every offset on every boundary of both sweeps
       (``char-search-*``), and a session on a stand-in cell whose ngspice search reads the
       offsets that the Tcl model reads (``char-spacer-sampler``).
     - measured outside CI at db79d55 and with the bisection; CI does not time its steps
   * - 17
     - [models] differs has no per-cell form, so declaring the EQUAL cells' energy there would also
       stop signoff comparing the static cells' energy and leakage.
     - medium
     - Nothing is declared in differs; the static cells are characterised with the same raised
       cosine that [models] waveform gives every cell, and signoff's arcs check compares their
       energy and leakage.
     - signoff's arcs check on the static cells: energy within 0.3 % and both leakage states
       agreed for sinv_1 and sbuf_1 at tt and ss_hot, with nothing declared in differs.
     - run in CI
   * - 18
     - The placement search lists n! times 2^n orders of each network and merges copies only
       afterwards: and2_1 0.34 s, xor2_1 9.6 s, and2_2 33 s; oa3_2 gave no result after 124 s and
       16.8 GB, and xor2_2 and and2_4 none after 300 s, so the next release's wider cells can't be
       drawn and every rebuild repeats the search.
     - high
     - X2 and X4 cells tile their X1 placement, each stack copy one unit; every cell's placement is
       recorded beside the table and a rebuild draws it directly; the search runs on X1 networks
       only and stops past a fixed count; xor3's tree is placed by a rule.
     - the issue "Layouts rebuilt without a search": tests of a stale record, a device the cell
       lacks and a search past the count, and `make drawn` timed.
     - partly built: the records, the bound and the tiling, with their tests
       (tests/records.test) and `make drawn` timed in the specification ("Cells"); a tiled X4
       does not route yet and xor3 has no rule; listed in signoff/pending
   * - 19
     - s2e on PC1 driving a buffer and an and2 on PC2: D changing 13 to 15 ns after PC1's peak
       reached the buffer and not the and2, and up to 18 ns after it a high rail reached only
       1.47 to 1.62 V (ff 125 C to ss -40 C).
     - high
     - D is stable from PC's minimum until PC has fallen through half its swing, with the margin
       found by a sweep of D's change time against two different next-phase gates at every
       corner; Liberty gives D's hold against PC's fall.
     - The window session of asqual__s2e_1's characterisation (char/interface.tcl) against a
       buffer and an and2 on the next phase: the rule holds at all five corners, with 0.5 ns to
       spare at ff_hot and 5 ns at ss_hot (`make s2e-window`; specification, "Interface cells").
       tests/interface.test: a change just inside and just outside the window, the gates
       disagreeing in either order, a missing and a garbled reading. Liberty's setup against PC's
       rise and hold against its fall; tests/timing.test: EN set 3 ns before PC4 falls through
       half its swing fails its hold in the counter.
     - run in CI at tt and ss_hot; the other three corners by `make corners`
   * - 20
     - The counter's configuration of kind analog at tt and ss_hot alone is refused by
       `signoff validate` ("the [[corner]] entries need a typical corner and two different
       extremes of process", exit 2), which no pending row can stand in for.
     - medium
     - signoff/counter.limits.toml has tt, ss_hot and ff_cold, and the counter's bench runs at all
       three.
     - `signoff run signoff/counter.toml` in the test command (`make counter-signoff`): the
       routed layout's DRC, LVS and extraction, and the bench at the three corners (doc "The
       counter", section "After extraction").
     - run in CI
   * - 21
     - A plain set-reset latch fed by an EQUAL rail took 58 to 99 fJ a flip over five corners at
       the best sizes tried (81 to 188 fJ over keepers of 0.5 to 2 um length), and with the
       counter's 1.5 flips a period its NED of total energy would be 0.43 to 0.46 from the count
       pattern alone.
     - medium
     - Rows cap a flip at 60 fJ and a period without a change at 2 fJ of either sign, the counter
       at 150 fJ a period and its VPWR at 120 fJ, and its NED is taken over the power-clocks only
       (pc_ned).
     - the e2s_1 rows of the locked limits on the e2s bench in both configurations, and the study
       "Interface cells" (a latch whose rail also pulls the other side up through an nfet, with
       its keepers fed through one long pfet); the counter's rows in signoff/counter.toml, run in
       CI, with its outputs through the e2s cell (doc "The counter", section "After extraction").
     - run in CI (tt and ss_hot) and by `make corners` (all five)
   * - 22
     - The budget was set on eight cores; the same code measured 47 (quiet) to 108
       processor-minutes, and about 30 more for the next release gives up to 72 minutes on two
       cores.
     - medium
     - 80 processor-minutes in a quiet run; the layout search, the mismatch score and `make
       corners` stay out of CI; a full .ci/run is timed in every issue that adds a cell.
     - the CI time table of the specification
     - measured in each issue that adds a cell; the layout search leaves CI with the issue
       "Layouts rebuilt without a search"
   * - 23
     - D's ramp began at the offset that Liberty takes as its 50 % point, and only a falling D's
       hold was given.
     - high
     - The threshold at the offset, four ramps, both edges constrained.
     - tests/interface.test, tests/timing.test
     - run in CI

Also worked through and found sound: the 73.75 ns period, the 18.44 ns phase step and the 21.8 ns
power-clock transition; the device counts 8, 12, 12, 20, 16 and 20 (now checked by
tests/network.test); the de Bruijn counts 4, 16 and 64; Y = PC & F for legal inputs with PC high;
the RC hand formula; two nfet rows and a pfet row within 3.33 um (now drawn, see the specification's row template); and
a tap every 62 sites or fewer within 15 um (the template takes 58).

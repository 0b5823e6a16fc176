PDK ?= sky130A
VIEWS := build/views
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# The datasheet writer is no part of any view but the pages, which name it themselves.
GENERATOR := cells.tcl $(filter-out asqual/datasheet.tcl,$(wildcard asqual/*.tcl))
CHARACTERISER := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) sources equal)
STATIC_CHARACTERISER := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) sources static)
LIBERTY_SOURCES := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) sources liberty)
CELLS := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names)
EQUAL := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names equal)
# The e2s cell is characterised as the static cells are, on VPWR.
STATIC := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names static e2s)
INTERFACE := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names s2e)
INTERFACE_CHARACTERISER := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) sources interface)
WINDOW_CELLS := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) window)
CORNERS := tt ss_hot
EXTRA_CORNERS := ss_cold ff_cold ff_hot
LIBRARY_tt := tt_027C_1v80
LIBRARY_ss_hot := ss_125C_1v80
LIBRARY_ss_cold := ss_n40C_1v80
LIBRARY_ff_cold := ff_n40C_1v80
LIBRARY_ff_hot := ff_125C_1v80
LIBRARIES := $(foreach corner,$(CORNERS),$(LIBRARY_$(corner)))
CORNER_MODELS := $(foreach corner,$(EXTRA_CORNERS),lib/asqual__$(LIBRARY_$(corner)).lib)
KINDS := clock data power spacer
SITE := asqual_unit
JOBS ?= $(shell nproc)

# The generator's lists are empty only where it failed, and that must stop the build.
$(foreach list,CELLS EQUAL STATIC CHARACTERISER STATIC_CHARACTERISER INTERFACE_CHARACTERISER WINDOW_CELLS LIBERTY_SOURCES,$(if $($(list)),,$(error asqual/generate.tcl gave no $(list); run it by hand to see why)))
MAKEFLAGS += --jobs=$(JOBS)

DRAWN := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym mag/$(cell).mag lef/$(cell).lef) lef/$(SITE).lef
MODELS := $(foreach library,$(LIBRARIES),lib/asqual__$(library).lib) $(foreach cell,$(CELLS),verilog/$(cell).v)
NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
RESULTS := $(foreach cell,$(EQUAL) $(INTERFACE) $(STATIC),$(foreach corner,$(CORNERS),build/char/$(cell)/$(corner)/results.tcl))
BLOCK := block/counter.v block/counter.sdc block/counter.spice
SPICE := spice/asqual.spice

.PHONY: all views drawn layouts placements models install netlists extracted characterised test unit digests corners stress signoff counter-signoff clean \
	block block-views block-install block-picture block-sim block-gatesim block-spice block-timing block-bridge
.SECONDARY:

# Views are built under build/ and then copied to the committed folders, so that signoff's
# rebuilt check compares a fresh build with what is committed.
all:
	$(MAKE) layouts
	$(MAKE) models block-views $(VIEWS)/$(SPICE)
	$(MAKE) install FILES="$(MODELS) $(BLOCK) $(SPICE)"

views: drawn models netlists block-views pages $(VIEWS)/$(SPICE)

# The drawn views alone, built and copied: what a planted fault in the generator rebuilds.
layouts:
	$(MAKE) drawn
	$(MAKE) install FILES="$(DRAWN)"
	$(MAKE) netlists

drawn: $(addprefix $(VIEWS)/,$(DRAWN))

models: $(addprefix $(VIEWS)/,$(MODELS))

install:
	@for file in $(FILES); do mkdir -p $$(dirname $$file); cmp -s $(VIEWS)/$$file $$file || cp $(VIEWS)/$$file $$file; done

netlists: $(NETLISTS)

extracted: $(foreach cell,$(EQUAL) $(INTERFACE) $(STATIC),build/extracted/$(cell).spice)

characterised: $(RESULTS)

$(VIEWS)/xschem/%.sch $(VIEWS)/xschem/%.sym: $(GENERATOR)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) schematic $*

$(VIEWS)/mag/%.mag $(VIEWS)/lef/%.lef: $(GENERATOR) placements.tcl
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) layout $*

# The placement search, run by a designer when a cell's devices, pins or variant change: each
# cell named is searched, drawn under build/views and its choice recorded in placements.tcl, from
# which `make drawn` draws every cell without a search. Then `make layouts` installs the views.
PLACED ?= $(CELLS)
placements:
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) place $(PLACED)

$(VIEWS)/lef/$(SITE).lef: asqual/template.tcl asqual/generate.tcl
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) site

block-views: $(addprefix $(VIEWS)/,$(BLOCK))

# The block's views written from the stage table and copied into block/, as `make` does: what a
# planted fault in the stage table rebuilds before `make block`.
block-install: block-views
	$(MAKE) install FILES="$(BLOCK)"

$(VIEWS)/block/counter.v $(VIEWS)/block/counter.sdc $(VIEWS)/block/counter.spice: block/stages.tcl block/views.tcl $(GENERATOR)
	tclsh block/views.tcl block/stages.tcl $(VIEWS)/block/counter.v $(VIEWS)/block/counter.sdc $(VIEWS)/block/counter.spice

# The library's subcircuits, from the cells' xschem netlists
$(VIEWS)/$(SPICE): $(NETLISTS) $(GENERATOR)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) spice build/netlist

# xschem writes a subcircuit with the symbol's pin order. Where HOME has no .xschem, some runs
# exit without a netlist, so the folder is made first.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}" -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The netlist that signoff simulates is the one its own extraction writes.
build/extracted/%.spice: mag/%.mag lef/%.lef build/netlist/%.spice
	signoff extract signoff/asqual.toml $*

define characterise
build/char/$(1)/$(2)/$(3)/values.tcl: build/extracted/$(1).spice $(CHARACTERISER)
	tclsh char/run.tcl $(1) $(2) $(3)
endef
$(foreach cell,$(EQUAL),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(foreach kind,$(KINDS),$(eval $(call characterise,$(cell),$(corner),$(kind))))))

build/char/%/results.tcl: $(CHARACTERISER)
	tclsh char/run.tcl $(subst /, ,$*) reduce
$(foreach cell,$(EQUAL),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(eval build/char/$(cell)/$(corner)/results.tcl: $(foreach kind,$(KINDS),build/char/$(cell)/$(corner)/$(kind)/values.tcl))))

# An s2e cell's input window is swept against a buffer and an and2 on the next phase.
define characterise_interface
build/char/$(1)/$(2)/$(3)/values.tcl: build/extracted/$(1).spice $(INTERFACE_CHARACTERISER) \
		$(if $(filter window,$(3)),$(foreach cell,$(WINDOW_CELLS),build/extracted/$(cell).spice))
	tclsh char/run.tcl $(1) $(2) $(3)
endef
$(foreach cell,$(INTERFACE),$(eval INTERFACE_KINDS_$(cell) := $(shell tclsh char/run.tcl $(cell) kinds)))
$(foreach cell,$(INTERFACE),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(foreach kind,$(INTERFACE_KINDS_$(cell)),$(eval $(call characterise_interface,$(cell),$(corner),$(kind))))))
$(foreach cell,$(INTERFACE),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(eval build/char/$(cell)/$(corner)/results.tcl: $(foreach kind,$(INTERFACE_KINDS_$(cell)),build/char/$(cell)/$(corner)/$(kind)/values.tcl) $(INTERFACE_CHARACTERISER))))

# A static cell's sessions depend on its function: the tie cell has no switching deck.
define characterise_static
build/char/$(1)/$(2)/$(3)/values.tcl: build/extracted/$(1).spice $(STATIC_CHARACTERISER)
	tclsh char/run.tcl $(1) $(2) $(3)
endef
$(foreach cell,$(STATIC),$(eval STATIC_KINDS_$(cell) := $(shell tclsh char/run.tcl $(cell) kinds)))
$(foreach cell,$(STATIC),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(foreach kind,$(STATIC_KINDS_$(cell)),$(eval $(call characterise_static,$(cell),$(corner),$(kind))))))
$(foreach cell,$(STATIC),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(eval build/char/$(cell)/$(corner)/results.tcl: $(foreach kind,$(STATIC_KINDS_$(cell)),build/char/$(cell)/$(corner)/$(kind)/values.tcl) asqual/static.tcl)))

# A Liberty file records a digest of the extracted netlists, LEF files and sources it came from.
define liberty
$(VIEWS)/lib/asqual__$(LIBRARY_$(1)).lib: $(foreach cell,$(EQUAL) $(INTERFACE) $(STATIC),build/char/$(cell)/$(1)/results.tcl build/extracted/$(cell).spice) \
		$(GENERATOR) $(LIBERTY_SOURCES) $(foreach cell,$(CELLS),lef/$(cell).lef)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) liberty $(1)
endef
$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(eval $(call liberty,$(corner))))

$(VIEWS)/verilog/%.v: $(VIEWS)/lib/asqual__tt_027C_1v80.lib $(GENERATOR)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) verilog $*

# Studies outside sign-off. The bench runs on any netlists that define CELL and asqual__buf_1.
CELL ?= asqual__and2_1
CORNER ?= tt
BENCH_NETLISTS ?= build/extracted/$(CELL).spice build/extracted/asqual__buf_1.spice
STUDY := build/study

.PHONY: bench margin-loads spacer-cycles kit-nand2 kit-counter interface-study series-order balance compare s2e-window

LOADS ?=
bench: $(BENCH_NETLISTS)
	tclsh bench/run.tcl study $(CELL) $(CORNER) $(STUDY)/bench/$(CELL)/$(CORNER)$(if $(LOADS),/loads$(LOADS)) \
		$(BENCH_NETLISTS) $(if $(LOADS),loads=$(LOADS))

# The load study (study "Margin"): every EQUAL cell's bench with one, two and four load chains at
# tt and ss_hot, and its table.
MARGIN_LOADS := 1 2 4
define margin_run
$(STUDY)/bench/$(1)/$(2)/loads$(3)/values.tcl: build/extracted/$(1).spice build/extracted/asqual__buf_1.spice bench/run.tcl bench/bench.tcl
	tclsh bench/run.tcl study $(1) $(2) $(STUDY)/bench/$(1)/$(2)/loads$(3) build/extracted/$(1).spice build/extracted/asqual__buf_1.spice loads=$(3) > /dev/null
endef
$(foreach cell,$(EQUAL),$(foreach corner,tt ss_hot,$(foreach loads,$(MARGIN_LOADS),$(eval $(call margin_run,$(cell),$(corner),$(loads))))))
margin-loads: $(foreach cell,$(EQUAL),$(foreach corner,tt ss_hot,$(foreach loads,$(MARGIN_LOADS),$(STUDY)/bench/$(cell)/$(corner)/loads$(loads)/values.tcl)))
	@mkdir -p $(STUDY)/margin
	tclsh bench/margin.tcl loads $(STUDY)/bench $(EQUAL) > $(STUDY)/margin/loads.md
	cat $(STUDY)/margin/loads.md

spacer-cycles: $(BENCH_NETLISTS)
	tclsh bench/spacer.tcl $(CELL) $(CORNER) $(STUDY)/spacer/$(CELL)/$(CORNER) $(BENCH_NETLISTS)

build/extracted/sky130_fd_sc_hd__nand2_1.spice:
	signoff extract signoff/asqual.toml sky130_fd_sc_hd__nand2_1

kit-nand2: build/extracted/sky130_fd_sc_hd__nand2_1.spice build/extracted/asqual__buf_1.spice
	tclsh bench/kit.tcl $(CORNER) $(STUDY)/kit/$(CORNER) $^

# Candidate latches of the EQUAL-to-static cell on its bench at every corner (study "Interface
# cells"), driven by the extracted buffer.
INTERFACE_CANDIDATES := $(shell tclsh bench/interface.tcl candidates)
INTERFACE_RUNS := $(foreach candidate,$(INTERFACE_CANDIDATES),$(foreach corner,tt ss_hot ss_cold ff_cold ff_hot,$(STUDY)/interface/$(candidate)/$(corner)/figures.txt))
interface-study: $(INTERFACE_RUNS)
	tclsh bench/interface.tcl table $(STUDY)/interface > $(STUDY)/interface/table.md
	cat $(STUDY)/interface/table.md

$(STUDY)/interface/%/figures.txt: bench/interface.tcl bench/bench.tcl build/extracted/asqual__buf_1.spice
	tclsh bench/interface.tcl $(subst /, ,$*) $(STUDY)/interface/$* build/extracted/asqual__buf_1.spice

# The counter's next state on the kit's cells, beside the EQUAL counter (reported, not gated).
kit-counter: block/kit_counter.v block/kit_counter.tcl
	tclsh block/kit_counter.tcl $(CORNER) build/kit-counter/$(CORNER)

series-order: netlists build/extracted/asqual__buf_1.spice
	tclsh bench/order.tcl

# The cells side by side from the specification benches of the last `signoff run`, with the
# committed Liberty files (study "WCS-QuAL against EQUAL").
COMPARE ?= asqual__and2_1 asqual__wcsand2_1
compare:
	tclsh bench/compare.tcl build/signoff/asqual $(COMPARE)

# The s2e cell's input window at every corner, from its characterisation against a buffer and an
# and2 on the next phase (doc/spec.md, "Interface cells").
s2e-window: $(foreach cell,$(INTERFACE),$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),build/char/$(cell)/$(corner)/window/values.tcl))
	@for cell in $(INTERFACE); do tclsh bench/window.tcl $$cell $(CORNERS) $(EXTRA_CORNERS) || exit 1; done

TRIMS ?= -2 0 2 4 6
VARIANT ?=
balance: netlists build/extracted/asqual__buf_1.spice
	tclsh bench/balance.tcl $(CELL) $(if $(VARIANT),variant=$(VARIANT)) $(TRIMS)

test: unit digests stress block block-sim block-timing block-bridge signoff counter-signoff datasheet-check

# The corner Liberty files that CI does not build must record the inputs as they are now
# (design review, finding 15).
digests: $(foreach cell,$(EQUAL) $(INTERFACE) $(STATIC),build/extracted/$(cell).spice)
	tclsh char/digest.tcl $(CORNER_MODELS)

# Every cell at all five corners, with the mismatch score (signoff/corners.toml); not run in CI.
corners: netlists block
	$(MAKE) $(addprefix $(VIEWS)/,$(CORNER_MODELS))
	$(MAKE) install FILES="$(CORNER_MODELS)"
	signoff run signoff/corners.toml

# The model tests read the extracted buffer, inverter, s2e cell and the gates of its window, and the
# committed Liberty files.
unit: build/extracted/asqual__buf_1.spice build/extracted/asqual__sinv_1.spice build/extracted/asqual__e2s_1.spice \
		$(foreach cell,$(INTERFACE) $(WINDOW_CELLS),build/extracted/$(cell).spice) netlists
	tclsh tests/all.tcl

# Pin access: stress blocks through OpenROAD's detailed router, each one copy of every ordered
# pair of its cells, so that together they abut every pair of logic cells; any violation fails
# (study "Pin access"). One block of them all is too crowded to route, and the s2e cell rides
# with the X2 cells, since the X1 block with it took the router 9 minutes.
DRIVE1 := $(filter %_1,$(EQUAL))
DRIVE2 := $(filter-out %_1,$(EQUAL))
CONVERTER := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names e2s)
# The e2s cell is 21 sites wide; with the X1 cells and the static ones the block was too crowded
# for global routing, so it meets the X1 cells in a block of its own.
STRESS_SETS := drive1 drive2 mixed_a mixed_b converter
STRESS_CELLS_drive1 := $(DRIVE1) $(filter-out $(CONVERTER),$(STATIC))
STRESS_CELLS_drive2 := $(DRIVE2) $(INTERFACE) $(STATIC)
STRESS_CELLS_converter := $(CONVERTER) $(DRIVE1)
STRESS_CELLS_mixed_a := $(DRIVE2) $(INTERFACE) $(wordlist 1,2,$(DRIVE1))
STRESS_CELLS_mixed_b := $(DRIVE2) $(INTERFACE) $(wordlist 3,$(words $(DRIVE1)),$(DRIVE1))

stress: $(foreach set,$(STRESS_SETS),stress-$(set))

define stress_block
stress-$(1): $(foreach cell,$(CELLS),lef/$(cell).lef) lef/$(SITE).lef
	tclsh block/stress_run.tcl build/stress/$(1) -copies 1 -cells "$(STRESS_CELLS_$(1))"
	@grep -qx '0 violations' build/stress/$(1)/violations.txt || { cat build/stress/$(1)/violations.txt; exit 1; }
.PHONY: stress-$(1)
endef
$(foreach set,$(STRESS_SETS),$(eval $(call stress_block,$(set))))

# A block from its stage table, the counter's unless STAGES names another (doc "The counter",
# section "Your own block"): placed and routed by OpenROAD and written to GDS (make block),
# simulated at gate level in Icarus Verilog with the cells' models and at transistor level in
# ngspice on the extracted cells, each on the written and on the routed netlist, and timed in
# OpenSTA. The counter's views are committed in block/; another block's are written under
# build/block/NAME/views. Every output of a block goes under build/block/NAME.
STAGES ?= block/stages.tcl
BLOCK_CORNERS ?= $(CORNERS)
UTILIZATION ?= 40
BLOCK_NAME := $(shell tclsh block/views.tcl name $(STAGES))
$(if $(BLOCK_NAME),,$(error block/views.tcl read no block name from $(STAGES)))
BLOCK_FOLDER := build/block/$(BLOCK_NAME)
ifeq ($(STAGES),block/stages.tcl)
BLOCK_VIEWS := block
else
BLOCK_VIEWS := $(BLOCK_FOLDER)/views
$(BLOCK_VIEWS)/$(BLOCK_NAME).v $(BLOCK_VIEWS)/$(BLOCK_NAME).sdc $(BLOCK_VIEWS)/$(BLOCK_NAME).spice: $(STAGES) block/views.tcl $(GENERATOR)
	tclsh block/views.tcl $(STAGES) $(BLOCK_VIEWS)/$(BLOCK_NAME).v $(BLOCK_VIEWS)/$(BLOCK_NAME).sdc $(BLOCK_VIEWS)/$(BLOCK_NAME).spice
endif
WRITTEN := $(BLOCK_VIEWS)/$(BLOCK_NAME).v
ROUTED := $(BLOCK_FOLDER)/route/$(BLOCK_NAME)_routed.v
BLOCK_CELLS := $(EQUAL) $(INTERFACE) $(STATIC) $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names tap fill)

block: $(foreach cell,$(CELLS),lef/$(cell).lef mag/$(cell).mag) lef/$(SITE).lef $(MODELS) $(WRITTEN)
	tclsh block/route.tcl $(WRITTEN) $(BLOCK_FOLDER)/route $(UTILIZATION)

# The picture in the counter's document, from the routed GDS
block-picture: block
	$(PYTHON_EXE) block/picture.py build/block/counter/route/counter.gds $(LAYER_PROPERTIES) doc/block.png

block-sim: block-gatesim block-spice

block-gatesim: $(MODELS) block
	tclsh block/gatesim.tcl $(STAGES) $(WRITTEN) $(BLOCK_FOLDER)/gatesim/written
	tclsh block/gatesim.tcl $(STAGES) $(ROUTED) $(BLOCK_FOLDER)/gatesim/routed

block-spice: $(foreach netlist,written routed,$(foreach corner,$(BLOCK_CORNERS),block-spice-$(netlist)-$(corner)))

define block_spice
block-spice-$(1)-$(2): $(foreach cell,$(BLOCK_CELLS),build/extracted/$(cell).spice) $(if $(filter routed,$(1)),block,$(WRITTEN))
	tclsh block/spice.tcl $(STAGES) $(if $(filter routed,$(1)),$(ROUTED),$(WRITTEN)) $(2) $(BLOCK_FOLDER)/spice/$(1)/$(2)
.PHONY: block-spice-$(1)-$(2)
endef
$(foreach netlist,written routed,$(foreach corner,$(CORNERS) $(EXTRA_CORNERS),$(eval $(call block_spice,$(netlist),$(corner)))))

block-timing: $(MODELS) $(WRITTEN)
	@mkdir -p $(BLOCK_FOLDER)/timing
	TIMING_CORNER=tt TIMING_LIBERTY=lib/asqual__tt_027C_1v80.lib TIMING_NETLIST=$(WRITTEN) TIMING_DESIGN=$(BLOCK_NAME) \
		TIMING_SDC=$(BLOCK_VIEWS)/$(BLOCK_NAME).sdc TIMING_REPORT=$(BLOCK_FOLDER)/timing/tt.md sta -no_init -exit block/timing.tcl
	TIMING_CORNER=ss_hot TIMING_LIBERTY=lib/asqual__ss_125C_1v80.lib TIMING_NETLIST=$(WRITTEN) TIMING_DESIGN=$(BLOCK_NAME) \
		TIMING_SDC=$(BLOCK_VIEWS)/$(BLOCK_NAME).sdc TIMING_REPORT=$(BLOCK_FOLDER)/timing/ss_hot.md sta -no_init -exit block/timing.tcl
	@cat $(BLOCK_FOLDER)/timing/tt.md $(BLOCK_FOLDER)/timing/ss_hot.md

# The second block, a table of the tests' own, taken through the whole flow at tt so that the
# flow can't quietly go back to serving the counter alone.
block-bridge:
	$(MAKE) block block-sim block-timing STAGES=tests/cases/bridge_stages.tcl BLOCK_CORNERS=tt

signoff: views block
	signoff run signoff/asqual.toml

# The routed counter as one layout after the library's run (signoff/counter.toml), then the
# capacitance of its worst rail pair measured again in ngspice.
counter-signoff: signoff block
	signoff run signoff/counter.toml
	tclsh block/spice.tcl capacitance build/signoff/counter/netlists/counter.spice build/block/capacitance

# Datasheets (doc/cells): the figures table from the run folders of both configurations and the
# Liberty files, then a page for each cell from the table alone, so that a rebuild of the pages
# needs no run. After CI's sign-off, this run's tt and ss_hot figures must agree with the table.
LAYER_PROPERTIES := $(FLOW_HOME)/platforms/sky130hs/sky130hs.lyp
SIGNOFF_RUN ?= build/signoff/asqual
CORNERS_RUN ?= build/signoff/corners
LIBERTY_RUN ?= lib
.PHONY: figures datasheets pages datasheet-check

figures:
	tclsh asqual/datasheet.tcl figures doc/cells/figures.csv $(SIGNOFF_RUN) $(CORNERS_RUN) $(LIBERTY_RUN)

pages: $(VIEWS)/doc/cells/README.md

$(VIEWS)/doc/cells/README.md: doc/cells/figures.csv asqual/datasheet.tcl char/corners.tcl $(GENERATOR) $(foreach cell,$(CELLS),mag/$(cell).mag)
	tclsh asqual/datasheet.tcl pages doc/cells/figures.csv $(VIEWS)/doc/cells

datasheets: pages $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
	$(MAKE) install FILES="$(foreach cell,$(CELLS),doc/cells/$(cell).md) doc/cells/README.md"
	@for cell in $(CELLS); do $(PYTHON_EXE) block/picture.py build/extracted/$$cell.gds $(LAYER_PROPERTIES) doc/cells/$$cell.png 240 || exit 1; done

datasheet-check: signoff
	tclsh asqual/datasheet.tcl check doc/cells/figures.csv build/signoff/asqual $(VIEWS)/lib

clean:
	rm -rf build

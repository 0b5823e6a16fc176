PDK ?= sky130A
VIEWS := build/views
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
GENERATOR := cells.tcl $(wildcard asqual/*.tcl)
CELLS := $(shell tclsh asqual/generate.tcl $(PDK) $(VIEWS) names)
SITE := asqual_unit

COMMITTED := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym mag/$(cell).mag lef/$(cell).lef) lef/$(SITE).lef
BUILT := $(addprefix $(VIEWS)/,$(COMMITTED))
NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)

.PHONY: all views install netlists test unit signoff clean
.SECONDARY:

# Views are built under build/ and then copied to the committed folders, so that signoff's
# rebuilt check compares a fresh build with what is committed.
all:
	$(MAKE) views
	$(MAKE) install
	$(MAKE) netlists

views: $(BUILT)

install: views
	@for file in $(COMMITTED); do cmp -s $(VIEWS)/$$file $$file || cp $(VIEWS)/$$file $$file; done

netlists: $(NETLISTS)

$(VIEWS)/xschem/%.sch $(VIEWS)/xschem/%.sym: $(GENERATOR)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) schematic $*

$(VIEWS)/mag/%.mag $(VIEWS)/lef/%.lef: $(GENERATOR)
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) layout $*

$(VIEWS)/lef/$(SITE).lef: asqual/template.tcl asqual/generate.tcl
	tclsh asqual/generate.tcl $(PDK) $(VIEWS) site

# xschem writes a subcircuit with the symbol's pin order. Where HOME has no .xschem, some runs
# exit without a netlist, so the folder is made first.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}" -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: views netlists
	signoff run signoff/asqual.toml

clean:
	rm -rf build

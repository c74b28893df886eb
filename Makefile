# Mocspan build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/slice.spice
SLICE_CELLS := trim_bank comparator hold mux gate_match aux_array

.PHONY: all netlist test clean
all: convert

netlist: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

# The drawn slice is one leaf: its schematic holds its six cells' subcircuits.
build/netlist/slice.spice: spice/slice.spice $(SLICE_CELLS:%=build/netlist/%.spice)
	cat $^ > $@

include $(wildcard mk/*.mk)

clean:
	rm -rf build

.PHONY: convert pytest signoff
# Run the typical conversion. signoff sim exits non-zero while any of the bench's
# rows stands unmeasured, so accept its status only where each row that is not met
# is one of the open items; a failed run leaves every row unmeasured and still fails.
convert: netlist logic model layout
	@mkdir -p build
	signoff sim signoff/mocspan.toml convert --corner tt > build/convert.log 2>&1; cat build/convert.log
	@grep -q '^row ' build/convert.log || { echo "convert: the bench printed no rows" >&2; exit 1; }
	@grep '^row ' build/convert.log | grep -v '^row [a-z_]*, met ' | sed 's/^row \([a-z_]*\),.*/\1/' > build/convert.unmet
	@for row in $$(cat build/convert.unmet); do \
	  grep -q "^mocspan:spec:$$row " signoff/pending || { echo "convert: row $$row is not met and not an open item" >&2; exit 1; }; \
	  echo "convert: row $$row stands in signoff/pending"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# run every sign-off configuration; only SIGNOFF PASS or OPEN lets this pass
signoff: netlist logic model layout
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run -j $(shell nproc) $$config || exit 1; \
	done

test: netlist logic model layout pytest flow-test logic-tb signoff

# Mocspan build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist test clean
all: convert

netlist: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

clean:
	rm -rf build

.PHONY: convert pytest signoff
convert: netlist logic
	signoff sim signoff/mocspan.toml convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# run every sign-off configuration; only SIGNOFF PASS or OPEN lets this pass
signoff: netlist logic
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run -j $(shell nproc) $$config || exit 1; \
	done

test: netlist logic pytest logic-tb signoff

# Bench groups at one corner, while you design

CORNER ?= tt
BENCH_DIR := build/bench

.PHONY: comparator sampler steps calibration powerdown mux slice

define bench_group
	@mkdir -p $(BENCH_DIR)
	@for bench in $(2); do \
	  echo "$@: $$bench at $(CORNER)"; \
	  signoff sim $(1) $$bench --corner $(CORNER) $(3) --out $(BENCH_DIR)/$@ || exit 1; \
	done
endef

# comparator delay, offset, noise, energy and trim shift on the schematic, about 1 minute
comparator: netlist
	$(call bench_group,benches/comparator.toml,comparator_delay comparator_offset comparator_noise comparator_energy trim_shift)

# sampler, mux and reference on their schematics, about 1 minute
sampler: netlist
	$(call bench_group,benches/sampler.toml,sampler mux reference)

# MSB and auxiliary steps on the converter with the extracted slice, about 1.5 minutes
steps: netlist logic layout
	$(call bench_group,signoff/mocspan.toml,steps)

# one calibration run with nominal devices on the extracted slice, about 7 minutes
calibration: netlist logic model layout
	$(call bench_group,signoff/mocspan.toml,calibration,--samples 0)

# power-down current after operation, about 3 minutes
powerdown: netlist logic layout
	$(call bench_group,signoff/mocspan.toml,powerdown)

# the mux's charge sharing read by the model, seconds
mux: netlist
	$(call bench_group,signoff/mocspan.toml,mux)

# the drawn slice's decision time and coupling, seconds
slice: netlist layout
	$(call bench_group,signoff/slice.toml,slice_decision)

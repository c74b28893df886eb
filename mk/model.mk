# Model: the real-number converter around the logic, for command runs

IVERILOG ?= iverilog
VERILATOR ?= verilator
MODEL_FLAGS := -g2012 -Wall
MODEL_SOURCES := model/mocspan_model.sv model/model_run.sv

# Verilator warnings that are read and accepted:
#   COMBDLY  the non-blocking assignment in the clock gate's latch runs as a
#            blocking one, which is the same here because the latch only
#            follows its enable while the clock is low
MODEL_WAIVED := -Wno-COMBDLY

# model_run computes its delays to the next restart and enable from a base
# time, and each is always positive, so no zero delay needs scheduling. The
# C++ is compiled at -O2 in place of Verilator's default -Os.
MODEL_VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -O3 -j 2 \
    --x-initial unique --x-assign unique $(MODEL_WAIVED) \
    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

.PHONY: model
model: build/model/model_run build/model/model_run.vvp

# LOGIC_RTL comes from mk/logic.mk, which the Makefile includes first
build/model/model_run.vvp: $(LOGIC_RTL) $(MODEL_SOURCES)
	@test -n "$(LOGIC_RTL)" || { echo "model: no logic sources listed" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(MODEL_FLAGS) -s model_run -o $@ $^

# Build the same sources as a compiled binary for the benches' many draws
build/model/model_run: $(LOGIC_RTL) $(MODEL_SOURCES)
	@test -n "$(LOGIC_RTL)" || { echo "model: no logic sources listed" >&2; exit 1; }
	@mkdir -p $(@D)
	$(VERILATOR) $(MODEL_VERILATOR_FLAGS) --top-module model_run -Mdir $(@D)/verilator \
	    -o $(abspath $@) $^

# Logic: Icarus builds for d_cosim and the testbench

IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_RTL := rtl/sequencer.sv rtl/msb_sar.sv rtl/lsb_sar.sv rtl/offset_search.sv rtl/clock_gate.sv \
             rtl/code_output.sv rtl/mocspan_logic.sv
LOGIC_FLAGS := -g2012 -Wall

.PHONY: logic logic-tb
logic: build/logic/mocspan_cosim.vvp

# compile the d_cosim wrapper, which must be the only top module
build/logic/mocspan_cosim.vvp: $(LOGIC_RTL) rtl/mocspan_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s mocspan_cosim -o $@ $^

build/logic/logic_tb.vvp: $(LOGIC_RTL) model/mocspan_model.sv rtl/tb/logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s logic_tb -o $@ $^

# run the testbench and fail unless its summary shows no failure
logic-tb: build/logic/logic_tb.vvp
	$(VVP) -n $< | tee build/logic/logic_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/logic_tb.log

build/logic/reset_tb.vvp: $(LOGIC_RTL) rtl/tb/reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s reset_tb -o $@ $^

.PHONY: logic-reset logic-bench
# print the reset test's figure for the logic bench
logic-reset: build/logic/reset_tb.vvp
	$(VVP) -n $<

# print the testbench's failure count as a figure
logic-bench: build/logic/logic_tb.vvp
	@$(VVP) -n $< | tee build/logic/logic_tb.log | sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$$/passed = \1\nfailures = \2/p'
	@grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' build/logic/logic_tb.log

# Logic flow: the kit's OpenROAD flow and its command bench

# The logic bench, its model and the bench's instance of mocspan_logic
FLOW_ACTIVITY_SOURCES := model/mocspan_model.sv rtl/tb/logic_tb.sv
FLOW_ACTIVITY_SCOPE := logic_tb.model.core
FLOW_ENV = MOCSPAN_RTL="$(LOGIC_RTL)" ACTIVITY_SOURCES="$(FLOW_ACTIVITY_SOURCES)" \
           ACTIVITY_SCOPE="$(FLOW_ACTIVITY_SCOPE)"

.PHONY: flow flow-bench flow-test
# run the flow from synthesis to the routed figures
flow:
	$(FLOW_ENV) flow/flow.sh

# run it for the flow bench, with progress on stderr and the figures on stdout
flow-bench:
	@$(FLOW_ENV) flow/flow.sh

flow-test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider flow/test_figures.py

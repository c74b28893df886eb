# Corner crossings, outside CI

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_CORNERS := slow_cold fast_hot_low_supply slow_devices_low_passives fast_devices_high_passives
CROSSINGS_BENCHES := steps powerdown sampler mux reference comparator_delay comparator_offset trim_shift
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),crossings-run/$(bench)/$(corner)))

.PHONY: crossings crossings-runs $(CROSSINGS_RUNS)

# Run every bench at every crossing, then list each run. The runs go through a sub-make
# with -j 2 and -k, so that no more than two simulations share the cores and one failed
# run does not stop the rest. The target fails afterwards if any run failed.
crossings: netlist logic layout
	@rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	@echo "crossings: $(words $(CROSSINGS_RUNS)) runs of $(CROSSINGS_CONFIG), two at a time"
	@$(MAKE) --no-print-directory -k -j 2 crossings-runs || true
	@failed=0; total=0; \
	echo; echo "crossings: summary"; \
	for run in $(CROSSINGS_RUNS); do \
	  name=$${run#crossings-run/}; log=$(CROSSINGS_DIR)/$$name.log; \
	  status=$$(cat $(CROSSINGS_DIR)/$$name.status 2>/dev/null || echo missing); \
	  core=$$(tail -n 1 $(CROSSINGS_DIR)/$$name.time 2>/dev/null | awk '{ printf "%.1f", $$1 + $$2 }'); \
	  echo "$$name: exit $$status, core $${core:-unknown} s"; \
	  grep -E '^[a-z_]+ [a-z_]+: |^row ' $$log 2>/dev/null | sed 's/^/  /'; \
	  [ "$$status" = 0 ] || failed=$$((failed + 1)); \
	  total=$$(awk -v sum=$$total -v add=$${core:-0} 'BEGIN { printf "%.1f", sum + add }'); \
	done; \
	echo "crossings: $$failed of $(words $(CROSSINGS_RUNS)) runs failed, $$total s of core time"; \
	[ $$failed -eq 0 ]

crossings-runs: $(CROSSINGS_RUNS)

# Time each run's whole process tree, and keep its log, exit status and core time beside
# its out folder, because signoff sim empties that folder first.
$(CROSSINGS_RUNS): crossings-run/%:
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	mkdir -p $(CROSSINGS_DIR)/$$bench; \
	echo "crossings: $$bench at $$corner started"; \
	/usr/bin/time -f '%U %S' -o $(CROSSINGS_DIR)/$*.time \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $(CROSSINGS_DIR)/$* \
	  > $(CROSSINGS_DIR)/$*.log 2>&1; \
	status=$$?; echo $$status > $(CROSSINGS_DIR)/$*.status; \
	echo "crossings: $$bench at $$corner finished with exit $$status"; \
	sed 's/^/  /' $(CROSSINGS_DIR)/$*.log; \
	exit $$status

# Conversion with the time step capped at 0.05 ns, outside CI

.PHONY: stepcheck
# run tt and slow_cold with the fine step; the codes must equal the 0.25 ns run's
stepcheck: netlist logic layout
	CONVERT_MAX_STEP=0.05n signoff sim signoff/mocspan.toml convert --corner tt,slow_cold \
	  --out build/stepcheck > build/stepcheck.log 2>&1; grep 'convert: level\|^convert \|^row' build/stepcheck.log

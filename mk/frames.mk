# Power-cycled frames on transistors, outside CI

FRAMES_CORNERS := tt slow_cold
FRAMES_RUNS := build/signoff/mocspan.sim.frames/spec/frames
frames_empty :=
frames_space := $(frames_empty) $(frames_empty)
frames_comma := ,

.PHONY: frames
# Run both corners at once through signoff sim. No row reads the bench, so signoff run
# leaves it out and signoff sim judges nothing; each corner's own log must show no
# failed check.
frames: netlist logic layout
	@mkdir -p build
	signoff sim -j 2 signoff/mocspan.toml frames --corner $(subst $(frames_space),$(frames_comma),$(FRAMES_CORNERS)) \
	  > build/frames.log 2>&1; status=$$?; cat build/frames.log; \
	  [ $$status -eq 0 ] || { echo "frames: signoff sim exited with $$status" >&2; exit 1; }
	@for corner in $(FRAMES_CORNERS); do \
	  log=$(FRAMES_RUNS)/$$corner/command.log; \
	  grep -q '^failures = 0$$' $$log 2>/dev/null || { echo "frames: $$corner failed, see $$log" >&2; exit 1; }; \
	  echo "frames: $$corner passed"; \
	done

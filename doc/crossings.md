# Corner crossings

The locked corners pair slow transistors with high resistors and capacitors, and fast transistors with low ones, each at its own supply end. The specification's ranges (1.62 to 1.98 V, 0 to 70 C) also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI, before the corners count as closed. Every figure here comes from the schematic with estimated wire loads, at the nominal draw (no mismatch samples), with VREF1 at 1.0 V and VREF2 at 0.25 V.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | 0 | high |
| fast_hot_low_supply | ff | 1.62 | 70 | low |
| slow_devices_low_passives | ss | 1.62 | 70 | low |
| fast_devices_high_passives | ff | 1.98 | 0 | high |

The slow_cold crossing has the same settings as the locked slow_cold corner. Of the eight benches run here, CI runs only the sampler and steps benches at slow_cold, so the slow_cold runs of the other six are not repeated anywhere in CI. The fast_hot_low_supply crossing is the locked fast_hot corner with the supply at its low end.

## Running the crossings

Run `make crossings`. It runs the eight benches at the four crossings through `signoff sim benches/crossings.toml BENCH --corner CROSSING`, two runs at a time, and prints each run's figures as it finishes, then a summary with each run's exit status and core time. Each run writes to `build/crossings/BENCH/CROSSING/`, and its log, exit status and core time (user plus system time of `signoff sim` and its ngspice process) sit beside that folder as `CROSSING.log`, `CROSSING.status` and `CROSSING.time`. The target fails when any run exits non-zero, which `signoff sim` does when a simulation fails or a row of the configuration is missed. Neither `make` nor `make test` runs it.

The configuration `benches/crossings.toml` defines the crossings as its corners and includes no limits file, because included files add up and the locked corners cannot be overridden. `signoff validate` accepts it, and `signoff sim` runs it without the lock. Its rows make `signoff sim` judge the figures that have a limit.

| Row | Figure | Limit | Source of the limit |
|---|---|---|---|
| sampler_startup | sampler.startup_cycles | at most 2 cycles | locked specification row |
| array_ratio | steps.msb_b_ratio_error_lsb | within 0.2 LSB | CI row from Mocspan architecture, Budgets (code error) |
| powerdown | powerdown.idd_ua | at most 5 uA | locked specification row, binding at fast_hot only |
| sampler_ron | sampler.ron_max_ohm | at most 600 ohm | Mocspan architecture, Blocks (sampler), stated at slow_cold |
| comparator_decision | comparator_delay.decision_ns | at most 2.8 ns | Mocspan architecture, Budgets (half clock at the slow corners) |

Unlike `signoff/mocspan.toml`, the configuration leaves ngspice's device bypass off. A first pass with `bypass=1` gave mux on-resistances that the run without bypass does not reproduce (see Device bypass under Findings), so every figure below comes from the second pass, without bypass.

## Results

| Bench | Figure | Limit | slow_cold | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|---|---|
| sampler | startup_cycles | at most 2 | 1 | 1 | 1 | 1 |
| sampler | ron_max_ohm | at most 600 | 543 | 508 | **667 (missed)** | 340 |
| sampler | pedestal at 0 and 1.0 V (mV) | | -1.42, -1.69 | -1.88, -2.34 | -1.81, -2.15 | -2.00, -2.37 |
| mux | ron at 0.375, 0.5, 0.625 V (ohm) | | 712, 911, 1381 | 660, 789, 1017 | 862, 1084, 1557 | 420, 453, 502 |
| mux | tau_800f_ns | | 1.10 | 0.81 | 1.25 | 0.40 |
| mux | share_fraction | | 0.039 | 0.037 | 0.039 | 0.034 |
| mux | break_before_make_ps | | 190 | 114 | 175 | 83 |
| reference | vcm_error_mv | | 0.27 | 0.39 | 0.41 | 0.18 |
| reference | tau_ns | | 19.6 | 14.2 | 14.2 | 19.7 |
| reference | idd_off_na | | 0.005 | 2.3 | 0.41 | 0.04 |
| comparator_delay | decision_ns | at most 2.8 | 1.56 | 0.69 | 1.12 | 0.47 |
| comparator_delay | hold_failures | | 0 | 0 | 0 | 0 |
| comparator_offset | offset_mv (no mismatch) | | 0.001 | -0.004 | 0.001 | -0.637 |
| trim_shift | trim_step_mv | | 2.722 | 2.218 | 2.217 | 2.722 |
| trim_shift | trim_low_mv, trim_high_mv | | -42.19, 42.19 | -34.38, 34.38 | -34.37, 34.37 | -42.20, 42.20 |
| powerdown | idd_ua | at most 5 | 0.119 | 0.779 | 0.107 | 0.055 |
| powerdown | run_ua, vcm_v while enabled | | 116.5, 0.499 | 144.2, 0.500 | 142.8, 0.500 | 126.1, 0.499 |
| steps | msb_b_ratio_error_lsb | within 0.2 | -0.179 | +0.182 | +0.178 | -0.156 |
| steps | msb_a_ratio_error_lsb | | -0.312 | +0.377 | +0.370 | -0.300 |
| steps | aux_lsb_mv | | 7.877 | 7.729 | 7.717 | 7.889 |

All 32 runs completed, and 31 exited with status 0. Every row met at every crossing except sampler_ron at slow_devices_low_passives. Every block worked at every crossing. The sampler started in one track phase, every comparator decision was correct and held through reset, VCM settled to within 0.41 mV of VREF1/2, and the power-down current stayed below 0.78 uA.

### Core time

| Bench | slow_cold (s) | fast_hot_low_supply (s) | slow_devices_low_passives (s) | fast_devices_high_passives (s) | Total (s) |
|---|---|---|---|---|---|
| sampler | 36.1 | 43.5 | 40.4 | 40.0 | 160.0 |
| mux | 5.7 | 8.5 | 6.1 | 5.8 | 26.1 |
| reference | 1.2 | 1.2 | 1.1 | 1.2 | 4.7 |
| comparator_delay | 2.8 | 2.6 | 2.4 | 2.5 | 10.3 |
| comparator_offset | 2.2 | 2.2 | 2.1 | 2.1 | 8.6 |
| trim_shift | 3.1 | 2.8 | 2.9 | 3.2 | 12.0 |
| powerdown | 148.5 | 152.4 | 143.8 | 145.2 | 589.9 |
| steps | 66.5 | 73.8 | 77.4 | 84.2 | 301.9 |
| All | | | | | 1113.5 |

The recorded pass took 1113.5 s of core time (18.6 minutes). The first pass with bypass took 845.5 s, the comparison runs at locked corners below took 66.5 s, and two trial runs while the target was written took 37.5 s.

## Findings

**Sampler on-resistance at slow_devices_low_passives.** The bootstrapped sampler reached 667 ohm at 1.0 V against the architecture's 600 ohm. This is not caused by the crossing alone. One run of `benches/sampler.toml` at the locked slow_hot corner gave 648 ohm, so the switch already exceeds 600 ohm whenever slow transistors are hot, and the architecture states the budget at slow_cold only, where it is met (543 ohm). The low capacitors add about 19 ohm, because the smaller bootstrap capacitor gives less gate drive (the settled tracking VGS at 1.0 V input was 1.492 V, against 1.520 V at slow_hot). No row of the specification reads this figure, and start-up took one track phase. With the 50 ohm source and the 1.22 pF top plate, 667 ohm gives an estimated tracking time constant of 0.87 ns, about 11 time constants in the 10 ns track phase. The switch was not resized, and the case stays listed here until the budget is either restated for the hot slow corners or met there.

**Array ratio margin.** The array_ratio row held at every crossing, and its smallest margin was 0.018 LSB at fast_hot_low_supply (+0.182 LSB). The ratio follows the capacitor corner, and between crossings with the same capacitors the transistor corner, supply and temperature moved it by at most 0.023 LSB. The A step against 32 auxiliary steps, which no row reads, was 0.30 to 0.38 LSB off, with the same sign as B's error at each crossing.

**Trim step and range follow the capacitor corner.** On the trim_shift bench's 800 fF node the step was 2.22 mV with low capacitors and 2.72 mV with high ones, a 23% change. The architecture expects the same step and range at every corner, because the trim is a capacitor ratio. The trim_range row, whose smallest margin in CI is 1.6 mV at fast_hot (also low capacitors), is measured by the calibration bench, which was not run here. The slow_devices_low_passives crossing combines that narrower range with slow, hot transistors, so it is the crossing at which the trim_range and trimmed_offset rows most need a calibration run.

**Mux on-resistance.** No row or budget reads the mux's on-resistance. It was highest at slow_devices_low_passives (1557 ohm at 0.625 V), which equals the locked slow_hot figure because the mux holds no resistor or capacitor of the kit. One run of the mux bench at each locked corner (through `benches/sampler.toml`) gave the figures below for comparison. No crossing exceeds the locked slow_hot corner.

| Corner | ron at 0.375 V (ohm) | ron at 0.5 V (ohm) | ron at 0.625 V (ohm) |
|---|---|---|---|
| tt | 561 | 639 | 766 |
| slow_cold | 712 | 911 | 1381 |
| slow_hot | 862 | 1084 | 1557 |
| fast_hot | 498 | 541 | 600 |

**Comparator offset at fast_devices_high_passives.** With no mismatch the comparator showed a systematic offset of -0.64 mV at ff, 1.98 V and 0 C, and under 5 uV at the other crossings. This is 0.08 LSB, which the trim search removes with the rest of the offset.

**Device bypass.** The first pass used `bypass=1`, as `signoff/mocspan.toml` does. The mux bench's on-resistance, a DC current read at the end of a transient, differed by up to a factor of 12 from the pass without bypass, while the other figures moved little.

| Figure | Crossing | With bypass | Without bypass |
|---|---|---|---|
| mux ron at 0.375 V (ohm) | slow_cold | 366 | 712 |
| mux ron at 0.375 V (ohm) | fast_hot_low_supply | 8179 | 660 |
| mux ron_max_ohm | fast_devices_high_passives | 1340 | 502 |
| sampler ron_max_ohm | slow_devices_low_passives | 678 | 667 |
| powerdown idd_ua | slow_cold | 0.134 | 0.119 |
| steps msb_b_ratio_error_lsb | fast_hot_low_supply | +0.184 | +0.182 |

The CI configuration keeps bypass for its sampler, steps and powerdown benches, where at the crossings it moved the sampler's on-resistance by at most 1.6%, the power-down current by at most 0.015 uA and the array ratio by at most 0.002 LSB. A DC current read at the end of a transient with bypass on should still be checked against a run without it.

## Not run

The convert, calibration and frames benches were not run at the crossings, because each takes minutes of core time. The codes, enable_to_code, power, agreement, trimmed_offset, trim_range, sndr, sfdr and dnl rows are therefore not evaluated at any crossing. The comparator_noise and comparator_energy benches, the logic bench (which has no corner) and the flow were not run either. No mismatch samples were drawn, and no extracted netlist was simulated, since no block is drawn yet.

# Mocspan

Mocspan is a 7-bit, 33.3 MS/s pipelined SAR analog-to-digital converter on SKY130 for the receive channel of a wearable ultrasound patch. It runs from 1.8 V (1.62 to 1.98 V) over 0 to 70 C with a 1.0 V single-ended full scale, and delivers calibrated codes within 1.5 us of enable, because the channel is powered only for each echo frame.

The converter uses passive residue conversion with asymmetrical interleaving, after "Pipelining method for low-power and high-speed SAR ADC design" (Fazel, Saeedi and Atarodi, Sections 2 and 4). Three 2-bit MSB channels sample the input in turn, each every 90 ns from the 100 MHz clock. After a channel has resolved its two MSBs the residue stays on its own array, and one of two 5-bit auxiliary arrays on the quarter-scale reference joins that channel's comparator at its other input to resolve the five LSBs. Each sample therefore sees one comparator offset and no residue amplifier. At enable the logic trims the three comparators at once by a successive search with a majority of eight decisions per step. The search ends up to one trim step short of each trip, so in conversion one more trim unit moves with the others (the logic's HALF output) and centres the remainder to plus and minus half a step.

## Block diagram

```
            VREF1 (1.0 V)                       VREF2 (0.25 V)
              |                                    |
 VIN --+--[sampler]--TOP0--[msb_array]   [aux_array U]--AUXU--+
       |             |                                         |
       |             +--[gate_match]--+   +--[mux]--INN0      |
       |             +--[trim_bank]   |   |   |  |  |         |
       |                              v   v   H0 AUXU AUXD     |
       |                          [comparator 0]--OUTP0--+     |
       |    VCM--[sampler, TIE]--TOP0                    |     |
       +--  channel 1 (TOP1, comparator 1)               |     |
       +--  channel 2 (TOP2, comparator 2)        [aux_array D]--AUXD
                                                         |
 CLK, EN --[and2 clock gate]--> mocspan_logic <----------+ decisions
                 sequencer, msb_sar x3, lsb_sar x2, offset_search x3, code_output
                 --> kit buffers --> TRACK, TIE, HRST, UP/DN, T[4:0], APPLY, HALF, S_H/S_U/S_D, CEN, ARST, U/D
                 --> DOUT[6:0], DVALID, DCH[1:0], READY
```

Sample s uses channel s mod 3 and auxiliary array s mod 2. The comparator's INP is the channel's top plate TOP, and INN is its own hold node H for the MSBs and the search, or an auxiliary array's top plate for the LSBs.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), analog and logic |
| VIN | in | 0 to 1.0 V |
| VREF1 | in | 1.0 V, MSB arrays and mid-scale divider |
| VREF2 | in | 0.25 V, auxiliary arrays and trim banks |
| CLK | in | 100 MHz, 1.8 V CMOS |
| EN | in | high to run, raised once VDD is within its range and VREF1 and VREF2 have settled, and low for power-down (asynchronous) |
| DOUT[6:0] | out | straight binary code |
| DVALID | out | high for one clock with each new code, every third clock |
| DCH[1:0] | out | channel that converted the code |
| READY | out | high from the first calibrated code until EN falls |

## Results

The analog figures below come from transistor-level simulations in which each comparator slice is the extraction of its drawn layout and the other blocks are schematics with estimated wire loads. The model figures come from the real-number model (`model/`) around the same logic RTL, with its parameters taken from block decks that the same bench runs at the same corner, and the logic figures from the RTL in Icarus and from the routed logic in the OpenROAD flow. Rows not yet met, and every part not built as planned, are listed in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.md`) gives the same figures as a user guide.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| codes_tt, codes | worst code error over 32 DC levels at code centres, each applied for one sample in bit-reversed order, after calibration | at most 1 LSB | 1 | 1 | 1 | 0 | extracted slice | met |
| enable_to_code | EN to the first calibrated code, same run | at most 1.5 us | 0.789 | 0.789 | 0.789 | 0.789 | extracted slice | met |
| power | analog, interface buffers and references at 33.3 MS/s | at most 1.5 mW (tt) | 0.287 | 0.242 | 0.237 | 0.357 | extracted slice | met at tt, other corners reported |
| agreement | model against transistors on the same 32 levels | at most 1 LSB | 1 | 1 | 1 | 0 | model and extracted slice | met |
| powerdown | supply and reference current with EN low after operation, CLK running | at most 5 uA (fast_hot) | | | | 1.44 | extracted slice | met |
| sampler_startup | track phases until the boosted gate settles | at most 2 | 1 | 1 | 1 | 1 | schematic | met |
| array_ratio | MSB B step against 16 auxiliary LSB steps, loads connected | within 0.2 LSB | +0.028 | -0.107 | -0.140 | +0.121 | extracted slice | met |
| (no row) | MSB A step against 32 auxiliary LSB steps | | +0.080 | -0.117 | -0.126 | +0.256 | extracted slice | reported, no spare at fast_hot |
| mux_share | share of the H-to-array difference carried onto INN as the mux moves | at most 0.05 | 0.032 | 0.036 | 0.036 | 0.030 | schematic | met |
| trimmed_offset | worst offset after the trim search, 10 samples | at most 0.5 LSB | 0.528 | 0.723 | 0.663 | 0.552 | extracted slice | missed, pending after three attempts |
| trim_range | smallest margin of the untrimmed offset to the trim range, 10 samples | at least 0 mV | 14.2 | 19.3 | 19.1 | 6.3 | extracted slice | met |
| sndr | model SNDR with this run's three channel offsets, -1 dBFS, 601 cycles in 4096 samples, worst of 10 samples | at least 39 dB | 41.05 | 40.93 | 40.75 | 39.50 | model, offsets from the extracted slice | met |
| sfdr (stretch) | model SFDR of the same record, spurs summed over their leaked bins | at least 50 dBc | 46.3 | 46.5 | 46.2 | 43.6 | model | missed |
| dnl (stretch) | worst DNL over 100 model mismatch draws, worst of 10 samples | at most 0.5 LSB | 0.77 | 0.77 | 0.82 | 0.77 | model | missed |
| logic_bench, logic_reset | testbench failures around the model, unknown outputs after reset | 0 | 0, 0 | | | | RTL in Icarus | met |
| routed | routing DRC and antenna violations | 0 | 0 | | | | routed logic | met |
| slack | worst setup or hold slack at the slow and fast Liberty corners with a 5% derate (ns) | at least 0 ns | +0.116 | | | | routed logic | met |
| logic_power | routed logic at 100 MHz, activity from the logic testbench (mW) | at most 1.5 mW | 1.277 | | | | routed logic | met |
| logic_leakage (stretch) | routed logic's leakage at the fast Liberty corner (uA) | reported | 0.0039 | | | | routed logic | reported |
| total_power_mw (goal) | power plus logic_power at tt (mW) | at most 1.5 mW | 1.564 | | | | | missed, pending |

Every figure comes from the benches of `signoff run signoff/mocspan.toml` as CI runs it (`make test`), in a run of `.ci/run` on a fresh clone of commit 9d2031f, at the corners of the locked limits; the flow's figures are one run with its own Liberty corners. One code low is the worst error at three corners: 4 of the 32 levels at tt (98, 102, 107, 111), 14 at slow_hot (74 to 127) and 8 at slow_cold (90 to 127), all above mid-scale, and fast_hot converts each of these levels exactly. These errors follow the offset that an array decision sees at the LSB phase's high common mode (see the calibration below), and they stand in `signoff/pending` as `codes_margin`. A level held over successive samples reads one code low more often, at fast_hot too. The model converts every level exactly at every corner, because the conversion bench gives it no array-phase offset, so `agreement` reads the transistors' own error. The conversion was also run with its time step capped at 0.05 ns (`make stepcheck`, outside CI) at tt and slow_cold, and every level gave exactly the code of the 0.25 ns run.

![Transfer at the 32 levels](doc/plots/transfer.png)

No block has a feedback amplifier, so no stability row applies. The bootstrapped sampler is the one self-biased block: its switch gate is driven from the boosted node, so its start-up from a discharged bootstrap capacitor is the `sampler_startup` row.

### Calibration

The calibration bench first runs the comparator's .noise deck at its corner, because devices are silent in transient and the bench couples a seeded noise source of that size onto each top plate. It then runs two decks on the same netlist, so every device draws the same mismatch in both. The first runs the converter from power-down with its logic in d_cosim and lets the logic's own search trim the three comparators. The bench reads the final codes and, from the step of TOP as APPLY rises in each of the five search steps, the trim shift of every code. The second deck drives the logic nets from the bench with the found codes and HALF moving as in conversion, and ngspice stops before each sample to move VIN. Each sample follows the conversion's order (track, release of TOP and H, APPLY, one decision on H, the mux to an array, one decision on the array), and every trip is found by bisection over plus and minus 6 mV: INN on H, and INN on an array at the LSB phase's middle, low (array 15 units down) and high (15 units up) common mode. The resolution is 0.75 mV or better. A trip that moves with the slice's history by more than that is reported with its spread and counts at its farther end. The untrimmed offset and the trim range follow from the trip on H and the measured shift line. Last, the model runs with this run's three comparators (untrimmed offset, trim step, half step and the array-phase points) and the mux's sharing from the mux deck: a 4096-sample sine for SNDR and SFDR, and 100 mismatch draws of a ramp for DNL. The bench does not measure the capacitor steps, so its model keeps the drawn ratios.

| Figure, 10 samples, CI run of commit 9d2031f | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator noise, .noise estimate (mV rms) | 0.26 | 0.28 | 0.22 | 0.36 |
| worst trimmed offset (LSB) | 0.528 | 0.723 | 0.663 | 0.552 |
| samples over 0.5 LSB | 1 | 7 | 7 | 1 |
| mean of each slice's worst trimmed offset, and the largest (mV) | 1.58, 4.12 | 3.09, 5.64 | 3.02, 5.18 | 2.10, 4.31 |
| untrimmed offset, mean and standard deviation over 30 slices (mV) | +4.7, 3.9 | +3.3, 3.8 | +2.6, 3.8 | +9.0, 4.9 |
| smallest trim margin (mV) | 14.2 | 19.3 | 19.1 | 6.3 |
| model SNDR, worst sample (dB) | 41.05 | 40.93 | 40.75 | 39.50 |
| model SFDR, worst sample (dBc) | 46.3 | 46.5 | 46.2 | 43.6 |
| model DNL over 100 draws, worst sample (LSB) | 0.77 | 0.77 | 0.82 | 0.77 |

The untrimmed offset carries a systematic part of 3 to 9 mV, mostly the mux's turn-on charge on H and on the array and the sampler pedestal on TOP. On the extracted slice the worst trimmed offsets come from INN on an array at the LSB phase's low and high common mode, which reads up to 5.6 mV above the trim found on H, most of all for slice 2, whose LSB decisions always use another slice's array. The cause is not found yet, and `trimmed_offset` stands in `signoff/pending` with its three recorded attempts. The same channel offsets set the model's fs/3 spur, which keeps SFDR under its stretch limit.

![Trimmed and untrimmed offsets](doc/plots/offsets.png)

![Model spectrum](doc/plots/spectrum.png)

![Model DNL and INL of the worst draw](doc/plots/linearity.png)

### Blocks

These figures come from the bench groups (`make comparator`, `make sampler`) run once at each corner on the schematics of commit 9d2031f, outside CI, except where a row names another run.

| Block | Figure | Least | tt | Greatest |
|---|---|---|---|---|
| comparator | decision and latch at 1 mV, CLKC to the outputs (ns) | 0.41 (fast_hot) | 0.62 | 1.41 (slow_cold) |
| comparator | input noise, .noise estimate (mV rms) | 0.22 (slow_cold) | 0.26 | 0.36 (fast_hot) |
| comparator | energy per decision with its clock driver (pJ) | 0.25 (slow_cold) | 0.35 | 0.48 (fast_hot) |
| comparator | offset sigma over 30 mismatch samples (mV) | | 4.91 | |
| slice (extracted) | decision and latch at 1 mV past its trip through the mux (ns) | 0.58 (fast_hot) | 0.84 | 1.62 (slow_cold) |
| sampler | on-resistance, worst over 0 to 1.0 V (ohm) | 409 (fast_hot) | 451 | 648 (slow_hot) |
| sampler | pedestal at 0.5 V (mV) | -2.72 (fast_hot) | -2.07 | -1.53 (slow_cold) |
| mux | on-resistance, worst over 0.375 to 0.625 V (ohm) | 600 (fast_hot) | 766 | 1558 (slow_hot) |
| mux | charge sharing onto the new node | 0.030 (fast_hot) | 0.032 | 0.035 (slow_hot) |
| trim bank | trim step on its own bench node (mV) | 2.51 (fast_hot) | 2.76 | 3.02 (slow_cold) |

The comparator's offset sigma is the comparator bench at tt with the 22 um input pair (30 samples), run while the mismatch rows were closed, and the slice's decision time is `signoff/slice.toml` in the CI run of commit e63615a. In the converter the trim step is 1.78 mV at tt, because the trim bank sits on the 1.5 pF top plate.

### Comparator slice layout

Each comparator slice (trim bank, comparator, hold node, mux, gate copy and one auxiliary array) is drawn by one Magic script, `layout/slice.tcl`, through the kit's device generators and standard cells, with every wire drawn explicitly. The six cells are stacked, from the auxiliary array at the bottom through the hold node, the mux and gate_match, the comparator (upside down, so that its inputs face both OUT pins) to the trim bank. Nets with pins on several cells run on vertical metal3 tracks beside the stack, with VSS tracks between the input nodes, and the comparator's two inputs have their own short shielded tracks beside it. A net with one pin ends in a port just past its cell, so no clock or control line crosses an input.

The capacitor arrays are in common centroid, each binary group centred, inside a ring of shorted dummy units. The comparator is drawn as one half mirrored about its axis, with the input pair interleaved between end dummies and the cross-coupled pairs swapping tracks at the axis. The mux's three branches sit side by side on one short OUT line, and gate_match is drawn by the same procedure, so both comparator gates see the same wiring.

![Drawn slice](doc/plots/slice_layout.png)

The slice is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and measures 56.8 um by 318.8 um (18,090 um2). Its own rows are judged by `signoff/slice.toml` on the extracted slice alone, with INP on a 1.08 pF node and H held at VCM through the mux (figures from `signoff run signoff/slice.toml` in the CI run of commit 9d2031f, which ends SIGNOFF PASS with the same figures as that of commit e63615a):

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| decision and latch at 1 mV past the trip, CLKC to OUTP or OUTN (ns) | at most 2.8 | 0.84 | 1.30 | 1.62 | 0.58 |
| trip of the nominal slice, INP against H (mV) | reported | 4.28 | 2.74 | 1.12 | 8.01 |
| largest clock or output to input capacitance (fF) | at most 0.1 | 0.0036 | 0.0036 | 0.0036 | 0.0036 |

The extraction puts 14.6 fF of wiring on INN and 14.0 fF on GATEP, 6.9 to 8.1 fF on each of the comparator's internal nodes, and 4.6 fF on each mux input.

### Benches

| Bench | File | Measures | Corners | Core time a run |
|---|---|---|---|---|
| convert | `mocspan/convert.py` | 32 levels at code centres from power-down, enable to first code, power; then the steps, sampler, mux and comparator noise decks and the model on the same levels | all four | 17.3 to 18.9 minutes under CI's load |
| calibration | `mocspan/calibration.py` | comparator noise, trim search, trimmed offsets by bisection, untrimmed offset, trim range; then the mux deck and the model's SNDR, SFDR and DNL | all four, 10 samples | 6.1 to 8.5 minutes under CI's load, of which the model takes seconds |
| steps | `benches/steps.sp` | MSB A and B steps and auxiliary steps with every load connected, node totals | all four | 1.2 to 1.5 minutes under CI's load |
| mux | `benches/mux.sp` | the mux's charge sharing, injection, on-resistance and break-before-make | all four | seconds |
| powerdown | `benches/powerdown.sp` | current with EN low after operation, and with EN low from the start | fast_hot | 3.6 minutes under CI's load |
| sampler | `benches/sampler.sp` | start-up from a discharged capacitor, pedestal, on-resistance | all four | under a minute |
| logic | `rtl/tb/`, `model/` | self-checking testbench around the model and reset test in Icarus | none | seconds |
| flow | `flow/flow.sh` | the logic through the OpenROAD flow, slack at the slow and fast corners, power and leakage, the routed netlist beside the testbench | none | 5.0 minutes |
| slice_decision | `benches/slice_decision.sp`, `benches/coupling.py` | the drawn slice alone: its trip, the decision time at 1 mV past it through the mux, clock-to-input coupling in the extraction (`signoff/slice.toml`) | all four | seconds |
| frames | `mocspan/frames.py` | two power-cycled frames, outside CI (`make frames`) | tt, slow_cold | 5.6 minutes with the schematic slice (not run on the extracted slice yet) |

The CI run of commit 9d2031f took 53.9 minutes of wall time on 8 cores (about 390 core-minutes of benches), most of it in the 40 calibration runs and the four conversions on the extracted slice. The three faults of this configuration took 155 s and the slice's layout fault 5 s.

## Using the repository

You need the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, Verilator, xschem, Magic, netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws the slice, builds the logic and the model, and runs the conversion bench at the typical corner (about 20 minutes) |
| `make test` | what CI runs: netlists, logic and model builds, Python tests, the logic testbench and `signoff run` on every configuration in `signoff/` |
| `make comparator` | the comparator's delay, offset, noise, energy and trim-shift benches on its schematic (about 15 s) |
| `make sampler` | the sampler, mux and reference benches on their schematics (about 1 minute) |
| `make steps`, `make mux`, `make powerdown` | one bench of the converter configuration (about 1.5 minutes, seconds and a few minutes) |
| `make calibration` | one calibration run with nominal devices (about 8 minutes) |
| `make slice` | the drawn slice's decision-time bench (seconds) |
| `make flow` | the logic through the OpenROAD flow into `build/flow/` (about 5 minutes) |
| `make model` | the real-number model for Icarus and Verilator into `build/model/` (about 10 s) |
| `make layout` | draws the comparator slice in Magic from `layout/slice.tcl` into `build/layout/` (seconds) |
| `make layout-plot` | remakes `doc/plots/slice_layout.png` from the extracted GDS |
| `signoff run signoff/slice.toml` | the slice's DRC, LVS, extraction, its own rows and its layout fault |
| `signoff sim signoff/mocspan.toml BENCH --corner CORNER` | one bench at one corner while you design |
| `make frames` | two power-cycled frames at tt and slow_cold, outside CI |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (recorded in `doc/crossings.md`) |
| `make stepcheck` | the conversion with the time step capped at 0.05 ns at tt and slow_cold, outside CI |

The bench groups take `CORNER=` (tt by default) and write into `build/bench/`. Their times are one run at tt on an otherwise idle machine.

The repository holds the leaf cells as xschem schematics (`xschem/`), the slice, channel and top level as SPICE (`spice/`), the slice's layout script (`layout/`), the logic in SystemVerilog (`rtl/`), the real-number model (`model/`), the logic's flow script (`flow/`), benches (`benches/`), the measurement code (`mocspan/`), tests (`tests/`), the sign-off configuration (`signoff/`) and the documents (`doc/`).

The design review of the plan, with each failing case, its fix and the bench that covers it, is in `doc/design_review.rst`, and every design failure met so far, with its cause and fix, is in `doc/failures.md`. The datasheet is `doc/datasheet.md`. The plots in `doc/plots/` are generated by `python3 -m mocspan.plots build/signoff/mocspan` from the run folders of one `signoff run signoff/mocspan.toml`, and each names its run folder; the committed ones come from the CI run of commit 9d2031f; `doc/plots/slice_layout.png` is generated by `mocspan/layout_plot.py`.

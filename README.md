# Mocspan

Mocspan is a 7-bit, 33.3 MS/s pipelined SAR analog-to-digital converter on SKY130 for the receive channel of a wearable ultrasound patch. It runs from 1.8 V (1.62 to 1.98 V) over 0 to 70 C with a 1.0 V single-ended full scale, and delivers calibrated codes within 1.5 us of enable, because the channel is powered only for each echo frame.

The converter uses passive residue conversion with asymmetrical interleaving, after "Pipelining method for low-power and high-speed SAR ADC design" (Fazel, Saeedi and Atarodi, Sections 2 and 4). Three 2-bit MSB channels sample the input in turn, each every 90 ns from the 100 MHz clock. After a channel has resolved its two MSBs the residue stays on its own array, and one of two 5-bit auxiliary arrays on the quarter-scale reference joins that channel's comparator at its other input to resolve the five LSBs. Each sample therefore sees one comparator offset and no residue amplifier. At enable the logic trims the three comparators at once by a successive search with a majority of eight decisions per step.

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
                 --> kit buffers --> TRACK, TIE, HRST, UP/DN, T[4:0], APPLY, S_H/S_U/S_D, CEN, ARST, U/D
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
| EN | in | high to run, low for power-down (asynchronous) |
| DOUT[6:0] | out | straight binary code |
| DVALID | out | high for one clock with each new code, every third clock |
| DCH[1:0] | out | channel that converted the code |
| READY | out | high from the first calibrated code until EN falls |

## Results

The analog figures below come from transistor-level simulations of the schematic with estimated wire loads (no block is drawn yet), and the logic figures from the RTL in Icarus, where a self-checking testbench drives the logic through a behavioural model of the comparators and arrays. Rows not yet met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

| Row | Figure | Limit | tt | slow_hot | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| codes_tt, codes | worst code error over 32 levels at code centres, after calibration | at most 1 LSB | 1 | 1 | 1 | 1 | schematic | met |
| enable_to_code | EN to the first calibrated code, same run | at most 1.5 us | 0.789 | 0.789 | 0.789 | 0.789 | schematic | met |
| power | analog, interface buffers and references at 33.3 MS/s | at most 1.5 mW (tt) | 0.236 | 0.200 | 0.195 | 0.295 | schematic | met at tt, other corners reported |
| powerdown | supply and reference current with EN low, CLK running | at most 5 uA (fast_hot) | | | | 1.32 | schematic | met |
| sampler_startup | track phases until the boosted gate settles | at most 2 | 1 | 1 | 1 | 1 | schematic | met |
| array_ratio | MSB B step against 16 auxiliary LSB steps, loads connected | within 0.2 LSB | +0.004 | -0.165 | -0.173 | +0.174 | schematic | met |
| logic_bench, logic_reset | testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | RTL in Icarus | met |
| trimmed_offset, trim_range | worst offset after the trim search, smallest margin of the untrimmed offset to the trim range (10 samples) | at most 0.5 LSB, at least 0 mV | 0.632, 10.0 | 0.666, 15.1 | 0.680, 15.2 | 0.697, 1.6 | schematic (the rows need the extracted slice) | pending |
| sndr, sfdr, dnl, agreement | model figures | 39 dB, 50 dBc, 0.5 LSB, 1 LSB | | | | | model | pending |
| logic_power, logic_leakage, routed, slack | routed logic | 1.5 mW, reported, 0, 0 ns | | | | | flow | pending |

Every figure comes from the benches of `signoff run signoff/mocspan.toml` as CI runs it (`make test`), at the corners of the locked limits. At tt, 2 of the 32 levels convert one code low and the rest exactly, and at slow_cold 10 levels come out one code low. The rotation of channels and auxiliary arrays in the typical conversion run is plotted in `doc/plots/rotation.png`, and its code errors in `doc/plots/code_errors.png`.

## Using the repository

You need the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the logic and runs the conversion bench at the typical corner |
| `make test` | what CI runs: netlists, logic build, Python tests, the logic testbench and `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/mocspan.toml BENCH --corner CORNER` | one bench at one corner while you design |

The repository holds the leaf cells as xschem schematics (`xschem/`), the slice, channel and top level as SPICE (`spice/`), the logic in SystemVerilog (`rtl/`), benches (`benches/`), the measurement code (`mocspan/`), tests (`tests/`), the sign-off configuration (`signoff/`) and the documents (`doc/`).

The design review of the plan, with each failing case, its fix and the bench that covers it, is in `doc/design_review.rst`, and every design failure met so far, with its cause and fix, is in `doc/failures.md`. The plots in `doc/plots/` are generated by `python3 -m mocspan.plots RUN_FOLDER` from a conversion run and name that run.

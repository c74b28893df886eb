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

Every figure below comes from a transistor-level simulation of the schematic (no block is drawn yet), made by the run named beside it. Rows not yet met, and every part not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

## Using the repository

You need the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the logic and runs the conversion bench at the typical corner |
| `make test` | what CI runs: netlists, logic build, Python tests, the logic testbench and `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/mocspan.toml BENCH --corner CORNER` | one bench at one corner while you design |

The repository holds the leaf cells as xschem schematics (`xschem/`), the slice, channel and top level as SPICE (`spice/`), the logic in SystemVerilog (`rtl/`), benches (`benches/`), the measurement code (`mocspan/`), tests (`tests/`), the sign-off configuration (`signoff/`) and the documents (`doc/`).

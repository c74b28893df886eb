# Mocspan datasheet

Mocspan is a 7-bit, 33.3 MS/s pipelined SAR analog-to-digital converter on SKY130 for the receive channel of a wearable ultrasound patch. It runs from one 1.8 V supply (1.62 to 1.98 V) over 0 to 70 C and converts a single-ended input of 0 to 1.0 V, ratiometric to VREF1. The channel is powered only for each echo frame, so the converter trims its own comparators at enable and delivers calibrated codes within 1.5 us.

Three 2-bit MSB channels sample the input in turn, each every 90 ns from the 100 MHz clock. After a channel has resolved its two MSBs, the residue stays on its own array, and one of two 5-bit auxiliary arrays on the 0.25 V reference joins that channel's comparator at its other input to resolve the five LSBs. Each sample therefore sees one comparator offset and no residue amplifier. The technique follows "Pipelining method for low-power and high-speed SAR ADC design" (Fazel, Saeedi and Atarodi, Sections 2 and 4).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), analog and logic |
| VIN | in | 0 to 1.0 V, sampled on the channels' top plates |
| VREF1 | in | 1.0 V, MSB arrays and the mid-scale divider |
| VREF2 | in | 0.25 V, auxiliary arrays and trim banks |
| CLK | in | 100 MHz, 1.8 V CMOS |
| EN | in | high to run, raised once VDD is within its range and VREF1 and VREF2 have settled, and low for power-down (asynchronous) |
| DOUT[6:0] | out | straight binary code |
| DVALID | out | high for one clock with each new code, every third clock |
| DCH[1:0] | out | channel that converted the code |
| READY | out | high from the first calibrated code until EN falls |

Drive VIN from a source of 50 ohm or less, and VREF1 and VREF2 from sources of 10 ohm or less. The IP holds its own decoupling on VREF1 (10 pF), VREF2 (5 pF) and the mid-scale node (2 pF).

## Operation

### Start-up and calibration

Raise EN while CLK runs, and only once VDD is within 1.62 to 1.98 V and VREF1 and VREF2 have settled, because the search trims each comparator at the supply that it sees. A search that runs while the supply ramps, for example with EN tied to VDD, leaves a trim that fails the code-error limit until EN falls and rises again. EN switches the mid-scale divider on at once, and after a two-stage synchroniser the logic ties every channel's top plate and every hold node to mid-scale for 16 clocks while the divider settles. The logic then trims the three comparators at once by a successive search of five steps, ten clocks each, with a majority of eight decisions per step (a 4-4 tie clears the trial bit). The first calibrated code follows, and READY rises with it.

| Stage | Clocks | Time |
|---|---|---|
| Synchroniser and clock gate | 3 | 30 ns |
| Tied wait for mid-scale | 16 | 160 ns |
| Trim search, 5 x (2 tie + 8 decisions) | 50 | 500 ns |
| First conversion and output register | 10 | 100 ns |
| Total | 79 | 790 ns |

Dropping EN at any time clears the logic, stops the comparators in reset and opens the divider. The trim codes are lost, so every frame starts with its own search.

### Conversion

Sample s uses channel s mod 3 and auxiliary array s mod 2. A channel tracks VIN for one clock and samples it at a rising edge, resolves bit 6 and bit 5 against its own hold node, and then has its comparator's other input switched to the auxiliary array for bits 4 to 0. Comparators evaluate while CLK is high, and every switch that loads a reference moves while CLK is low. DOUT is registered one clock after bit 0, 8.5 clocks after the sampling instant, and DVALID is high for that clock with DCH naming the channel.

The search leaves each comparator up to one trim step short of its trip, so in conversion one more trim unit of half a step moves with the others (HALF) and centres the remainder to plus and minus half a step.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 9d2031f, unless a row says otherwise. Transistor figures simulate each comparator slice as the extraction of its drawn layout and the other blocks as schematics with estimated wire loads. Model figures come from the real-number model around the same logic, with its parameters from block simulations at the same corner. Limits are the specification's.

| Parameter | Condition | Limit | tt | slow_hot | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 7 bits | | | | |
| Sample rate | 100 MHz clock | | 33.3 MS/s | | | | |
| Code error | 32 DC levels at code centres, each applied for one sample in bit-reversed order, after calibration | at most 1 LSB | 1 | 1 | 1 | 0 | extracted slice |
| Enable to first code | EN rising to the first DVALID with READY | at most 1.5 us | 0.789 | 0.789 | 0.789 | 0.789 | extracted slice |
| Analog power | 33.3 MS/s, analog blocks, interface buffers and references | at most 1.5 mW at tt | 0.287 | 0.242 | 0.237 | 0.357 | extracted slice |
| Model against transistors | same 32 levels | at most 1 LSB | 1 | 1 | 1 | 0 | model |
| SNDR | -1 dBFS, 601 cycles in 4096 samples, worst of 10 mismatch samples | at least 39 dB | 41.05 | 40.93 | 40.75 | 39.50 | model with offsets from the extracted slice |
| SFDR | same record, fs/3 spur included | at least 50 dBc (stretch) | 46.3 | 46.5 | 46.2 | 43.6 | model |
| DNL | worst over 100 mismatch draws, worst of 10 samples | within 0.5 LSB (stretch) | 0.77 | 0.77 | 0.82 | 0.77 | model |
| Logic power | routed logic at 100 MHz (mW) | at most 1.5 mW | 1.277 | | | | routed logic, typical Liberty corner |
| Total power | analog and logic at tt (mW) | at most 1.5 mW | 1.564 | | | | |
| Power-down current | EN low, CLK running | at most 5 uA at fast_hot | | | | 1.44 | extracted slice |
| Logic leakage | fast Liberty corner (uA) | reported | 0.0039 | | | | routed logic |

At three corners some levels above mid-scale convert one code low (4 levels at tt, 14 at slow_hot and 8 at slow_cold), and fast_hot converts each of these levels exactly. A level held over successive samples reads one code low more often, at fast_hot too. The total power misses the specification's 1.5 mW by the logic's share, and SFDR and DNL miss their stretch limits. Each open item is listed in the project's open-item list with its best figure.

## Offsets

The trim search runs at every enable and leaves each comparator within plus and minus half a trim step on its hold node. The table gives the offsets after calibration over the 10-sample mismatch run (30 slices at each corner) beside the untrimmed spread that the trim removes.

| Figure (mV unless stated) | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator noise, .noise estimate (mV rms) | 0.26 | 0.28 | 0.22 | 0.36 |
| untrimmed offset, mean (systematic part) | +4.7 | +3.3 | +2.6 | +9.0 |
| untrimmed offset, standard deviation over 30 slices | 3.9 | 3.8 | 3.8 | 4.9 |
| trim range margin, smallest | 14.2 | 19.3 | 19.1 | 6.3 |
| offset after calibration, mean of each slice's worst | 1.58 | 3.09 | 3.02 | 2.10 |
| offset after calibration, largest | 4.12 | 5.64 | 5.18 | 4.31 |
| offset after calibration, largest (LSB) | 0.528 | 0.723 | 0.663 | 0.552 |

The worst offset after calibration misses the specification's 0.5 LSB (3.9 mV) at every corner in at least one sample. The worst cases are LSB decisions with INN on an auxiliary array at the low or high end of the LSB phase's common mode, which read up to about 5 mV above the trim found on the hold node.

## Power

The analog power is measured on transistors over the 900 ns after READY, and the logic's from the routed logic at the typical Liberty corner with the activity of the logic testbench.

| Block | Supply | tt (mW) | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| analog blocks, interface buffers | VDD | 0.173 | 0.139 | 0.130 | 0.231 |
| MSB arrays and mid-scale divider | VREF1 | 0.112 | 0.101 | 0.104 | 0.124 |
| auxiliary arrays and trim banks | VREF2 | 0.002 | 0.002 | 0.002 | 0.002 |
| analog total | | 0.287 | 0.242 | 0.237 | 0.357 |
| sequencer | VDD | 0.517 | | | |
| msb_sar, three | VDD | 0.101 | | | |
| lsb_sar, two | VDD | 0.200 | | | |
| offset_search, three (clock gated after READY) | VDD | 0.0003 | | | |
| code_output | VDD | 0.069 | | | |
| clock tree | VDD | 0.364 | | | |
| other logic | VDD | 0.025 | | | |
| logic total | | 1.277 | | | |
| converter total | | 1.564 | | | |

The logic takes four fifths of the total, mostly the clock pins of its 143 flip-flops and its clock tree, so the converter misses the specification's 1.5 mW by 0.064 mW.

## Power-down and start-up

With EN low the clock is gated at the first input gate, every comparator stops in reset, the mid-scale divider opens and every driver parks at VSS. The supply and reference current then reads 1.44 uA at fast_hot with CLK running, against the specification's 5 uA, and the routed logic's leakage adds 0.0039 uA at the fast Liberty corner.

At enable the bootstrapped sampler starts from a discharged capacitor and settles in 1 track phase at every corner (at most 2 allowed), and the first calibrated code follows EN by 0.789 us. No block has a feedback amplifier, so no stability figure applies.

## Area

Area is reported only. The drawn comparator slice measures 56.8 um by 318.8 um (18,090 um2), and the converter holds three. The routed logic takes 8,986 um2 of cells on a die of 149.7 um by 149.7 um at 35% core utilisation. The other blocks are not drawn yet.

## Plots

Each plot but the last is generated by `python3 -m mocspan.plots` from the run folders of the same CI run and names its run folder in its title. The drawn slice is plotted from its built GDS by `mocspan/layout_plot.py`.

![Transfer at the 32 levels, transistors and model](plots/transfer.png)

![Model spectrum](plots/spectrum.png)

![Model DNL and INL](plots/linearity.png)

![Offsets before and after the trim](plots/offsets.png)

![Rotation of channels and auxiliary arrays](plots/rotation.png)

![Drawn comparator slice](plots/slice_layout.png)

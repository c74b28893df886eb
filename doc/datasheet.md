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
| EN | in | high to run, low for power-down (asynchronous) |
| DOUT[6:0] | out | straight binary code |
| DVALID | out | high for one clock with each new code, every third clock |
| DCH[1:0] | out | channel that converted the code |
| READY | out | high from the first calibrated code until EN falls |

Drive VIN from a source of 50 ohm or less, and VREF1 and VREF2 from sources of 10 ohm or less. The IP holds its own decoupling on VREF1 (10 pF), VREF2 (5 pF) and the mid-scale node (2 pF).

## Operation

### Start-up and calibration

Raise EN while CLK runs. EN switches the mid-scale divider on at once, and after a two-stage synchroniser the logic ties every channel's top plate and every hold node to mid-scale for 16 clocks while the divider settles. The logic then trims the three comparators at once by a successive search of five steps, ten clocks each, with a majority of eight decisions per step (a 4-4 tie clears the trial bit). The first calibrated code follows, and READY rises with it.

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

RESULTS

## Offsets

OFFSETS

## Power

POWER

## Power-down and start-up

POWERDOWN

## Area

AREA

## Plots

PLOTS

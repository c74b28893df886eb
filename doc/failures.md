# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that went in.

## Comparator

**No decision at slow_cold.** A `pfet_01v8` input pair at L = 0.5 um never decided at 0.625 V at slow_cold. Its |Vt| is about 1.0 V at ss and 0 C, against 0.995 V of source-gate voltage. The pair now uses L = 0.15 um (|Vt| about 0.82 V) at W = 22 um.

**Offset of a low-Vt pair.** A `pfet_01v8_lvt` pair fixed the headroom but gave an offset sigma of 11.2 mV, because its Vt matching is about twice as poor as the regular device's. The regular PMOS at L = 0.15 um was kept.

**Latch mismatch.** Minimum cross-coupled devices (1.5 um and 1 um) left an offset sigma of 6.2 to 6.7 mV. Widening them to 4 um and 3 um brought it to 4.9 mV over 30 samples at tt.

**Noise operating point.** At the balanced DC point of the evaluating StrongARM the input pair sits in triode, which made the .noise gain meaningless. The noise bench now holds the integration nodes at VDD/3 through large inductors while the clock is high.

**Wider input pair against the common mode.** The trimmed offset missed at slow_hot because the comparator's offset moves with the LSB phase's common mode. A pair of 44 um instead of 22 um cut the comparator bench's offset sigma from 4.91 to 3.71 mV, and the spread of its change over plus and minus 117 mV of common mode from 1.27 to 0.89 mV. In the calibration bench at slow_hot the worst trimmed offset still grew from 0.705 to 0.780 LSB, with 6 of 10 samples over 0.5 LSB. The trip at the high common mode sat 0.74 mV above the low one on average over the 30 slices, and up to 4.4 mV in one sample, so the smaller random part did not show in the worst case. The cause of that shift was not traced, and the 22 um pair was kept.

## Trim bank

**Swapped trim logic.** The XOR's upper PMOS gates had APPLY and its complement exchanged, so bit-0 plates never moved and code 0 gave no shift. The trim bench showed it and the gates were corrected.

**MIM unit below the rule.** A 1.12 um unit meant for 2.5 fF simulated as 3.2 fF, because the kit model grows each side by 0.15 um. The smallest legal unit (1.0 um, rule capm.1) then gave only plus and minus 22.1 mV at fast_hot (cap low). The unit is now 1.05 um, which keeps plus and minus 24 mV at cap low with a step of 1.55 to 2.0 mV over the corners.

**Kickback asymmetry in the slice.** In the first converter run every trim search ran to code 31 and the codes came out 1 to 2 LSB low. The comparator's INP sat directly on the 800 fF top plate, while INN sat on a 30 fF node behind the mux's on-resistance, so the tail's kickback moved INN about 20 mV more than INP during the decision and the search ran out of range. A copy of the mux's conducting branch (the leaf cell `gate_match`) now sits between TOP and INP, so both gates see the same resistance and local capacitance, and the in-situ offset at tt fell to about 7 mV, inside the trim range.

**Truncated search.** The search keeps a trial bit on a majority of low decisions, so it ends one step short of the trip and every trimmed offset lay between 0 and +1 trim step (0.22 LSB at tt). With the LSB decisions seeing about 2 mV more on INN, the conversion at tt put 2 of 32 levels one code low, and the count changed with saved nodes and the step cap. One more 1.30 um unit now moves from VSS to VREF2 with APPLY in conversion only, driven by the logic's HALF output, which centres the residual. The calibration bench measures this unit at 0.48 to 0.49 of a trim step, and all 32 levels at tt convert exactly. The MSB array's dummy plate shrank from 3.504 um to 3.203 um to take the new unit's 4.2 fF.

## Sampler

**Ron at slow_cold.** A 2 um switch gave 653 ohm at 1.0 V and slow_cold, since the body effect was underestimated. The switch was widened to 2.4 um (543 ohm).

**Overstress at the start of tracking.** The bottom plate of the bootstrap capacitor floated while the switch gate charged, swinging to -0.33 V and putting 2.31 V across one device. The bottom plate is now released one buffer delay later through a 2 um switch, which limits the excursion to -0.16 V.

## Mux

**On-resistance near mid-scale.** Regular-Vt transmission gates measured 1.2 to 3.6 kohm at slow_cold, because near 0.5 V the PMOS has less gate drive than its threshold. Low-Vt NMOS now carry the signal.

**Turn-on charge on the auxiliary node.** Connecting a branch to a floating node at VCM moved it by 7 to 12 mV (1 to 1.6 LSB). An auxiliary array meets that charge after its reset opens, while H was connected before its reset opened, so the LSB decisions would have seen an offset that the trim does not remove. The logic now opens the H branch for the clock before each release of H and closes it half a clock after, exactly as an auxiliary array is connected, so both inputs take the same charge and the trim search removes it.

## MSB array

**Low-Vt PMOS length.** The plate drivers were drawn as `pfet_01v8_lvt` at L = 0.15 um, which has no model in the kit (its shortest length is 0.35 um), and ngspice stopped with "could not find a valid modelname". The drivers are now 8 um and 4 um at L = 0.35 um.

**A step at cap high (open).** The steps bench measures the A step 0.31 LSB short of 32 auxiliary steps at slow_cold, against +0.02 LSB at tt, because the 31 small trim units on TOP grow faster than the array units at cap high. With the truncation fixed, slow_cold still converts levels 86, 90 and 94 one code low. The fix must reduce the share of small units on TOP, or give the auxiliary node the same share, and is not done yet.

## Auxiliary array and hold node

**Load on the auxiliary node.** The array-steps bench measured 76 fF of comparator gate, mux junctions (all three slices) and routes on the auxiliary node instead of the 50 fF that 25 fF units leave room for, so the node was 33 units and the LSB 3% short (0.5 LSB of ratio error at tt and 0.85 LSB at fast_hot). The auxiliary unit is now 38.2 fF, so 30 units and the measured load make 32 units and one unit is exactly VREF2/32. The hold node follows with 30 of these units and one 25 fF unit. The measured auxiliary steps are now within 0.01 LSB at tt.

**Unequal input nodes.** With 38.2 fF auxiliary units the auxiliary node and H were 1.22 pF while TOP stayed at 800 fF, so the comparator's inputs no longer floated on equal capacitance. The MSB array now uses the same 38.2 fF unit, with a dummy of two units and a 29 fF plate, so TOP, H and the auxiliary node are all 32 units (1.22 pF). The trim units grew from 1.05 um to 1.30 um to keep plus and minus 24 mV on the larger node. The measured MSB steps are within 0.03 LSB at tt.

**One LSB low at tt.** After the nodes were equal, every code but 0 still came out one LSB low. The kick on INN, read in the conversion run at each decision, was 6 to 9 mV smaller on the H path than on an auxiliary path at the same common mode. An auxiliary array's bottom plates reach VSS or VREF2 through its driver switches, while H's plates were tied straight to VSS, so H looked stiffer to the fast kick and the trim found on H did not hold for the LSB decisions. Each of H's unit groups now reaches VSS through a copy of its auxiliary driver pair, and the 32 levels at tt convert with no error.

**Ratio at cap high.** The first full sign-off run measured the MSB B step against 16 auxiliary steps at -0.202 LSB at slow_cold, against 0.2 LSB, while tt gave -0.026 and fast_hot +0.143. The trim bank's small units grow faster than the 38.2 fF units between cap corners, because the kit's MIM model widens each side by a fixed amount, so TOP gains relative to the auxiliary node at cap high. The dummy plate on TOP was cut from 29 fF to 26.7 fF, which centres the error between the corners: +0.004 LSB at tt, -0.173 at slow_cold and +0.174 at fast_hot.

## Reference

**Divider ratio.** A 40 um EN switch (22 ohm) moved VCM by 1.1 mV. It was widened to 160 um, which leaves 0.27 to 0.35 mV.

## Logic and cosimulation

**ngspice hang with a wide port.** ngspice 45's Icarus interface passes one 32-bit word per Verilog port and looped forever on an 80-bit output. The cosimulation wrapper has five output ports of at most 32 bits. The SPICE side keeps one input and one output vector.

**Bridge allocation.** One `dac_bridge` with 80 outputs stopped ngspice 45 at parse time with a realloc error. The outputs are split over six bridges.

**Unknown-value check.** Icarus 13's `$isunknown` returned 1 on the 80-bit output concatenation while every bit was 0. The testbench reduces the vector with XOR and compares with `1'bx`.

**Rotation arithmetic ahead of the falling edge.** In the first routed logic the channel positions were decoded from the rotation count in the same half clock as the falling-edge registers, which gave a 6.5 ns path and -1.96 ns of setup slack at the slow corner. The positions are now registered on the rising edge, with reset values equal to count zero.

**HRST and ARST outputs.** Each of these outputs is the OR of a rising-edge and a falling-edge register, and the clock tree (0.99 ns), clock-to-output (0.80 ns) and an or2 (0.50 ns) missed the 2.1 ns output budget by 0.19 ns. Async-set flops with a nand2 were slower still (-0.47 ns), because their clock-to-output is 1.1 ns. The joins are now inverters and nand2_4 cells, ARST takes one gate less through a register that holds its block's inverse, and the start-up registers are clock gated once conversion is warm, which let the tool build a smaller tree. The slack is now +0.116 ns.

**Logic power against the plan.** The routed logic took 1.83 mW where the plan allowed 0.65 mW, because 150 flip-flops at 100 MHz spend 0.54 mW on their clock pins alone before a 0.6 mW tree. Gating the start-up registers brought the tree from 17 to 9 buffers, and annotating every pin from the routed netlist run beside the testbench replaced propagated activity, which gives 1.277 mW. The converter's total stays 0.064 mW over 1.5 mW.

**Model start in Verilator.** The Verilator build of the model gave other codes than Icarus when EN started at 0, because no falling edge reset the logic, and Icarus had taken EN going from X to 0 as one. A run now pulses EN at time 0.

## Calibration bench

**Step control without the logic.** The measurement deck has no XSPICE device, so ngspice kept its default trtol of 7, while the search and the conversion run at 1. The trips then moved by up to 3 mV and brackets crossed. Both decks now set trtol to 1.

**Enable in the measurement deck.** The first measurement deck raised EN at 52 ns, as the search does, so the comparator clocks were gated and VCM was still charging for the first samples. EN is now high from the start there.

**Noise held in the sample.** Noise coupled onto TOP is held from the instant TOP is released, which would have given every decision of a search step one common noise value. The coupling is gated off from the falling edge before each release until 1.5 ns before the first decision. The first reading of the trim shift fell just after the gate opened and gave steps of 1.53 to 1.77 mV on three identical slices; it is now read 1.9 ns after APPLY rises, where the three agree at 1.73 mV.

**Trip that moves with history.** At tt, 4 of 10 mismatch samples stopped with a crossed bracket, always for slice 1 with INN on its array at mid-scale. In each, the last middle sample, the only one that follows a high sample rather than a low one, decided against an earlier sample 0.75 to 1.5 mV away, so the trip moves with the slice's history by about that much. The cause is not found yet. A crossed bracket is now reported as that spread and counts at its farther end in the worst trimmed offset.

**Noise of one corner at all four.** The search deck sized its comparator noise source from the noise bench's typical figure (0.26 mV rms) at every corner, while the .noise estimate reads 0.22 mV at slow_cold and 0.36 mV at fast_hot. The calibration bench now runs the comparator's .noise deck at its own corner first and sizes the source from it.

**Search against the step control.** With the conversion's trtol raised from 1 to 7 (`set xtrtol=7`), the search deck at tt ran 30% faster, but two of three slices ended one trim code away and TOP less H at release moved by 0.2 mV. The decks keep trtol at 1.

## Slice layout

**Slow comparator after extraction.** The first drawn comparator ran every internal node (DP, DN, XP, XN, TAIL) on long metal3 columns with VSS shields on both sides, which put 24 to 28 fF on each where the schematic had 1 fF. With the extracted slice, 1 mV took 3.3 ns to decide at slow_cold against the 2.8 ns budget, and the 1.5 fF difference between the two halves gave an 11 mV trip. The comparator was redrawn as one half mirrored about its axis, with cross-coupled pairs swapping tracks at the axis and no shields on its internal nodes. The nodes now carry 6.9 to 8.1 fF, the halves agree within 0.1 fF, and 1 mV is decided in 1.62 ns at slow_cold.

**Outputs facing GATEP.** With the comparator upside down above the mux and gate_match above it, the comparator's OUTN track faced gate_match's OUT line across the 3 um gap and coupled 0.31 fF onto GATEP (0.14 fF at a 6 um gap). Both OUT pins now face the comparator's inputs from below, and its clock and outputs face the trim bank's control lines, so no clock or output couples more than 0.004 fF onto an input.

**Load on the auxiliary node.** The first slice drew the mux's three branches stacked 59 um high and ran INN beside the whole stack, which gave INN 62 fF and each mux input 12 fF. The auxiliary node then carried about 185 fF of load beside its 30 switched units, where 76 fF was planned, so its LSB came out 2.1% short and `array_ratio` read -0.31 LSB at tt. The mux and gate_match were redrawn with their branches side by side (OUT 4.8 fF, inputs 4.4 to 4.7 fF), and the comparator's inputs got their own short tracks beside the comparator column (INN 14.6 fF). The remaining load, measured by the steps bench as 2.46 units of the 38.2 fF unit, was absorbed by growing the common unit to 4.70 um (47.0 fF), so 30 units and the load make 32 units again. The trim units grew from 1.30 to 1.40 um to keep their share of the larger node, and the MSB dummy plate shrank to 1.60 um so TOP is 32 units with the extracted routes.

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and two more cases came from a second reading of the plan. Each case below was worked through the plan with concrete numbers. The table keeps the failing case, its severity, the fix that went into the design, and the bench or run that covers it. A case whose part is not built yet names the part and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With INN on VCM for the MSBs and the search but on a floating auxiliary array for the LSBs, the input pair's kickback (3 to 16 fC) was cancelled by the trim for one set of decisions only, leaving about 1 LSB of DNL at codes 31/32, 63/64 and 95/96.
     - serious
     - Each comparator has its own hold node H, released with TOP, so both inputs float on equal capacitance (32 units, 1.22 pF, for TOP, H and the auxiliary node) in every decision and VCM never feeds an evaluating comparator. The mux's turn-on charge is matched too: the H branch opens for the clock before each release of H and closes after it, as an auxiliary array is connected after its reset opens. A copy of the mux's conducting branch (``gate_match``) sits in front of INP, so both gates see the same resistance and local capacitance when the tail kicks them, and H's bottom plates reach VSS through copies of the auxiliary drivers, so H and an auxiliary node meet the kick with the same impedance.
     - calibration bench: trimmed offset with INN on H and on an auxiliary array, and their difference; convert bench codes rows at every corner.
   * - R2
     - The search tied TOP through a small switch instead of the sampler, so the bootstrapped switch's turn-off pedestal (0.8 to 1.5 LSB) was never trimmed.
     - serious
     - TIE is an identical replica of the sampler from VCM, released at the same edge. The pedestal's change over the input range is a budget line.
     - sampler bench prints the pedestal at 0, 0.5 and 1.0 V; convert levels include codes 0 and 127.
   * - R3
     - At slow_hot VCM needed 110 ns alone and 24 to 29 ns with its loads, and the first tie dipped it by about 41 mV, forcing trim bit 4 wrong.
     - serious
     - Divider of two 5 kohm switched by EN directly. TIE, the H reset and the auxiliary resets are held for 16 clocks after the synchroniser, and TOP and H are released together from one node.
     - convert and calibration benches start from power-down with zero initial conditions; the calibration bench prints VCM and INP-INN at the first release.
   * - R4
     - A capacitive trim on the StrongARM's integration nodes moves the offset by (dC/C) x Id/gm, which changes 3.5x over the corners and 3x over the LSB common mode.
     - serious
     - The trim bank sits on INP as 31 units switched between VSS and VREF2 after the sampling edge, so its shift is a capacitor ratio.
     - calibration bench: trimmed offset near 0.375, 0.5 and 0.625 V, trim step and range at every corner.
   * - R5
     - With 12.5 fF auxiliary units only 25 fF was left for the comparator gate, the muxes and the route, so the LSB came out 4% short.
     - serious
     - The plan's 25 fF units left 50 fF for loads, but the array-steps bench measured 76 fF on the auxiliary node (comparator gate, three slices' muxes, routes). Every array now uses a 38.2 fF unit, so 30 units and the measured load make 32 units, and TOP and H are trimmed to the same 32 units (1.22 pF).
     - ``steps`` bench measures every MSB and auxiliary step with the loads connected, the node totals and the non-MIM share of TOP, H and the auxiliary node; convert codes rows.
   * - R6
     - MIM moves 15 to 20% over the cap corners while parasitics do not, so with more than 3% non-MIM load code 127 moves 0.5 to 0.6 LSB.
     - serious
     - The plan held non-MIM load to 3% of each node. Measured with every load connected it is 5.7% on TOP, 4.2% on H and 6.2% on the auxiliary node at tt, so this fix is not met as written. Because every array now uses the same unit and the nodes carry similar shares, the MSB and LSB steps still track: the array_ratio row holds the MSB B step against 16 auxiliary steps within 0.2 LSB at every corner.
     - codes rows at slow corners (cap high) and fast_hot (cap low); ``steps`` bench and ``array_ratio`` row at the same corners.
   * - R7
     - A slow-corner clock-to-output of 0.76 to 0.85 ns plus the clock tree and analog-side buffers overran the first plan's 1.0 ns logic budget in the low half clock.
     - minor
     - Low half re-split as 2.5 ns logic and 2.0 ns settling. The cosimulation delays every logic output by the slow Liberty clock-to-output (0.81 ns) ahead of kit buffers.
     - flow bench slack row (not built yet).
   * - R8
     - About 130 flip-flops at 45 fJ a clock take 0.85 to 0.9 mW with tree and data.
     - minor
     - The search's registers hold still after READY; a clock gate for them is part of the flow work.
     - logic_power row (not built yet).
   * - R9
     - The fs/3 interleaving spur sits between bins of a 4096-point record, so a single-bin reading is up to 1.65 dB low.
     - minor
     - SFDR sums the spur's leaked bins.
     - unit test of the SFDR measurement (part of the model, not built yet).
   * - S1
     - Capacitor ratios read from the netlist miss the comparator gate, mux junctions and routes on each node; 40 fF extra on the auxiliary node shrinks its steps by 5% and SNDR to about 37 dB while the model still reports 40.5 dB.
     - serious
     - The model must take the steps measured at each corner with every load connected (array-steps bench), not netlist ratios.
     - ``steps`` bench at every corner and its ``array_ratio`` row (MSB B step against 16 auxiliary steps within 0.2 LSB); the model, not built yet, must read these steps.
   * - S2
     - The auxiliary top plates run to the muxes of all three slices, but wire loads lived only in the leaf cells, so the route between slices (about 40 fF) would vanish after the slice is extracted.
     - serious
     - The top level carries estimated loads for the routes between slices (Cw_auxu, Cw_auxd) and the input route, and keeps them after extraction; the arrays are trimmed with them present.
     - ``convert`` and ``steps`` benches run with these loads in the top level.

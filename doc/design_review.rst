Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and two more cases came from a second reading of the plan. Each case below was worked through the plan with concrete numbers. The table keeps the failing case, its severity, the fix that went into the design, and the bench or run that covers it. A case whose part is not built yet names the part and stands in ``signoff/pending``. The C cases come from a review of the converter at first cut, and the D cases from a review of the plan for the drawn slice.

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
     - ``flow`` bench and ``slack`` row: the flow constrains every output to 2.1 ns from its launching edge (2.5 ns less the analog side's buffer) and reads +0.116 ns at the slow corner with a 5% derate (CI run of commit 9d2031f).
   * - R8
     - About 130 flip-flops at 45 fJ a clock take 0.85 to 0.9 mW with tree and data.
     - minor
     - The search's registers and the start-up registers are clock gated once conversion runs. The routed logic still takes 1.277 mW, because the clock pins of its 143 flip-flops and a clock tree of clkbuf_16 cells cost more than the plan's 45 fJ a clock, so the converter's total of 1.564 mW misses 1.5 mW and stands in ``signoff/pending``.
     - ``flow`` bench, ``logic_power`` row and the total power goal (CI run of commit 9d2031f).
   * - R9
     - The fs/3 interleaving spur sits between bins of a 4096-point record, so a single-bin reading is up to 1.65 dB low.
     - minor
     - SFDR sums the spur's leaked bins over plus and minus 3 bins around each expected spur (harmonics, fs/3 and fs/3 plus and minus the signal, folded).
     - ``tests/test_spectrum.py``: a spur at bin 1365.33 reads its known level within 0.5 dB and more than 1 dB below its largest single bin; ``sfdr`` row of the calibration bench.
   * - S1
     - Capacitor ratios read from the netlist miss the comparator gate, mux junctions and routes on each node; 40 fF extra on the auxiliary node shrinks its steps by 5% and SNDR to about 37 dB while the model still reports 40.5 dB.
     - serious
     - The model takes the steps measured at each corner with every load connected, not netlist ratios. The conversion bench runs the steps deck at its own corner and passes every MSB and auxiliary step to the model. The calibration bench does not measure the steps, because the deck would add about 1.5 minutes to each of its 40 runs, so its model keeps the drawn ratios and the ``array_ratio`` row bounds what that leaves out.
     - ``steps`` bench at every corner and its ``array_ratio`` row (MSB B step against 16 auxiliary steps within 0.2 LSB); ``agreement`` row of the conversion bench at every corner.
   * - S2
     - The auxiliary top plates run to the muxes of all three slices, but wire loads lived only in the leaf cells, so the route between slices (about 40 fF) would vanish after the slice is extracted.
     - serious
     - The top level carries estimated loads for the routes between slices (Cw_auxu, Cw_auxd) and the input route, and keeps them after extraction; the arrays are trimmed with them present.
     - ``convert`` and ``steps`` benches run with these loads in the top level.
   * - C1
     - ``make`` ended in an error on a fresh clone although the conversion ran, because ``signoff sim`` fails while the ``agreement`` row is not measured.
     - serious
     - The ``convert`` target accepts the command's status only where every row it reports as not met is an open item in ``signoff/pending``. A failed conversion leaves every row unmeasured, and a missed met row is not pending, so either still fails the target.
     - ``make`` on a fresh clone, run by CI before ``make test``.
   * - C2
     - LSB decisions saw about 2 mV more on INN than the trim removed, and the search truncates (0 to +1 trim step), so every level off at tt lay in the top quarter and a saved node or a time-step cap changed the count.
     - serious
     - A half-step unit in the trim bank moves once with APPLY in conversion only, so the residual is centred to plus and minus half a step (D4). At tt all 32 levels now convert exactly. On the schematic slow_cold still put 3 levels (86, 90, 94) one code low. On the extracted slice (CI run of commit e63615a) the conversion bench puts 4 levels one code low at tt, 14 at slow_hot, 8 at slow_cold and none at fast_hot, all above mid-scale and all low. The calibration bench traces them to INN on an array at the high and low common mode, which reads up to +5.6 mV against the trim found on H. The cause is not found, so this case stays open (``codes_margin`` in ``signoff/pending``).
     - ``convert`` bench at every corner (levels off printed per level); ``make stepcheck`` with the time step capped at 0.05 ns gave exactly the codes of the 0.25 ns run at tt and at slow_cold (run outside CI on the extracted slice).
   * - C3
     - The untrimmed offset carried about +10 mV from the circuit around the comparators at fast_hot, so the trim spent its range on it.
     - serious
     - The calibration bench prints the mean and spread of the untrimmed offset. The systematic part is the mux's turn-on charge on H and on the auxiliary node (about +5.5 mV, both inputs alike) and the sampler pedestal on TOP (about -2 mV). It is not removed yet, because the logic has no free half clock in which to connect an array before its reset opens; a charge-compensated mux is the open fix.
     - ``calibration`` bench: untrimmed_mean_mv, untrimmed_spread_mv and trim_margin_mv at every corner.
   * - C4
     - The calibration bench stopped in 3 of 40 CI runs, disagreed with the search by 0.9 mV, and took 7.5 minutes a run.
     - serious
     - Rebuilt as two decks on the same netlist: the logic's own search, then a measurement deck in which ngspice stops before each sample and bisects every trip (INN on H, and on an array at the LSB phase's low, middle and high common mode) by moving VIN. A trip that moves with the slice's history is reported with that spread instead of stopping the run. Every one of the 40 runs of the CI run measured. On the schematic slice a run took about 3.1 minutes of one core alone at tt. On the extracted slice, with the comparator's .noise deck and the model added, a run takes 6.1 to 8.5 minutes under CI's eight parallel runs (CI run of commit 9d2031f), so the aim is not met (``ci_time`` in ``signoff/pending``).
     - ``calibration`` bench, 10 samples at every corner.
   * - C5
     - Power-down was only simulated from zero initial conditions, and EN falling or rising again was simulated nowhere.
     - serious
     - The powerdown bench runs the converter, drops EN during the trim search and measures the current after the nodes settle. ``make frames`` power-cycles the converter mid-conversion and re-enables it while CLK is high.
     - ``powerdown`` bench and row at fast_hot; ``make frames`` at tt and slow_cold, recorded in the frames document.
   * - C6
     - The 3% non-MIM rule is not met, and ``array_ratio`` sat at -0.173 and +0.174 LSB at the cap corners, because the small trim units and the array units scale differently.
     - serious
     - With the extracted slice every array unit grew to 47.0 fF (D1), so the auxiliary node's fixed load is exactly 2 of its 32 units (6.3% non-MIM). The MSB dummy plate was then set to centre the B step between the cap corners. In the CI run of commit e63615a ``array_ratio`` reads -0.140 (slow_cold), -0.107 (slow_hot), +0.028 (tt) and +0.121 LSB (fast_hot), with 0.06 LSB to spare. The A step reads -0.126, -0.117, +0.080 and +0.256 LSB, so it has no spare at fast_hot, and it stands in ``signoff/pending`` as ``a_step_spare``.
     - ``steps`` bench and ``array_ratio`` row at every corner, on the extracted slice.
   * - C7
     - The measurement code outweighed the circuits, with its own SPICE parser, and the noise source was spliced into a copy of the slice.
     - minor
     - The steps bench is a checked-in deck measuring in ``.control``; the calibration bench bisects in ``.control`` and couples its noise onto TOP from the bench's own netlist. The package went from 1980 to 1126 lines, plus 212 for the new frames bench.
     - ``pytest`` tests of the calibration and frames code; the benches themselves.
   * - D1
     - The auxiliary node has no dummy to absorb the extraction, and each fF moves ``array_ratio`` by 0.013 LSB.
     - serious
     - The common unit was resized after the first extraction to suit the node's fixed load. With the mux redrawn compact and the comparator's inputs on short tracks, the steps bench measured the load as 2.46 of the 38.2 fF units, so the unit grew from 4.218 to 4.70 um (47.0 fF) on the MSB array, the hold node and the auxiliary array, and the auxiliary node is 32.03 units at tt. The trim units grew from 1.30 to 1.40 um to keep their share, and the MSB dummy plate went from 3.203 to 1.60 um so TOP is 32 units with the extracted routes (31.92 at tt).
     - ``steps`` bench and ``array_ratio`` on the extracted slice at every corner.
   * - D2
     - Clock coupling reaches the auxiliary node from three slices but H from one.
     - serious
     - In the drawn slice the comparator's inputs have their own short metal3 tracks between VSS shields, every single-pin net (CLKC, OUTP, OUTN, the controls) ends at a port just past its block so no clock or control line crosses an input track, and the comparator's clock and outputs face the trim bank's control lines, away from gate_match and the mux. The slice bench prints the largest capacitance from CLKC, the comparator's CLKB, OUTP or OUTN to INP, GATEP, INN, H, IN_U, IN_D or ATOP: 0.0036 fF against 0.1 fF in the CI run of commit e63615a. The routes between slices stay estimated in the top level.
     - ``clock_coupling`` row of ``signoff/slice.toml`` at every corner.
   * - D3
     - The benches include the schematic slice, splice the noise source into its ``xcomp`` line and probe hierarchical names.
     - serious
     - ``slice`` is a listed leaf of ``signoff/mocspan.toml`` with its layout, in place of its six cells, so the decks take it only from the netlist that signoff supplies. ``spice/slice.spice`` lost its ``Cw`` loads, and the six cells lost their estimated wire loads. The noise source sits in the calibration bench's netlist, and the steps bench probes the flat names of the extracted slice (for instance ``xslice.xaux_pu3``).
     - ``convert``, ``calibration``, ``steps`` and ``powerdown`` benches, whose reports name the slice as extracted.
   * - D4
     - The search truncates, so the residual lies between 0 and +1 trim step (0.22 LSB at tt).
     - serious
     - One more trim unit moves from VSS to VREF2 with APPLY in conversion only (logic output HALF), which is half a code step at every corner.
     - ``calibration`` bench: half_step_in_steps (0.48 to 0.49 measured) and residual_steps per slice; ``logic_bench`` checks that HALF never moves in the search.

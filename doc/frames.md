# Power-cycled frames

The channel is powered only for each echo frame, so EN falls and rises once per frame. The frames bench runs the whole converter on transistors with its logic in d_cosim through two frames and checks that the second frame calibrates and converts as the first does.

## Sequence

The clock runs throughout, and EN is driven through 50 ohm with 100 ps edges.

| Time (ns) | Event |
|---|---|
| 52 | EN rises and the first frame starts from zero initial conditions |
| 756 to 846 | four samples at code centres (codes 0, 85, 42 and 127) |
| 937.5 | EN falls 2.5 ns into a clock high phase, while three samples are still being converted |
| 1047.5 | EN rises 2.5 ns into a clock high phase, so the and2 clock gate passes a partial pulse |
| 1756 to 1966 | eight samples at code centres (codes 0, 73, 36, 109, 18, 91, 54 and 127), which cover every pair of channel and auxiliary array |
| 2061 | end of the run |

The input steps from code 127 to code 0 while EN is low, and VCM has risen to about VREF1 by the second rise, so the tied wait must bring it back from the far side.

## Checks

Each failed check adds one to `failures`, which the bench prints with its other figures.

| Check | Rule |
|---|---|
| First calibrated code of each frame | at most 1.5 us after EN crosses VDD/2 |
| Codes of each frame | every level converted, each within 1 LSB of its own code |
| READY | low when EN rises again |
| DVALID | no pulse while EN is low |
| Partial pulse | CLKL rises within a quarter clock of the second EN rise |

A code is paired with the level present at its sampling instant, which is taken as DVALID less 8.5 clocks. The levels change 5 ns after each nominal sampling instant, so a frame that starts one clock early or late still finds each level settled.

## Running the bench

Run `make frames`. It runs `signoff sim` on the bench `frames` at tt and slow_cold at once (two ngspice processes) and fails unless each corner's log reads `failures = 0`. The run folders are `build/signoff/mocspan.sim.frames/spec/frames/CORNER/`, which hold the deck (`frames.sp`), the ngspice log (`frames.log`) and the bench's output (`command.log`).

No row reads the bench's figures, so `signoff run` does not run it. Its report only notes the bench among those that no row uses. CI therefore spends no time on it, and nothing in CI is gated by it.

## Results

These results are from the schematic with estimated wire loads.

| Corner | First frame delay (us) | Second frame delay (us) | Codes checked | Worst error (LSB) | Partial pulse (ns) | Run time (s, one core) | Run folder |
|---|---|---|---|---|---|---|---|
| tt | 0.789 | 0.784 | 4 + 8 | 0 | 1.55 | 342 | build/signoff/mocspan.sim.frames/spec/frames/tt |
| slow_cold | 0.789 | 0.784 | 4 + 8 | 0 | 0.73 | 336 | build/signoff/mocspan.sim.frames/spec/frames/slow_cold |

Both corners passed with no failed check. Every code came out exactly, and VCM was at 0.996 V (tt) and 0.995 V (slow_cold) when EN rose again.

The second frame's first code arrives 10 ns earlier than the first frame's, because the synchroniser takes the partial pulse as a clock edge. The start-up sequence is otherwise the same clock count, so the second frame keeps the same margin against 1.5 us.

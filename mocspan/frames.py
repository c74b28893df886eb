"""Power-cycled frames on transistors at one corner"""

import os
import sys
from pathlib import Path

from . import codes as codes_module, levels, waveforms
from .bench import (CLOCK, ENABLE_AT, SimulationError, analog_instance, clock_lines, deck_head, link_logic, logic_nets,
                    next_edge, run_ngspice)
from .convert import FIRST_SAMPLE_EDGE, LATENCY, LOGIC_DELAY, OUTPUTS, SAMPLE_PERIOD

FIRST_CODES = 4
SECOND_CODES = 8
OFF_CLOCKS = 11
ENABLE_LIMIT = 1.5e-6
ERROR_LIMIT = 1
EDGE = 100e-12

SAVED = ["v(en)", "v(clkl)", "v(dvalid)", "v(ready)", "v(dch0)", "v(dch1)", *(f"v(dout{bit})" for bit in range(7)),
         "v(xanalog.vcm)"]


def frame_times():
    """EN edges, each frame's nominal first sampling instant and the stop time."""
    first_sample = next_edge(ENABLE_AT) + FIRST_SAMPLE_EDGE * CLOCK + LOGIC_DELAY
    last_code = first_sample + (FIRST_CODES - 1) * SAMPLE_PERIOD + LATENCY

    # Drop EN a quarter clock into a high phase, so the comparators are cut mid-decision
    # while three samples are in flight. It rises again a whole number of clocks later,
    # also while CLK is high, so the clock gate passes a partial pulse.
    fall = next_edge(last_code) + CLOCK / 4
    rise = fall + OFF_CLOCKS * CLOCK
    second_sample = next_edge(rise) + FIRST_SAMPLE_EDGE * CLOCK + LOGIC_DELAY
    stop = second_sample + (SECOND_CODES - 1) * SAMPLE_PERIOD + LATENCY + CLOCK
    return {"enable": ENABLE_AT, "fall": fall, "rise": rise, "first_sample": first_sample,
            "second_sample": second_sample, "stop": stop}


def input_points(times, full_scale):
    """Levels of both frames and the PWL points that apply them; the input steps while EN is low."""
    first, points = levels.schedule(times["first_sample"], SAMPLE_PERIOD, count=FIRST_CODES, full_scale=full_scale)
    second, later = levels.schedule(times["second_sample"], SAMPLE_PERIOD, count=SECOND_CODES, full_scale=full_scale)
    switch = times["fall"] + CLOCK
    if not points[-1][0] < switch < later[1][0]:
        raise ValueError("frames overlap")
    joined = [*points, (switch, points[-1][1]), (switch + EDGE, later[0][1]), *later[1:]]
    return first, second, joined


def enable_source(times, vdd):
    half = EDGE / 2
    corners = [(0, 0)]
    for when, before, after in [(times["enable"], 0, vdd), (times["fall"], vdd, 0), (times["rise"], 0, vdd)]:
        corners += [(when - half, before), (when + half, after)]
    return "Venable enable_source 0 PWL(" + " ".join(f"{when:.5e} {volts:g}" for when, volts in corners) + ")"


def deck(header, netlist, vdd, vref1, vref2):
    times = frame_times()
    first, second, points = input_points(times, vref1)
    pwl = " ".join(f"{time:.5e} {volts:.6f}" for time, volts in points)
    clock = [line for line in clock_lines(vdd) if not line.startswith("Venable")]
    nets = " ".join(logic_nets())
    lines = [
        "* Mocspan power-cycled frames",
        *deck_head(header, netlist, vdd, vref1, vref2),
        '.include "logic_cosim.spice"',
        "",
        "* input levels, clock and enable through 50 ohm",
        f"Vin in_source 0 PWL({pwl})",
        "Rin in_source vin 50",
        *clock[:2],
        enable_source(times, vdd),
        *clock[2:],
        "",
        analog_instance(),
        f"xlogic clkl enl cmp0 cmp1 cmp2 {nets} {OUTPUTS.lower()} vdd 0 logic_cosim",
        "",
        "* start every comparator latch in a defined state",
        ".ic " + " ".join(f"v(xanalog.outp{k})=0 v(xanalog.outn{k})={vdd}" for k in range(3)),
        "",
        ".save " + " ".join(SAVED),
        f".tran 0.25n {times['stop']:.5e} 0 0.25n uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata frames.dat " + " ".join(SAVED),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times, first, second


def check_frame(found, applied, first_sample, start):
    """Delay, pairs of (level, code, channel) and failed checks of one frame's codes."""
    failures = []
    if not found:
        return None, [], ["no calibrated code"]
    delay = found[0][0] - start
    if delay > ENABLE_LIMIT:
        failures.append(f"first code {delay * 1e6:.3f} us after EN")
    pairs = []
    for time, code, channel in found:
        level = levels.level_at(applied, first_sample, SAMPLE_PERIOD, time - LATENCY)
        if level is None:
            failures.append(f"code {code} at {time * 1e9:.1f} ns matches no level")
            continue
        pairs.append((level, code, channel))
        if abs(code - level) > ERROR_LIMIT:
            failures.append(f"level {level} gave code {code}")
    if len(pairs) != len(applied):
        failures.append(f"{len(pairs)} of {len(applied)} levels converted")
    return delay, pairs, failures


def evaluate(table, times, first, second, vdd):
    """Figures, per-frame pairs and failed checks of one run."""
    waves = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}
    time = waves["time"]
    rises = waveforms.crossings(time, waves["en"], vdd / 2, rising=True)
    falls = waveforms.crossings(time, waves["en"], vdd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 1:
        raise waveforms.WaveformError(f"EN rose {len(rises)} and fell {len(falls)} times")

    # split the calibrated codes by frame
    found = codes_module.read_codes(waves, vdd)
    early = [entry for entry in found if rises[0] < entry[0] < falls[0]]
    late = [entry for entry in found if entry[0] > rises[1]]
    first_delay, first_pairs, first_failures = check_frame(early, first, times["first_sample"], rises[0])
    second_delay, second_pairs, second_failures = check_frame(late, second, times["second_sample"], rises[1])
    failures = [f"first frame: {text}" for text in first_failures] + [f"second frame: {text}" for text in second_failures]

    # check power-down between the frames
    if waveforms.value_at(time, waves["ready"], rises[1] - 1e-9) > vdd / 2:
        failures.append("READY still high when EN rises again")
    pulses = waveforms.crossings(time, waves["dvalid"], vdd / 2, rising=True)
    quiet = [edge for edge in pulses if falls[0] + CLOCK < edge < rises[1]]
    if quiet:
        failures.append(f"{len(quiet)} DVALID pulses with EN low")

    # measure the clock gate's partial pulse at the second rise
    clock_rises = waveforms.crossings(time, waves["clkl"], vdd / 2, rising=True)
    clock_falls = waveforms.crossings(time, waves["clkl"], vdd / 2, rising=False)
    after = clock_rises[clock_rises > rises[1] - 0.5e-9]
    if len(after) == 0 or after[0] > rises[1] + CLOCK / 4:
        failures.append("no partial clock pulse at the second EN rise")
        partial = None
    else:
        partial = clock_falls[clock_falls > after[0]][0] - after[0]

    figures = {}
    if first_delay is not None:
        figures["first_frame_delay_us"] = first_delay * 1e6
    if second_delay is not None:
        figures["second_frame_delay_us"] = second_delay * 1e6
    figures["first_frame_codes"] = len(first_pairs)
    figures["second_frame_codes"] = len(second_pairs)
    if first_pairs:
        figures["first_frame_error_lsb"] = max(abs(code - level) for level, code, _ in first_pairs)
    if second_pairs:
        figures["second_frame_error_lsb"] = max(abs(code - level) for level, code, _ in second_pairs)
    figures["restart_vcm_v"] = float(waveforms.value_at(time, waves["xanalog.vcm"], rises[1]))
    if partial is not None:
        figures["partial_pulse_ns"] = partial * 1e9
    figures["failures"] = len(failures)
    return figures, {"first": first_pairs, "second": second_pairs}, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref1 = float(os.environ.get("SIGNOFF_VREF1", "1.0"))
    vref2 = float(os.environ.get("SIGNOFF_VREF2", "0.25"))
    text, times, first, second = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref1, vref2)
    (folder / "frames.sp").write_text(text)
    link_logic(folder)

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"frames: simulating {corner} to {times['stop'] * 1e9:.0f} ns in {folder}", flush=True)
    try:
        run_ngspice(folder, "frames.sp", "frames.log")
        table = waveforms.read_table(folder / "frames.dat", SAVED)
        figures, pairs, failures = evaluate(table, times, first, second, vdd)
    except (SimulationError, waveforms.WaveformError) as error:
        print(f"frames: {error}", file=sys.stderr)
        return 1

    for frame, entries in pairs.items():
        for level, code, channel in entries:
            print(f"frames: {frame} frame level {level:3d} code {code:3d} channel {channel} error {code - level:+d}")
    for text in failures:
        print(f"frames: failed: {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

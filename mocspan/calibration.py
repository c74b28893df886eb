"""Calibration bench: the offset search and the trimmed offsets on transistors"""

import os
import re
import sys
import time as clock_time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import BITS, waveforms
from .bench import (CLOCK, FIRST_EDGE, ROOT, SimulationError, analog_instance, clock_lines, link_logic, logic_nets,
                    run_ngspice, supply_lines)

SLICES = 3
TRIM_BITS = 5
TOP_CODE = 2**TRIM_BITS - 1
SEARCH_STEPS = 5
STEP_CLOCKS = 10

# comparator input noise, from the .noise estimate of the comparator noise bench
NOISE_VOLTS = 0.26e-3

# Set trtol to 1 in both decks. ngspice lowers it to 1 wherever XSPICE devices
# sit, as in the search deck and the conversion bench, and the staircase deck,
# which has none, must decide by the same time-step control.
SOLVER_OPTIONS = ".option klu trtol=1"

# Search deck. The fifth step's decision lands 8.5 clocks after its release, and
# the stop time avoids the noise source's 10 ns breakpoints, because one that
# falls on the stop time ends the run with a timestep too small.
SEARCH_STOP = 747e-9
CODE_READ_DELAY = 2e-9
RELEASE_READ_DELAY = 2e-9
DECISION_LEAD = 2.5e-9

# staircase deck
LOGIC_DELAY = 0.81e-9
EDGE_TIME = 100e-12
INPUT_DELAY = 1e-9
ARRAY_MOVE_DELAY = 2e-9
SENSE_LEAD = 0.1e-9
READ_LEAD = 0.2e-9
FIRST_RELEASE = 2
SLICE_PERIOD = 3
ARRAY_SLICE_PERIOD = 5
ARRAY_PERIOD = 2
NOMINAL_STEP = 2 * 0.78e-3
AUX_UNITS = 15
AUX_TOTAL_UNITS = 32
COARSE_HALF_WIDTH = 5e-3
COARSE_LEVELS = 3
FINE_LEVELS = 3
# The search keeps a trial bit while most decisions are low, so the trimmed trip
# lies up to one step above VCM. Centre the staircases half a step up.
SEARCH_BIAS = NOMINAL_STEP / 2
CHECK_MARGIN = 1e-3

# Repeated decisions on H. A decision within about 30 uV of the trip can flip
# with TOP and H unchanged, because the simulator's own error then decides it.
REPEATS = 6
MEMORY_HALF_WIDTH = 5e-3
MEMORY_LEVELS = 9
MEMORY_OVERLAP = 0.1e-3

ARRAY_OF_SLICE = (0, 1, 0)
ARRAY_KINDS = {"array_mid": 0, "array_low": -1, "array_high": 1}
STAIRCASE_KINDS = ("trimmed", "array_mid", "array_low", "array_high")
TRIMMED_KINDS = STAIRCASE_KINDS
STEP_KINDS = ("untrimmed", "code0", "code31")


class MeasurementError(ValueError):
    pass


# Slice copy with a noise source

def noisy_slice(text):
    """Slice subcircuit with a seeded Gaussian source in series with the comparator's INP."""
    pattern = re.compile(r"^(xcomp\s+)(\S+)(\s)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError("slice netlist has no single comparator instance")
    node = found[0][1]
    text = pattern.sub(rf"\g<1>{node}_NOISY\g<3>", text)
    source = ("* Comparator input noise. Devices are silent in transient, so this source stands for\n"
              "* the .noise estimate of the comparator, one Gaussian value per clock, changing\n"
              "* at the falling edge while the comparator is in reset.\n"
              f"Vnoise {node}_NOISY {node} TRRANDOM(2 10n 0 {{noise_sigma}} 0)\n")
    return re.sub(r"^(\.ends)", source.replace("\\", "\\\\") + r"\1", text, count=1, flags=re.IGNORECASE | re.MULTILINE)


def includes(header, netlist):
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        '.include "slice.spice"',
        f'.include "{ROOT}/spice/channel.spice"',
        f'.include "{ROOT}/spice/mocspan_analog.spice"',
    ]


# Search deck

def slice_node(k, name):
    return f"xanalog.xchannel{k}.{name}" if name == "top" else f"xanalog.xchannel{k}.xslice.{name}"


RELEASE_NODES = ("top", "h")


def search_saved():
    saved = ["v(ready)", "v(tie0)", "v(xanalog.vcm)"]
    for k in range(SLICES):
        saved += [f"v({slice_node(k, name)})" for name in RELEASE_NODES]
        saved += [f"v(t{k}_{bit})" for bit in reversed(range(TRIM_BITS))]
    return saved


def search_deck(header, netlist, vdd, vref1, vref2, noise=NOISE_VOLTS):
    nets = " ".join(logic_nets())
    outputs = "dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dch1 dch0 ready"
    saved = search_saved()
    lines = [
        "* Mocspan calibration: offset search",
        *includes(header, netlist),
        '.include "logic_cosim.spice"',
        "* comparator input noise in V rms, an estimate from .noise at tt (no device noise in transient)",
        f".param noise_sigma={noise:.4g}",
        "",
        *supply_lines(vdd, vref1, vref2),
        "",
        "* input at mid-scale, clock and enable through 50 ohm",
        f"Vin in_source 0 {vref1 / 2}",
        "Rin in_source vin 50",
        *clock_lines(vdd),
        "",
        analog_instance(),
        f"xlogic clkl enl cmp0 cmp1 cmp2 {nets} {outputs} vdd 0 logic_cosim",
        "",
        ".save " + " ".join(saved),
        SOLVER_OPTIONS,
        f".tran 0.1n {SEARCH_STOP:.4e} 0 1n uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata search.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_trim_codes(waves, vdd, when):
    """Trim code of each slice from the logic's T outputs at time when."""
    codes = []
    for k in range(SLICES):
        code = 0
        for bit in range(TRIM_BITS):
            level = float(waveforms.value_at(waves["time"], waves[f"t{k}_{bit}"], when))
            if abs(level - vdd / 2) < vdd / 4:
                raise MeasurementError(f"T{k}_{bit} undecided at {when:.3e} s")
            code |= int(level > vdd / 2) << bit
        codes.append(code)
    return codes


def search_releases(waves, vdd):
    """Falling edges of TIE, one per search step."""
    edges = waveforms.crossings(waves["time"], waves["tie0"], vdd / 2, rising=False)
    if len(edges) < SEARCH_STEPS:
        raise MeasurementError(f"TIE falls {len(edges)} times, expected {SEARCH_STEPS}")
    return [float(edge) for edge in edges[:SEARCH_STEPS]]


def decided(release):
    """A time just after a search step's decision, from its release."""
    return release + (STEP_CLOCKS - 1.5) * CLOCK + CODE_READ_DELAY


def final_codes(waves, vdd):
    """Codes after the last search step; they must hold until the end of the record."""
    when = decided(search_releases(waves, vdd)[-1])
    codes = read_trim_codes(waves, vdd, when)
    if read_trim_codes(waves, vdd, float(waves["time"][-1])) != codes:
        raise MeasurementError("trim codes still move after the last search step")
    return codes


def first_release(waves, vdd, delay=RELEASE_READ_DELAY):
    """VCM and TOP - H of each slice, delay after the first falling edge of TIE.

    H stands for INN here, because the mux holds INN off H across the release.
    """
    edges = waveforms.crossings(waves["time"], waves["tie0"], vdd / 2, rising=False)
    if len(edges) == 0:
        raise MeasurementError("TIE never falls")
    when = edges[0] + delay
    vcm = float(waveforms.value_at(waves["time"], waves["vcm"], when))
    differences = [float(waveforms.value_at(waves["time"], waves[f"top{k}"] - waves[f"h{k}"], when))
                   for k in range(SLICES)]
    return when, vcm, differences


def search_trips(waves, vdd):
    """Bracket of each comparator's trip in TOP - H from the search's own steps.

    A kept trial bit means most decisions were low at that TOP - H, a cleared one
    most were high. Returns (lower, upper) per slice, None where a side is empty.
    """
    releases = search_releases(waves, vdd)
    brackets = []
    for k in range(SLICES):
        steps = []
        for step, release in enumerate(releases):
            bit = TRIM_BITS - 1 - step
            times = [release + clock * CLOCK - DECISION_LEAD for clock in range(1, STEP_CLOCKS - 1)]
            difference = waveforms.value_at(waves["time"], waves[f"top{k}"] - waves[f"h{k}"], times)
            after = waveforms.value_at(waves["time"], waves[f"t{k}_{bit}"], decided(release))
            steps.append((float(np.mean(difference)), bool(after < vdd / 2)))
        low = [level for level, high in steps if not high]
        high = [level for level, high in steps if high]
        brackets.append((max(low) if low else None, min(high) if high else None))
    return brackets


def search_waves(table):
    """Short names for the search deck's vectors."""
    waves = {"time": table["time"], "ready": table["v(ready)"], "tie0": table["v(tie0)"],
             "vcm": table["v(xanalog.vcm)"]}
    for k in range(SLICES):
        for name in RELEASE_NODES:
            waves[f"{name}{k}"] = table[f"v({slice_node(k, name)})"]
        for bit in range(TRIM_BITS):
            waves[f"t{k}_{bit}"] = table[f"v(t{k}_{bit})"]
    return waves


# Staircase deck

@dataclass(frozen=True)
class Decision:
    release: int
    slice: int
    kind: str
    level: float
    code: int


def edge(index):
    """Time of rising clock edge index."""
    return FIRST_EDGE + index * CLOCK


@dataclass(frozen=True)
class Phases:
    track: float
    opening: float
    release: float
    enable: float
    array_release: float
    connect: float
    move: float
    rest: float
    edges: tuple


def phases(release_edge, kind="trimmed"):
    """Switch times and decision edges of one sample.

    Every sample starts as a conversion's does: TRACK and HRST at p0's rising
    edge, SH low from p0's falling edge, release at p1's rising edge, SH, APPLY
    and CEN at p1's falling edge, first decision at p2 with INN on H. A sample
    on H ends there. A sample on an auxiliary array goes on as in the
    conversion: a second decision on H at p3, ARST low from p3's rising edge,
    H off, the array on INN and HRST high from p3's falling edge, the array's
    bits moved ARRAY_MOVE_DELAY later, and the array decision at p4. The MSB
    array stays at rest, so TOP keeps the sampled level. A repeat sample keeps
    INN on H and decides REPEATS times from p2 on.
    """
    track = edge(release_edge - 1) + LOGIC_DELAY
    release = edge(release_edge) + LOGIC_DELAY
    enable = release + CLOCK / 2
    if kind == "repeat":
        rest = edge(release_edge + REPEATS) + CLOCK / 2 + LOGIC_DELAY
        edges = tuple(release_edge + 1 + index for index in range(REPEATS))
        return Phases(track, track + CLOCK / 2, release, enable, rest, rest, rest, rest, edges)
    if kind not in ARRAY_KINDS:
        rest = edge(release_edge + 1) + CLOCK / 2 + LOGIC_DELAY
        return Phases(track, track + CLOCK / 2, release, enable, rest, rest, rest, rest, (release_edge + 1,))
    connect = edge(release_edge + 2) + CLOCK / 2 + LOGIC_DELAY
    rest = edge(release_edge + 3) + CLOCK / 2 + LOGIC_DELAY
    return Phases(track, track + CLOCK / 2, release, enable, edge(release_edge + 2) + LOGIC_DELAY, connect,
                  connect + ARRAY_MOVE_DELAY, rest, (release_edge + 1, release_edge + 2, release_edge + 3))


def read_time(decision_edge):
    return edge(decision_edge) + CLOCK / 2 - READ_LEAD


def schedule(requests, first=FIRST_RELEASE):
    """Release edges for (slice, kind, level, code) requests.

    One slice samples per clock. A slice takes a new sample once its last one
    is back at rest, and an auxiliary array serves a new sample only after half
    a clock of reset, as in the conversion. Each clock takes the first waiting
    request that fits, so that H samples fill the gaps that the arrays leave.
    """
    waiting = list(requests)
    free_slice, free_array = {}, {}
    plan = []
    clock = first
    while waiting:
        for index, (k, kind, level, code) in enumerate(waiting):
            on_array = kind in ARRAY_KINDS
            if clock < free_slice.get(k, first):
                continue
            if on_array and clock < free_array.get(ARRAY_OF_SLICE[k], first):
                continue
            free_slice[k] = clock + (ARRAY_SLICE_PERIOD if on_array else REPEATS + 2 if kind == "repeat" else SLICE_PERIOD)
            if on_array:
                free_array[ARRAY_OF_SLICE[k]] = clock + ARRAY_PERIOD
            plan.append(Decision(clock, k, kind, level, code))
            del waiting[index]
            break
        clock += 1
    return plan


def predicted_trip(kind, code, vref1, vref2):
    """Input level at which a decision should flip, from the found code and the nominal trim step."""
    middle = vref1 / 2
    if kind in ARRAY_KINDS:
        return middle + ARRAY_KINDS[kind] * vref2 * AUX_UNITS / AUX_TOTAL_UNITS
    applied = {"untrimmed": TOP_CODE / 2, "code0": 0, "code31": TOP_CODE}.get(kind, code)
    return middle + (code - applied) * NOMINAL_STEP


def bank_code(kind, code):
    return {"code0": 0, "code31": TOP_CODE}.get(kind, code)


def coarse_requests(codes, vref1, vref2):
    """First staircase: even levels around each prediction, and one decision for each bank step and for TIE.

    The trimmed staircase on H comes from the first decisions of the array_mid
    samples, which sit at the same levels.
    """
    offsets = SEARCH_BIAS + np.linspace(-COARSE_HALF_WIDTH, COARSE_HALF_WIDTH, COARSE_LEVELS)
    requests = []
    for kind in ("tie",) + STEP_KINDS + STAIRCASE_KINDS[1:]:
        steps = offsets if kind in STAIRCASE_KINDS else [0.0]
        for step in steps:
            for k in range(SLICES):
                level = vref1 / 2 if kind == "tie" else predicted_trip(kind, codes[k], vref1, vref2) + step
                requests.append((k, kind, float(level), bank_code(kind, codes[k])))
    return requests


def fine_levels(lower, upper, count=FINE_LEVELS):
    """Levels spread evenly inside an open bracket."""
    if not upper > lower:
        raise MeasurementError("empty bracket")
    return [lower + (upper - lower) * (index + 1) / (count + 1) for index in range(count)]


def fine_requests(codes, brackets):
    """Second staircase: levels inside each first bracket, the slices interleaved.

    H samples of their own are added only for a slice whose first bracket on H
    differs from its array_mid bracket.
    """
    requests = []
    for kind in STAIRCASE_KINDS[1:] + STAIRCASE_KINDS[:1]:
        for index in range(FINE_LEVELS):
            for k in range(SLICES):
                if kind == "trimmed" and brackets[k, kind] == brackets[k, "array_mid"]:
                    continue
                requests.append((k, kind, fine_levels(*brackets[k, kind])[index], codes[k]))
    return requests


def pwl(rest, windows, active):
    """PWL points of a logic net: rest level, active level inside each (start, stop) window."""
    points = [(0.0, rest)]
    for start, stop in sorted(windows):
        if start < points[-1][0]:
            raise MeasurementError("control windows overlap")
        if start == 0.0:
            points = [(0.0, active)]
        else:
            points += [(start, rest), (start + EDGE_TIME, active)]
        points += [(stop, active), (stop + EDGE_TIME, rest)]
    return points


def control_waves(plan, vdd):
    """PWL points of every logic net for a staircase."""
    windows = {net: [] for net in logic_nets()}
    codes = {k: [] for k in range(SLICES)}
    for decision in plan:
        k = decision.slice
        times = phases(decision.release, decision.kind)

        # Track from the start before a slice's first decision, so that the operating
        # point holds TOP at a defined level rather than a floating one.
        track = 0.0 if not codes[k] else times.track
        windows[f"{'tie' if decision.kind == 'tie' else 'track'}{k}"].append((track, times.release))
        windows[f"hrst{k}"].append((times.release, times.connect))
        windows[f"cen{k}"].append((times.enable, times.rest))
        if decision.kind != "untrimmed":
            windows[f"apply{k}"].append((times.enable, times.rest))
        windows[f"sh{k}"].append((times.opening, times.enable))
        if decision.kind in ARRAY_KINDS:
            j = ARRAY_OF_SLICE[k]
            windows[f"sh{k}"].append((times.connect, times.rest))
            windows[f"s{'ud'[j]}{k}"].append((times.connect, times.rest))
            windows[f"arst{j}"].append((times.array_release, times.rest))
            direction = ARRAY_KINDS[decision.kind]
            if direction:
                for bit in range(4):
                    windows[f"a{'u' if direction > 0 else 'd'}{j}_{bit}"].append((times.move, times.rest))

        # move the bank's code after the previous decision, while APPLY is low and before TOP tracks
        codes[k].append((times.rest + INPUT_DELAY, decision.code))

    waves = {}
    for net in logic_nets():
        found = re.fullmatch(r"t(\d)_(\d)", net)
        if found:
            k, bit = int(found[1]), int(found[2])
            changes = codes[k]
            level = vdd * ((changes[0][1] >> bit) & 1) if changes else 0.0
            points = [(0.0, level)]
            for index in range(1, len(changes)):
                when = changes[index - 1][0]
                new = vdd * ((changes[index][1] >> bit) & 1)
                points += [(when, points[-1][1]), (when + EDGE_TIME, new)]
            waves[net] = points
            continue
        rest_high = net.startswith(("hrst", "sh", "arst"))
        rest, active = (vdd, 0.0) if rest_high else (0.0, vdd)
        waves[net] = pwl(rest, windows[net], active)
    return waves


def input_wave(plan):
    """VIN points: each level from just after the previous release until just after its own."""
    points = [(0.0, plan[0].level)]
    for previous, decision in zip(plan, plan[1:]):
        when = phases(previous.release, previous.kind).release + INPUT_DELAY
        points += [(when, points[-1][1]), (when + EDGE_TIME, decision.level)]
    return points


def staircase_stop(plan):
    return max(phases(decision.release, decision.kind).rest for decision in plan) + 1e-9


def staircase_saved():
    saved = ["v(xanalog.vcm)"]
    for k in range(SLICES):
        saved += [f"v(cmp{k})", f"v({slice_node(k, 'top')})", f"v({slice_node(k, 'inn')})"]
    return saved


def format_pwl(points):
    return " ".join(f"{time:.5e} {value:.6g}" for time, value in points)


def staircase_deck(header, netlist, vdd, vref1, vref2, plan, name):
    saved = staircase_saved()
    latches = " ".join(f"v(xanalog.outp{k})=0 v(xanalog.outn{k})={vdd}" for k in range(SLICES))
    lines = [
        "* Mocspan calibration: offset staircase",
        *includes(header, netlist),
        "* the same slice copy, its noise sources silent, so that the mismatch draw matches the search deck",
        ".param noise_sigma=0",
        "",
        *supply_lines(vdd, vref1, vref2),
        "",
        "* input levels, clock and enable through 50 ohm",
        f"Vin in_source 0 PWL({format_pwl(input_wave(plan))})",
        "Rin in_source vin 50",
        *clock_lines(vdd, enable_at=None),
        "",
        analog_instance(),
        "",
        "* logic outputs driven by the bench",
        *(f"Vlogic_{net} {net} 0 PWL({format_pwl(points)})" for net, points in control_waves(plan, vdd).items()),
        "",
        "* a defined start for the comparators' output latches",
        f".ic {latches}",
        ".save " + " ".join(saved),
        SOLVER_OPTIONS,
        f".tran 0.1n {staircase_stop(plan):.5e} 0 1n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Reading:
    decision: Decision
    high: bool
    vcm: float
    top_minus_inn: float
    array_shift: float
    on_h: tuple = ()


def read_output(waves, k, when, vdd, what):
    output = float(waveforms.value_at(waves["time"], waves[f"cmp{k}"], when))
    if abs(output - vdd / 2) < vdd / 4:
        raise MeasurementError(f"slice {k} {what}: comparator undecided")
    return output > vdd / 2


def read_decisions(waves, plan, vdd):
    """Decision, VCM at release, TOP - INN before the decision and INN moved by the array, for each sample.

    A sample on an auxiliary array also keeps its two decisions on H, each as
    (TOP - INN, decided high).
    """
    time = waves["time"]
    readings = []
    for decision in plan:
        k = decision.slice
        times = phases(decision.release, decision.kind)
        what = f"{decision.kind} at {decision.level:.6f} V"
        on_h = []
        for decision_edge in times.edges[:-1]:
            sense = edge(decision_edge) - SENSE_LEAD
            difference = float(waveforms.value_at(time, waves[f"top{k}"] - waves[f"inn{k}"], sense))
            on_h.append((difference, read_output(waves, k, read_time(decision_edge), vdd, what)))
        sense = edge(times.edges[-1]) - SENSE_LEAD
        inn = float(waveforms.value_at(time, waves[f"inn{k}"], sense))
        top = float(waveforms.value_at(time, waves[f"top{k}"], sense))
        shift = 0.0
        if decision.kind in ARRAY_KINDS:
            shift = inn - float(waveforms.value_at(time, waves[f"inn{k}"], times.move - SENSE_LEAD))
        high = read_output(waves, k, read_time(times.edges[-1]), vdd, what)
        readings.append(Reading(decision, high, float(waveforms.value_at(time, waves["vcm"], times.release)),
                                top - inn, shift, tuple(on_h)))
    return readings


def staircase_waves(table):
    waves = {"time": table["time"], "vcm": table["v(xanalog.vcm)"]}
    for k in range(SLICES):
        waves[f"cmp{k}"] = table[f"v(cmp{k})"]
        waves[f"top{k}"] = table[f"v({slice_node(k, 'top')})"]
        waves[f"inn{k}"] = table[f"v({slice_node(k, 'inn')})"]
    return waves


def trip_bracket(steps, overlap=0.0):
    """Highest level decided low and lowest level decided high, from (level, decided high) steps.

    Fails when every step fell on one side, because the trip then lies beyond
    the levels tried. Decisions that contradict each other over at most overlap
    mark the trip itself, and their span is returned as the bracket.
    """
    if not steps:
        raise MeasurementError("no decisions")
    above = [level for level, high in steps if high]
    below = [level for level, high in steps if not high]
    if not above or not below:
        raise MeasurementError("trip beyond the levels tried")
    lower, upper = max(below), min(above)
    if upper <= lower:
        if overlap <= 0 or lower - upper > overlap:
            raise MeasurementError("decisions do not bracket one trip level")
        return upper, lower
    return lower, upper


def trip_level(steps):
    """Input level at which the decision flips: the middle of the bracket."""
    lower, upper = trip_bracket(steps)
    return (upper + lower) / 2


def input_offset(trip, vcm, shift=0.0):
    """Input-referred offset: the trip level less the level INN stands for."""
    return trip - vcm - shift


def first_on_h(readings):
    """The readings with each array_mid sample's first decision on H added as a trimmed one."""
    added = []
    for reading in readings:
        if reading.decision.kind == "array_mid":
            if len(reading.on_h) != 2:
                raise MeasurementError(f"slice {reading.decision.slice} array_mid: no decisions on H")
            difference, high = reading.on_h[0]
            added.append(Reading(replace(reading.decision, kind="trimmed"), high, reading.vcm, difference, 0.0))
    return list(readings) + added


def memory_effect(readings, k):
    """Trip in TOP - INN of a slice's first and second decisions on H in its array_mid samples.

    The second decision sees the same TOP and H one clock after the first, so a
    difference between the two trips is what the previous decision leaves behind.
    """
    samples = [reading for reading in readings if reading.decision.slice == k and reading.decision.kind == "array_mid"]
    trips = []
    for index in range(2):
        steps = [reading.on_h[index] for reading in samples]
        lower, upper = trip_bracket(steps)
        trips.append(((lower + upper) / 2, (upper - lower) / 2))
    return trips


def sweep_order(count):
    """Indices of count sorted levels: the even ones rising, then the odd ones falling."""
    return list(range(0, count, 2)) + list(range(1, count, 2))[::-1]


def memory_requests(codes, vref1):
    """Repeated decisions on H at levels around the trimmed trip, the slices interleaved.

    Every other level is taken going up, the rest coming down, so that the
    trip is crossed once after a low decision and once after a high one.
    """
    offsets = SEARCH_BIAS + np.linspace(-MEMORY_HALF_WIDTH, MEMORY_HALF_WIDTH, MEMORY_LEVELS)
    order = sweep_order(MEMORY_LEVELS)
    return [(k, "repeat", float(vref1 / 2 + offsets[index]), codes[k]) for index in order for k in range(SLICES)]


def trips_after(readings, k):
    """Trip in TOP - INN of a slice's repeated decisions, after a low and after a high decision.

    Each repeat sample decides REPEATS times at one TOP and H. A sample's first
    decision follows the last one of the slice's previous sample.
    """
    after = {False: [], True: []}
    samples = sorted((reading for reading in readings
                      if reading.decision.slice == k and reading.decision.kind == "repeat"),
                     key=lambda reading: reading.decision.release)
    previous = None
    for reading in samples:
        for difference, high in list(reading.on_h) + [(reading.top_minus_inn, reading.high)]:
            if previous is not None:
                after[previous].append((difference, high))
            previous = high
    trips = []
    for previous in (False, True):
        try:
            lower, upper = trip_bracket(after[previous], MEMORY_OVERLAP)
        except MeasurementError as error:
            raise MeasurementError(f"slice {k} after a {'high' if previous else 'low'} decision: {error}") from None
        trips.append(((lower + upper) / 2, (upper - lower) / 2))
    return trips


def brackets_of(readings):
    """Trip bracket of each (slice, kind) that runs a staircase."""
    found = {}
    for reading in first_on_h(readings):
        if reading.decision.kind in STAIRCASE_KINDS:
            found.setdefault((reading.decision.slice, reading.decision.kind), []).append(
                (reading.decision.level, reading.high))
    brackets = {}
    for (k, kind), steps in found.items():
        try:
            brackets[k, kind] = trip_bracket(steps)
        except MeasurementError as error:
            raise MeasurementError(f"slice {k} {kind}: {error}") from None
    return brackets


def sampled_step(reading):
    """TOP - INN less the input's distance from VCM: what sampling, the bank and the mux add."""
    return reading.top_minus_inn - (reading.decision.level - reading.vcm)


@dataclass(frozen=True)
class SliceResult:
    offsets: dict
    half_widths: dict
    trip_top_minus_inn: float
    tie_minus_vin: float


def slice_offsets(readings, k):
    """Offsets of one slice from its decisions.

    The staircases give the trimmed offsets directly. The comparator trips at one
    TOP - INN whatever the bank's code, because the code moves only bottom plates,
    so the untrimmed and code 0 and 31 offsets follow from that trip and the step
    each of those decisions measured on TOP. Their own decisions must agree.
    """
    mine = [reading for reading in first_on_h(readings) if reading.decision.slice == k]
    offsets, widths = {}, {}
    for kind in STAIRCASE_KINDS:
        chosen = [reading for reading in mine if reading.decision.kind == kind]
        try:
            lower, upper = trip_bracket([(reading.decision.level, reading.high) for reading in chosen])
        except MeasurementError as error:
            raise MeasurementError(f"slice {k} {kind}: {error}") from None
        vcm = float(np.mean([reading.vcm for reading in chosen]))
        shift = float(np.mean([reading.array_shift for reading in chosen]))
        offsets[kind] = input_offset((lower + upper) / 2, vcm, shift)
        widths[kind] = (upper - lower) / 2

    trimmed = [reading for reading in mine if reading.decision.kind == "trimmed"]
    trimmed_step = float(np.mean([sampled_step(reading) for reading in trimmed]))
    trip = offsets["trimmed"] + trimmed_step
    for kind in STEP_KINDS:
        chosen = [reading for reading in mine if reading.decision.kind == kind]
        if not chosen:
            raise MeasurementError(f"slice {k}: no {kind} decision")
        offsets[kind] = trip - float(np.mean([sampled_step(reading) for reading in chosen]))
        widths[kind] = widths["trimmed"]
        for reading in chosen:
            distance = reading.top_minus_inn - trip
            if abs(distance) > widths["trimmed"] + CHECK_MARGIN and (distance > 0) != reading.high:
                raise MeasurementError(f"slice {k} {kind}: decision {int(reading.high)} with TOP - INN "
                                       f"{distance * 1e3:+.2f} mV from the trimmed trip")

    tie = [reading for reading in mine if reading.decision.kind == "tie"]
    if not tie:
        raise MeasurementError(f"slice {k}: no TIE decision")
    tie_step = float(np.mean([reading.top_minus_inn for reading in tie]))
    return SliceResult(offsets, widths, trip, tie_step - trimmed_step)


def worst_magnitude(values):
    """Largest absolute value and its index."""
    if len(values) == 0:
        raise MeasurementError("no values")
    magnitudes = np.abs(np.asarray(values, dtype=float))
    if not np.all(np.isfinite(magnitudes)):
        raise MeasurementError("value is not a number")
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), index


def trim_range(at_code0, at_code31):
    """Step per code and margin of the trim range, from the offsets at codes 0 and 31.

    A higher code raises INP and lowers the offset, so the untrimmed offset is inside
    the range while code 0 leaves a positive offset and code 31 a negative one.
    """
    step = (at_code0 - at_code31) / TOP_CODE
    if step <= 0:
        raise MeasurementError("trim moves the offset the wrong way")
    return step, min(at_code0, -at_code31)


# Command

def simulate_search(folder, header, netlist, vdd, vref1, vref2):
    (folder / "search.sp").write_text(search_deck(header, netlist, vdd, vref1, vref2))
    run_ngspice(folder, "search.sp", "search.log")
    table = waveforms.read_table(folder / "search.dat", search_saved())
    waves = search_waves(table)
    codes = final_codes(waves, vdd)
    _, vcm, differences = first_release(waves, vdd)
    return codes, vcm, differences, search_trips(waves, vdd)


def run_staircase(folder, header, netlist, vdd, vref1, vref2, plan, name):
    (folder / f"{name}.sp").write_text(staircase_deck(header, netlist, vdd, vref1, vref2, plan, name))
    run_ngspice(folder, f"{name}.sp", f"{name}.log")
    table = waveforms.read_table(folder / f"{name}.dat", staircase_saved())
    return read_decisions(staircase_waves(table), plan, vdd)


def simulate_staircases(folder, header, netlist, vdd, vref1, vref2, codes):
    coarse = run_staircase(folder, header, netlist, vdd, vref1, vref2,
                           schedule(coarse_requests(codes, vref1, vref2)), "coarse")
    brackets = brackets_of(coarse)
    print(f"calibration: coarse staircase done, {len(coarse)} decisions", flush=True)
    fine = run_staircase(folder, header, netlist, vdd, vref1, vref2, schedule(fine_requests(codes, brackets)), "fine")
    print(f"calibration: fine staircase done, {len(fine)} decisions", flush=True)
    results = [slice_offsets(coarse + fine, k) for k in range(SLICES)]
    for k, result in enumerate(results):
        for kind, offset in result.offsets.items():
            print(f"calibration: slice {k} {kind}: offset {offset * 1e3:+.3f} mV "
                  f"within {result.half_widths[kind] * 1e3:.3f} mV", flush=True)

    # compare the first and second decisions on H
    for k in range(SLICES):
        try:
            (first, first_width), (second, second_width) = memory_effect(coarse + fine, k)
        except MeasurementError as error:
            print(f"calibration: slice {k} second decision on H: {error}")
            continue
        print(f"calibration: slice {k} trip in TOP - H {first * 1e3:+.2f} mV (within {first_width * 1e3:.2f}) "
              f"at the first decision, {second * 1e3:+.2f} mV (within {second_width * 1e3:.2f}) at the second, "
              f"second less first {(second - first) * 1e3:+.2f} mV", flush=True)
    return results


def bracket_middle(bracket):
    lower, upper = bracket
    if lower is None or upper is None:
        return None
    return (lower + upper) / 2


def figures(codes, vcm, differences, results, lsb):
    result = {}
    for k in range(SLICES):
        result[f"code_slice{k}"] = codes[k]
    result["release_vcm_mv"] = vcm * 1e3
    for k in range(SLICES):
        result[f"release_top_minus_h_mv_slice{k}"] = differences[k] * 1e3

    margins, residuals, trimmed = [], [], []
    for k, slice_result in enumerate(results):
        offsets = slice_result.offsets
        step, margin = trim_range(offsets["code0"], offsets["code31"])
        margins.append(margin)
        residuals.append(abs(offsets["trimmed"]) / step)
        trimmed += [offsets[kind] for kind in TRIMMED_KINDS]
        result[f"untrimmed_mv_slice{k}"] = offsets["untrimmed"] * 1e3
        result[f"offset_code0_mv_slice{k}"] = offsets["code0"] * 1e3
        result[f"offset_code31_mv_slice{k}"] = offsets["code31"] * 1e3
        result[f"trim_step_mv_slice{k}"] = step * 1e3
        result[f"trimmed_h_mv_slice{k}"] = offsets["trimmed"] * 1e3
        result[f"trimmed_array_low_mv_slice{k}"] = offsets["array_low"] * 1e3
        result[f"trimmed_array_mid_mv_slice{k}"] = offsets["array_mid"] * 1e3
        result[f"trimmed_array_high_mv_slice{k}"] = offsets["array_high"] * 1e3
        result[f"h_minus_array_mv_slice{k}"] = (offsets["trimmed"] - offsets["array_mid"]) * 1e3
        result[f"trip_top_minus_h_mv_slice{k}"] = slice_result.trip_top_minus_inn * 1e3
        result[f"tie_minus_vin_mv_slice{k}"] = slice_result.tie_minus_vin * 1e3

    worst, _ = worst_magnitude(trimmed)
    result["search_residual_steps"] = max(residuals)
    result["trim_margin_mv"] = min(margins) * 1e3
    result["trimmed_offset_lsb"] = worst / lsb
    return result, residuals


def simulate_memory(folder, header, netlist, vdd, vref1, vref2, codes):
    readings = run_staircase(folder, header, netlist, vdd, vref1, vref2, schedule(memory_requests(codes, vref1)), "memory")
    for k in range(SLICES):
        (after_low, low_width), (after_high, high_width) = trips_after(readings, k)
        print(f"calibration: slice {k} trip in TOP - H {after_low * 1e3:+.2f} mV (within {low_width * 1e3:.2f}) "
              f"after a low decision, {after_high * 1e3:+.2f} mV (within {high_width * 1e3:.2f}) after a high one, "
              f"memory {(after_high - after_low) * 1e3:+.2f} mV within {(low_width + high_width) * 1e3:.2f}", flush=True)
        print(f"memory_mv_slice{k} = {(after_high - after_low) * 1e3:.6g}")
        print(f"memory_within_mv_slice{k} = {(low_width + high_width) * 1e3:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref1 = float(os.environ.get("SIGNOFF_VREF1", "1.0"))
    vref2 = float(os.environ.get("SIGNOFF_VREF2", "0.25"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lsb = vref1 / 2**BITS

    try:
        (folder / "slice.spice").write_text(noisy_slice((ROOT / "spice/slice.spice").read_text()))
        link_logic(folder)

        print(f"calibration: offset search at {corner} in {folder}", flush=True)
        start = clock_time.monotonic()
        codes, vcm, differences, search_brackets = simulate_search(folder, header, netlist, vdd, vref1, vref2)
        print(f"calibration: codes {codes} after {clock_time.monotonic() - start:.0f} s", flush=True)

        # The repeated decisions are a design check outside sign-off, because they double the run.
        if "--memory" in sys.argv[1:]:
            print("calibration: repeated decisions on H", flush=True)
            simulate_memory(folder, header, netlist, vdd, vref1, vref2, codes)
            print(f"calibration: done after {clock_time.monotonic() - start:.0f} s", flush=True)
            return 0

        print("calibration: offset staircases", flush=True)
        results = simulate_staircases(folder, header, netlist, vdd, vref1, vref2, codes)
        print(f"calibration: done after {clock_time.monotonic() - start:.0f} s", flush=True)
    except (SimulationError, MeasurementError, waveforms.WaveformError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    result, residuals = figures(codes, vcm, differences, results, lsb)
    for k, residual in enumerate(residuals):
        verdict = "agrees" if residual <= 1.0 else "DISAGREES with the search"
        search_trip = bracket_middle(search_brackets[k])
        seen = "not bracketed" if search_trip is None else f"{search_trip * 1e3:+.2f} mV"
        print(f"calibration: slice {k} code {codes[k]} leaves {residual:.2f} trim steps in the staircase, {verdict}; "
              f"trip in TOP - H {results[k].trip_top_minus_inn * 1e3:+.2f} mV here, {seen} in the search")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

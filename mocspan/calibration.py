"""Calibration bench: the offset search and the trimmed offsets on transistors"""

import os
import re
import sys
import time as clock_time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BITS, model, parameters, spectrum, waveforms
from .bench import (CLOCK, ENABLE_AT, FIRST_EDGE, SimulationError, analog_instance, clock_lines, deck_head, link_logic,
                    logic_nets, next_edge, run_ngspice)

SLICES = 3
TRIM_BITS = 5
SEARCH_STEPS = 5
STEP_CLOCKS = 10
LOGIC_DELAY = 0.81e-9
EDGE_TIME = 100e-12

# Devices are silent in transient, so a bench source carries the comparator's
# input noise, sized from the .noise estimate of the comparator noise deck.
NOISE_FARADS = 0.1e-15
TOP_FARADS = 1.22e-12

# Rising edge of the first search step's clock 0, counted from the first edge after EN:
# two synchroniser stages, the clock gate and 16 tied clocks.
SEARCH_START_EDGE = 19
SEARCH_STOP = 747e-9

# Search for each trip by bisection over a window around its expected level.
ROUNDS = 4
WINDOW = 6e-3
AUX_UNITS = 15
AUX_TOTAL_UNITS = 32
KINDS = ("h", "mid", "low", "high")
SAMPLE_KINDS = ("low", "mid", "high")
ARRAY_OF_SLICE = {(0, "mid"): 0, (0, "low"): 0, (0, "high"): 0, (1, "mid"): 1, (1, "low"): 1, (1, "high"): 1,
                  (2, "mid"): 0, (2, "low"): 1, (2, "high"): 0}
# Time after a rising edge at which the input moves for the next sample, and at which
# that sample starts to track. The previous sample opened its switch LOGIC_DELAY after
# the same edge.
INPUT_MOVE = 2.5e-9
TRACK_START = 3.0e-9
READ_AFTER_FALL = 2.5e-9
ARRAY_MOVE_DELAY = 2e-9
MEASURE_START_EDGE = 3


class MeasurementError(ValueError):
    pass


def edge(index):
    """Time of rising clock edge index."""
    return FIRST_EDGE + index * CLOCK


def trip_index(k, kind):
    return k * len(KINDS) + KINDS.index(kind)


# Netlist shared by both decks, so that every device draws the same mismatch

def circuit(header, netlist, vdd, vref1, vref2, noise, enable_at=ENABLE_AT):
    """Models, cells, supplies, clock, the converter and the comparator noise sources."""
    gain = (TOP_FARADS + NOISE_FARADS) / NOISE_FARADS
    return [
        *deck_head(header, netlist, vdd, vref1, vref2),
        "",
        "* input through 50 ohm; the measurement deck moves it between samples",
        f"Vin in_source 0 DC {vref1 / 2}",
        "Rin in_source vin 50",
        *clock_lines(vdd, enable_at),
        "",
        analog_instance(),
        "",
        "* Comparator input noise, one Gaussian value per clock, coupled onto each top plate",
        "* through 0.1 fF. It is gated off from the falling edge before each release of",
        "* the search until 1.5 ns before the first decision, so that TOP holds no noise",
        "* from its release and the trim step seen at APPLY is clean.",
        f".param noise_sigma={noise * gain:.5g}",
        f"Vgate gate 0 PULSE(1 0 {edge(first_edge_after_enable() + SEARCH_START_EDGE) + CLOCK / 2:.5e} "
        f"10p 10p {2 * CLOCK - CLOCK / 2 - 1.5e-9:.5e} {STEP_CLOCKS * CLOCK:.5e})",
        *(line for k in range(SLICES) for line in (
            f"Vrandom{k} random{k} 0 TRRANDOM(2 10n 0 {{noise_sigma}} 0)",
            f"Bnoise{k} noise{k} 0 V=v(random{k})*v(gate)",
            f"Cnoise{k} noise{k} xanalog.xchannel{k}.top {NOISE_FARADS:.3g}",
        )),
        "",
        "* a defined start for the comparators' output latches",
        ".ic " + " ".join(f"v(xanalog.outp{k})=0 v(xanalog.outn{k})={vdd}" for k in range(SLICES)),
        "* the XSPICE devices of the search set trtol to 1, so the measurement uses it too",
        ".option klu trtol=1",
    ]


def first_edge_after_enable():
    return int((ENABLE_AT - FIRST_EDGE) / CLOCK) + 1


# Search deck

def search_saved():
    saved = ["v(tie0)", "v(xanalog.vcm)"]
    for k in range(SLICES):
        saved += [f"v(xanalog.xchannel{k}.top)", f"v(xanalog.xchannel{k}.xslice.h)"]
        saved += [f"v(t{k}_{bit})" for bit in reversed(range(TRIM_BITS))]
    return saved


def search_deck(header, netlist, vdd, vref1, vref2, noise):
    nets = " ".join(logic_nets())
    outputs = "dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dch1 dch0 ready"
    saved = search_saved()
    lines = [
        "* Mocspan calibration: offset search",
        *circuit(header, netlist, vdd, vref1, vref2, noise),
        '.include "logic_cosim.spice"',
        f"xlogic clkl enl cmp0 cmp1 cmp2 {nets} {outputs} vdd 0 logic_cosim",
        ".save " + " ".join(saved),
        f".tran 0.1n {SEARCH_STOP:.4e} 0 1n uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata search.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_steps(table, vdd):
    """Release time of each search step, from the falls of TIE."""
    releases = waveforms.crossings(table["time"], table["v(tie0)"], vdd / 2, rising=False)
    if len(releases) != SEARCH_STEPS:
        raise MeasurementError(f"TIE falls {len(releases)} times, expected {SEARCH_STEPS}")
    expected = edge(first_edge_after_enable() + SEARCH_START_EDGE + 1) + LOGIC_DELAY
    if abs(releases[0] - expected) > 1e-9:
        raise MeasurementError(f"first release at {releases[0]:.4e} s, the noise gate expects {expected:.4e} s")
    return releases


def trim_codes(table, vdd, when):
    codes = []
    for k in range(SLICES):
        code = 0
        for bit in range(TRIM_BITS):
            level = float(waveforms.value_at(table["time"], table[f"v(t{k}_{bit})"], when))
            if abs(level - vdd / 2) < vdd / 4:
                raise MeasurementError(f"T{k}_{bit} undecided at {when:.3e} s")
            code |= int(level > vdd / 2) << bit
        codes.append(code)
    return codes


def read_search(table, vdd):
    """Final codes, VCM and TOP - H at the first release, and each slice's trim shift against its trial code.

    The shift is the step of TOP as APPLY rises in each search step, with its
    trial code read from the T outputs; a straight line through the five gives the
    shift of every code.
    """
    time = table["time"]
    releases = search_steps(table, vdd)
    final = trim_codes(table, vdd, time[-1])
    settled = releases[-1] + (STEP_CLOCKS - 1) * CLOCK
    if trim_codes(table, vdd, settled) != final:
        raise MeasurementError("trim codes still move after the last search step")

    trials = [trim_codes(table, vdd, release) for release in releases]
    first = releases[0] + 2e-9
    vcm = float(waveforms.value_at(time, table["v(xanalog.vcm)"], first))
    fits = []
    for k in range(SLICES):
        top = table[f"v(xanalog.xchannel{k}.top)"]
        at_release = float(waveforms.value_at(time, top - table[f"v(xanalog.xchannel{k}.xslice.h)"], first))
        shifts = []
        for release in releases:
            before, after = waveforms.value_at(time, top, [release + CLOCK / 2 - 0.5e-9, release + CLOCK / 2 + 1.9e-9])
            shifts.append(after - before)
        slope, intercept = np.polyfit([codes[k] for codes in trials], shifts, 1)
        fits.append((at_release, float(slope), float(intercept)))
    return final, vcm, fits


# Measurement deck

@dataclass(frozen=True)
class Sample:
    slice: int
    kind: str
    release: int

    @property
    def decisions(self):
        """Edges of the decision on H and of the one on the array."""
        return self.release + 1, self.release + 2

    @property
    def rest(self):
        """Time at which every switch of the sample returns."""
        return edge(self.decisions[-1]) + CLOCK / 2 + LOGIC_DELAY


def schedule(rounds=ROUNDS, first=MEASURE_START_EDGE):
    """Samples of every round in time order.

    One sample is released at each edge at most, because the slices share VIN. A
    slice takes a new sample once its last one is back at rest, and an array serves
    a new sample after half a clock of reset. The middle sample's first decision,
    on H, measures the trip with INN on H, so the middle samples take one round
    more to serve two trips.
    """
    waiting = [(k, kind) for _ in range(rounds) for kind in SAMPLE_KINDS for k in range(SLICES)]
    waiting += [(k, "mid") for k in range(SLICES)]
    free_slice, free_array = {}, {}
    plan = []
    release = first
    while waiting:
        for index, (k, kind) in enumerate(waiting):
            array = ARRAY_OF_SLICE[k, kind]
            if release < free_slice.get(k, first) or release < free_array.get(array, first):
                continue
            free_slice[k] = release + 4
            free_array[array] = release + 2
            plan.append(Sample(k, kind, release))
            del waiting[index]
            break
        release += 1
    return plan


def pwl(rest, windows, active):
    """PWL points of a logic net: rest level, active level inside each (start, stop) window."""
    points = [(0.0, rest)]
    for start, stop in sorted(windows):
        if start <= points[-1][0]:
            raise MeasurementError("control windows overlap")
        points += [(start, rest), (start + EDGE_TIME, active), (stop, active), (stop + EDGE_TIME, rest)]
    return points


def control_waves(plan, codes, vdd):
    """PWL points of every logic net for the measurement.

    Each sample follows the conversion's order: track, release TOP and H together,
    APPLY and the half-step unit at the falling edge, a decision on H. An array
    sample then turns the mux to its array at the falling edge half a clock after
    the array's reset opened, moves all four bits of one side for the low and high
    levels, and decides once more. The MSB array stays at rest.
    """
    windows = {net: [] for net in logic_nets()}
    for sample in plan:
        k, release = sample.slice, sample.release
        opened = edge(release) + LOGIC_DELAY
        windows[f"track{k}"].append((edge(release - 1) + TRACK_START, opened))
        windows[f"sh{k}"].append((edge(release - 1) + CLOCK / 2 + LOGIC_DELAY, opened + CLOCK / 2))
        for net in ("apply", "half", "cen"):
            windows[f"{net}{k}"].append((opened + CLOCK / 2, sample.rest))
        j = ARRAY_OF_SLICE[k, sample.kind]
        connect = edge(release + 1) + CLOCK / 2 + LOGIC_DELAY
        windows[f"hrst{k}"].append((opened, connect))
        windows[f"sh{k}"].append((connect, sample.rest))
        windows[f"s{'ud'[j]}{k}"].append((connect, sample.rest))
        windows[f"arst{j}"].append((edge(release + 1) + LOGIC_DELAY, sample.rest))
        if sample.kind != "mid":
            side = "au" if sample.kind == "high" else "ad"
            for bit in range(4):
                windows[f"{side}{j}_{bit}"].append((connect + ARRAY_MOVE_DELAY, sample.rest))

    waves = {}
    for net in logic_nets():
        found = re.fullmatch(r"t(\d)_(\d)", net)
        if found:
            level = vdd * ((codes[int(found[1])] >> int(found[2])) & 1)
            waves[net] = [(0.0, level)]
            continue
        if net.startswith("tie"):
            waves[net] = [(0.0, 0.0)]
            continue
        rest_high = net.startswith(("hrst", "sh", "arst"))
        rest, active = (vdd, 0.0) if rest_high else (0.0, vdd)
        waves[net] = pwl(rest, windows[net], active)

    # track from the start, so that the operating point holds each TOP at VIN
    for k in range(SLICES):
        waves[f"track{k}"][0:2] = [(0.0, vdd)]
    return waves


def expected_levels(vref1, vref2):
    """Input at which each kind of decision should trip: VCM, or VCM moved by 15 array units."""
    middle = vref1 / 2
    step = vref2 * AUX_UNITS / AUX_TOTAL_UNITS
    return {"h": middle, "mid": middle, "low": middle - step, "high": middle + step}


def events(plan):
    """(time, action, sample index, trip index, partner) for the bisection, in time order.

    Action 1 moves VIN to the middle of the sample's bracket, and for a middle
    sample to the middle of the wider of its bracket and that of H (partner, the
    trip on H counted from 1, since compose reads a minus sign as a subtraction); action 2 reads
    the slice's decision into a trip's bracket at the level of the sample.
    """
    found = []
    for index, sample in enumerate(plan):
        own, on_h = trip_index(sample.slice, sample.kind), trip_index(sample.slice, "h")
        found.append((edge(sample.release - 1) + INPUT_MOVE, 1, index, own, on_h + 1 if sample.kind == "mid" else 0))
        if sample.kind == "mid":
            found.append((edge(sample.decisions[0]) + CLOCK / 2 + READ_AFTER_FALL, 2, index, on_h, 0))
        found.append((edge(sample.decisions[1]) + CLOCK / 2 + READ_AFTER_FALL, 2, index, own, 0))
    return sorted(found)


def compose(name, values, form="{:.6g}"):
    return f"compose {name} values " + " ".join(form.format(value) for value in values)


def bisection_control(plan, vref1, vref2, vdd):
    """Control lines that run the measurement and bisect every trip.

    The simulation stops at each event. A decision high means the input lies above
    that trip, so the level becomes the bracket's upper end; a low one its lower end.
    """
    found = events(plan)
    expected = expected_levels(vref1, vref2)
    centres = [expected[kind] for k in range(SLICES) for kind in KINDS]
    times, actions, samples, trips, partners = zip(*found)
    slices = [plan[index].slice for index in samples]
    return [
        compose("event_time", times, "{:.6e}"),
        compose("event_action", actions),
        compose("event_sample", samples),
        compose("event_trip", trips),
        compose("event_slice", slices),
        compose("event_partner", partners),
        compose("lower", [centre - WINDOW for centre in centres]),
        compose("upper", [centre + WINDOW for centre in centres]),
        f"let lower_seen = vector({len(centres)}) * 0",
        f"let upper_seen = vector({len(centres)}) * 0",
        f"let applied = vector({len(plan)}) * 0",
        f"let threshold = {vdd / 2}",
        "let n = 0",
        f"dowhile n < {len(found)}",
        "  let when = event_time[n]",
        "  stop when time > $&when",
        "  if n = 0",
        "    run",
        "  else",
        "    resume",
        "  end",
        "  delete all",
        "  let trip = event_trip[n]",
        "  let sample = event_sample[n]",
        "  if event_action[n] = 1",
        "    let level = (lower[trip] + upper[trip]) / 2",
        "    let partner = event_partner[n] - 1",
        "    if partner >= 0",
        "      if upper[partner] - lower[partner] > upper[trip] - lower[trip]",
        "        let level = (lower[partner] + upper[partner]) / 2",
        "      end",
        "    end",
        "    let applied[sample] = level",
        "    alter vin dc = $&level",
        "  else",
        "    let last = length(time) - 1",
        "    let k = event_slice[n]",
        "    if k = 0",
        "      let output = v(cmp0)[last]",
        "    end",
        "    if k = 1",
        "      let output = v(cmp1)[last]",
        "    end",
        "    if k = 2",
        "      let output = v(cmp2)[last]",
        "    end",
        "    let level = applied[sample]",
        "    echo decision $&trip $&level $&output",
        "    if output > threshold",
        "      if level < upper[trip]",
        "        let upper[trip] = level",
        "      end",
        "      let upper_seen[trip] = 1",
        "    else",
        "      if level > lower[trip]",
        "        let lower[trip] = level",
        "      end",
        "      let lower_seen[trip] = 1",
        "    end",
        "    if abs(output - threshold) < threshold / 2",
        "      echo undecided slice $&k at $&when",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
        "resume",
        "let trip = 0",
        f"dowhile trip < {len(centres)}",
        "  let low = lower[trip]",
        "  let high = upper[trip]",
        "  let low_seen = lower_seen[trip]",
        "  let high_seen = upper_seen[trip]",
        "  echo bracket $&trip $&low $&high $&low_seen $&high_seen",
        "  let trip = trip + 1",
        "end",
    ]


def measure_saved():
    saved = ["v(xanalog.vcm)"]
    for k in range(SLICES):
        saved += [f"v(xanalog.xchannel{k}.top)", f"v(xanalog.xchannel{k}.xslice.inn)"]
    return saved


def measure_deck(header, netlist, vdd, vref1, vref2, codes, plan):
    saved = measure_saved()
    stop = max(sample.rest for sample in plan) + CLOCK
    waves = control_waves(plan, codes, vdd)
    lines = [
        "* Mocspan calibration: trimmed offsets",
        *circuit(header, netlist, vdd, vref1, vref2, 0.0, enable_at=None),
        "",
        "* logic outputs driven by the bench",
        *(f"Vlogic_{net} {net} 0 PWL({' '.join(f'{t:.5e} {v:.4g}' for t, v in points)})"
          for net, points in waves.items()),
        ".save " + " ".join(saved + [f"v(cmp{k})" for k in range(SLICES)]),
        f".tran 0.1n {stop:.5e} 0 1n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *bisection_control(plan, vref1, vref2, vdd),
        "wrdata measure.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_brackets(text, count=SLICES * len(KINDS)):
    """Trip brackets (lower, upper, lower seen, upper seen) from the deck's printout."""
    if "undecided" in text:
        raise MeasurementError("a comparator was undecided when read")
    found = {}
    for match in re.finditer(r"^bracket (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        try:
            found[int(match[1])] = tuple(float(value) for value in match.group(2, 3, 4, 5))
        except ValueError:
            raise MeasurementError(f"garbled bracket line: {match[0]!r}") from None
    if sorted(found) != list(range(count)):
        raise MeasurementError(f"brackets for {sorted(found)}, expected 0 to {count - 1}")
    return [found[index] for index in range(count)]


def trip_level(bracket):
    """Middle of a bracket and its half width.

    An end that no decision confirmed leaves the trip beyond the window, so that
    end is the nearest level known. Crossed ends mean that a level decided high
    once and a lower one high later: the trip moves with the slice's history by
    that much, and the half width, negative, gives how far.
    """
    lower, upper, lower_seen, upper_seen = bracket
    if lower_seen and upper_seen:
        return (lower + upper) / 2, (upper - lower) / 2
    if not upper > lower:
        raise MeasurementError(f"empty bracket {lower:.6f} to {upper:.6f} V with one end unconfirmed")
    if lower_seen:
        return upper, float("inf")
    if upper_seen:
        return lower, float("inf")
    raise MeasurementError("no decision reached the bracket")


def array_shifts(table, plan):
    """Mean move of INN before each array decision, for each (slice, kind)."""
    time = table["time"]
    moves = {}
    for sample in plan:
        if sample.kind in ("h", "mid"):
            continue
        inn = table[f"v(xanalog.xchannel{sample.slice}.xslice.inn)"]
        connect = edge(sample.release + 1) + CLOCK / 2 + LOGIC_DELAY
        before, after = waveforms.value_at(time, inn, [connect + ARRAY_MOVE_DELAY - 0.1e-9, edge(sample.decisions[1]) - 0.1e-9])
        moves.setdefault((sample.slice, sample.kind), []).append(after - before)
    return {key: float(np.mean(values)) for key, values in moves.items()}


def half_steps(table, plan, codes, fits):
    """Step of TOP as APPLY and the half-step unit rise, less the bank's own shift at the code."""
    time = table["time"]
    found = {}
    for sample in plan:
        k = sample.slice
        top = table[f"v(xanalog.xchannel{k}.top)"]
        opened = edge(sample.release) + LOGIC_DELAY
        before, after = waveforms.value_at(time, top, [opened + CLOCK / 2 - 0.5e-9, edge(sample.release + 1) - 1.5e-9])
        _, slope, intercept = fits[k]
        found.setdefault(k, []).append(after - before - (intercept + slope * codes[k]))
    return [float(np.mean(found[k])) for k in range(SLICES)]


# Figures

def worst_magnitude(values):
    """Largest absolute value and its index."""
    if len(values) == 0:
        raise MeasurementError("no values")
    magnitudes = np.abs(np.asarray(values, dtype=float))
    if not np.all(np.isfinite(magnitudes)):
        raise MeasurementError("value is not a number")
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), index


def offsets(brackets, shifts, vcm):
    """Input-referred offset of each trip, against VCM moved by the array's own measured step.

    Taking the array's move as measured keeps its gain error, which the array_ratio
    row holds, out of the comparator offset.
    """
    found = {}
    for k in range(SLICES):
        for kind in KINDS:
            level, width = trip_level(brackets[trip_index(k, kind)])
            found[k, kind] = (level - vcm - shifts.get((k, kind), 0.0), width)
    return found


def trim_range(untrimmed, slope, intercept, top_code=2**TRIM_BITS - 1):
    """Offsets at codes 0 and 31 and the smaller distance of the untrimmed offset to either end.

    A higher code raises INP and lowers the offset, so the untrimmed offset lies
    inside the range while code 0 leaves it positive and code 31 negative.
    """
    if not slope > 0:
        raise MeasurementError("the trim moves the offset the wrong way")
    at_code0 = untrimmed - intercept
    at_top = untrimmed - intercept - slope * top_code
    return at_code0, at_top, min(at_code0, -at_top)


def figures(codes, vcm_release, fits, found, halves, vref1):
    lsb = vref1 / 2**BITS
    result = {}
    margins, trimmed, untrimmed_all = [], [], []
    for k in range(SLICES):
        at_release, slope, intercept = fits[k]
        result[f"code_slice{k}"] = codes[k]
        result[f"release_top_minus_h_mv_slice{k}"] = at_release * 1e3
        result[f"trim_step_mv_slice{k}"] = slope * 1e3
        result[f"half_step_in_steps_slice{k}"] = halves[k] / slope

        # the search's configuration: INN on H, no half step, no trim
        h_offset = found[k, "h"][0]
        untrimmed = h_offset + intercept + slope * codes[k] + halves[k]
        at_code0, at_code31, margin = trim_range(untrimmed, slope, intercept)
        result[f"untrimmed_mv_slice{k}"] = untrimmed * 1e3
        result[f"offset_code0_mv_slice{k}"] = at_code0 * 1e3
        result[f"offset_code31_mv_slice{k}"] = at_code31 * 1e3
        margins.append(margin)
        untrimmed_all.append(untrimmed)

        for kind in KINDS:
            offset, width = found[k, kind]
            result[f"trimmed_{kind}_mv_slice{k}"] = offset * 1e3
            result[f"within_{kind}_mv_slice{k}"] = width * 1e3

            # a trip that moves with history counts at its farther end
            trimmed.append(offset + np.sign(offset) * max(-width, 0.0))

        # residual broken down: search truncation, H against array, common mode
        result[f"residual_steps_slice{k}"] = h_offset / slope
        result[f"h_minus_array_mv_slice{k}"] = (h_offset - found[k, "mid"][0]) * 1e3
        result[f"high_minus_low_mv_slice{k}"] = (found[k, "high"][0] - found[k, "low"][0]) * 1e3

    worst, _ = worst_magnitude(trimmed)
    result["release_vcm_mv"] = vcm_release * 1e3
    result["untrimmed_mean_mv"] = float(np.mean(untrimmed_all)) * 1e3
    result["untrimmed_spread_mv"] = float(np.ptp(untrimmed_all)) * 1e3
    result["trim_margin_mv"] = min(margins) * 1e3
    result["trimmed_offset_lsb"] = worst / lsb
    return result


# Model

SINE_CYCLES = 601
DRAWS = 100


def model_parameters(result, vcm, noise, sharing):
    """The model with this run's three comparators and the mux's sharing at this corner.

    The offsets are the trips measured here, so the pedestal at mid-scale and the
    mux's injection are already inside them and the model adds neither. The
    capacitor steps stay as drawn, because this bench does not measure them.
    """
    def each(name, scale=1e-3):
        return tuple(result[f"{name}_slice{k}"] * scale for k in range(SLICES))

    def against_h(kind):
        return tuple((result[f"trimmed_{kind}_mv_slice{k}"] - result[f"trimmed_h_mv_slice{k}"]) * 1e-3
                     for k in range(SLICES))

    return parameters.with_figures(
        measured={
            "vcm": vcm,
            "offset": each("untrimmed_mv"),
            "trim_step": each("trim_step_mv"),
            "half_step": each("half_step_in_steps", 1.0),
            "array_offset_low": against_h("low"),
            "array_offset_mid": against_h("mid"),
            "array_offset_high": against_h("high"),
            "noise": noise,
        },
        mux=sharing,
    )


def model_figures(folder, fitted):
    """SNDR and SFDR of a -1 dBFS sine, and the worst DNL over the mismatch draws."""
    start = clock_time.monotonic()
    sine = [code for _, code in model.run(fitted, model.sine_inputs(cycles=SINE_CYCLES), folder / "model_sine")]
    print(f"calibration: model sine of {len(sine)} samples after {clock_time.monotonic() - start:.0f} s", flush=True)
    records = model.run_draws(fitted, model.ramp_inputs(), folder / "model_draws", draws=DRAWS, workers=1)
    dnl, index = spectrum.worst_dnl([[code for _, code in record] for record in records], source="ramp")
    print(f"calibration: model DNL over {DRAWS} draws after {clock_time.monotonic() - start:.0f} s", flush=True)
    return {
        "sndr_db": spectrum.sndr_db(sine, SINE_CYCLES),
        "sfdr_dbc": spectrum.sfdr_dbc(sine, SINE_CYCLES),
        "dnl_lsb": dnl,
        "dnl_worst_draw": index,
    }


# Command

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref1 = float(os.environ.get("SIGNOFF_VREF1", "1.0"))
    vref2 = float(os.environ.get("SIGNOFF_VREF2", "0.25"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    start = clock_time.monotonic()
    try:
        # estimate the comparator's noise at this corner
        noise = parameters.comparator_noise(folder, header, netlist)
        print(f"calibration: comparator noise {noise * 1e3:.3f} mV rms (.noise estimate)", flush=True)

        # run the logic's own search
        link_logic(folder)
        print(f"calibration: offset search at {corner} in {folder}", flush=True)
        (folder / "search.sp").write_text(search_deck(header, netlist, vdd, vref1, vref2, noise))
        run_ngspice(folder, "search.sp", "search.log")
        codes, vcm, fits = read_search(waveforms.read_table(folder / "search.dat", search_saved()), vdd)
        print(f"calibration: codes {codes} after {clock_time.monotonic() - start:.0f} s", flush=True)

        # bisect every trip on the same devices
        plan = schedule()
        (folder / "measure.sp").write_text(measure_deck(header, netlist, vdd, vref1, vref2, codes, plan))
        log = run_ngspice(folder, "measure.sp", "measure.log")
        brackets = read_brackets(log)
        table = waveforms.read_table(folder / "measure.dat", measure_saved())
        measured_vcm = float(np.mean(waveforms.value_at(table["time"], table["v(xanalog.vcm)"],
                                                        [edge(sample.release) for sample in plan])))
        found = offsets(brackets, array_shifts(table, plan), measured_vcm)
        halves = half_steps(table, plan, codes, fits)
        print(f"calibration: {len(plan)} samples measured after {clock_time.monotonic() - start:.0f} s", flush=True)
        result = figures(codes, vcm, fits, found, halves, vref1)

        # run the model with these three comparators
        sharing = parameters.mux_sharing(folder, header, netlist)
        fitted = model_parameters(result, measured_vcm, noise, sharing)
        result.update(model_figures(folder, fitted))
    except (SimulationError, MeasurementError, waveforms.WaveformError, model.ModelError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    for (k, kind), (offset, width) in found.items():
        spread = f"within {width * 1e3:.3f} mV" if width >= 0 else f"moving {-width * 1e3:.3f} mV with the slice's history"
        print(f"calibration: slice {k} {kind:4s} offset {offset * 1e3:+.3f} mV {spread}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

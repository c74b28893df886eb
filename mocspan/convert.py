"""Conversion bench: the whole converter on transistors at one corner"""

import os
import sys
from pathlib import Path

import numpy as np

from . import calibration, codes as codes_module, levels, model, parameters, power, waveforms
from .bench import (CLOCK, ENABLE_AT, SimulationError, analog_instance, clock_lines, deck_head, link_logic, logic_nets,
                    next_edge, run_ngspice)

SAMPLE_PERIOD = 3 * CLOCK
# rising edges from the first edge after EN to the first sampling instant: 3 synchroniser,
# 16 tied wait, 50 search, 1 track
FIRST_SAMPLE_EDGE = 70
LOGIC_DELAY = 1.0e-9
LATENCY = 8.5 * CLOCK
STOP = 1.80e-6
POWER_WINDOW = 5 * 6 * SAMPLE_PERIOD

OUTPUTS = "DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DCH1 DCH0 READY"
SAVED = ["v(en)", "v(dvalid)", "v(ready)", "v(dch0)", "v(dch1)", *(f"v(dout{bit})" for bit in range(7)),
         "i(vdd)", "i(vref1)", "i(vref2)"]
# kept for the trim search's codes and shifts
SEARCH = calibration.search_saved()
# kept for the rotation plot of the datasheet
ROTATION = ["v(vin)", "v(track0)", "v(track1)", "v(track2)", "v(su0)", "v(sd0)", "v(su1)", "v(sd1)", "v(su2)", "v(sd2)",
            "v(xanalog.auxu)", "v(xanalog.auxd)"]


def first_sample():
    """Expected first sampling instant, from the logic's fixed start-up."""
    return next_edge(ENABLE_AT) + FIRST_SAMPLE_EDGE * CLOCK + LOGIC_DELAY


def deck(header, netlist, vdd, vref1, vref2, max_step="0.25n"):
    applied, points = levels.schedule(first_sample(), SAMPLE_PERIOD, full_scale=vref1)
    pwl = " ".join(f"{time:.4e} {volts:.6f}" for time, volts in points)
    nets = " ".join(logic_nets())
    outputs = OUTPUTS.lower()
    lines = [
        "* Mocspan conversion",
        *deck_head(header, netlist, vdd, vref1, vref2),
        '.include "logic_cosim.spice"',
        "",
        "* input levels, clock and enable through 50 ohm",
        f"Vin in_source 0 PWL({pwl})",
        "Rin in_source vin 50",
        *clock_lines(vdd),
        "",
        analog_instance(),
        f"xlogic clkl enl cmp0 cmp1 cmp2 {nets} {outputs} vdd 0 logic_cosim",
        "",
        ".save " + " ".join(SAVED + SEARCH + ROTATION),
        f".tran 0.25n {STOP:.4e} 0 {max_step} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata convert.dat " + " ".join(SAVED + SEARCH + ROTATION),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", applied


def evaluate(table, applied, vdd, vref1, vref2):
    """Figures of one run: worst code error, enable to first code, mean power."""
    waves = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}
    found = codes_module.read_codes(waves, vdd)
    if not found:
        raise waveforms.WaveformError("no code with READY high")

    # pair each code with the level present at its own sampling instant
    measured, expected = [], []
    for time, code, _channel in found:
        level = levels.level_at(applied, first_sample(), SAMPLE_PERIOD, time - LATENCY)
        if level is not None:
            measured.append(code)
            expected.append(level)
    if len(measured) != len(applied):
        raise waveforms.WaveformError(f"{len(measured)} of {len(applied)} levels converted")
    worst, index = codes_module.worst_error(measured, expected)

    ready_at = found[0][0]
    supplies = {"vdd": (vdd, table["i(vdd)"]), "vref1": (vref1, table["i(vref1)"]), "vref2": (vref2, table["i(vref2)"])}
    watts = power.mean_power(table["time"], list(supplies.values()), ready_at, ready_at + POWER_WINDOW)
    each = {f"power_{name}_mw": power.mean_power(table["time"], [supply], ready_at, ready_at + POWER_WINDOW) * 1e3
            for name, supply in supplies.items()}
    return {
        "code_error_lsb": worst,
        "worst_level_code": expected[index],
        "enable_to_code_us": codes_module.first_code_delay(waves, vdd) * 1e6,
        "power_mw": watts * 1e3,
        **each,
        "codes_converted": len(measured),
    }, list(zip(expected, measured)), ready_at


def model_parameters(folder, header, netlist, table, ready_at, vdd, vref1, vref2):
    """The model's parameters from this run's own search and from block decks at this corner.

    VCM is its mean over the conversion window after READY, where it has settled.
    This run has no offset bisection, so each comparator's untrimmed offset is
    taken at the middle of the trim step that its search ended on, and the array
    phase adds none.
    """
    codes, _, fits = calibration.read_search(table, vdd)
    inside = (table["time"] > ready_at) & (table["time"] < ready_at + POWER_WINDOW)
    search = {
        "vcm": float(np.mean(table["v(xanalog.vcm)"][inside])),
        "offset": tuple(intercept + slope * (code + 0.5) for code, (_, slope, intercept) in zip(codes, fits)),
        "trim_step": tuple(slope for _, slope, _ in fits),
    }
    blocks = {
        "steps": parameters.steps(folder, header, netlist, vref1, vref2),
        "sampler": parameters.pedestal(folder, header, netlist),
        "mux": parameters.mux_sharing(folder, header, netlist),
        "noise": {"noise": parameters.comparator_noise(folder, header, netlist)},
    }
    return codes, parameters.with_figures(search=search, **blocks)


def model_error(pairs, model_codes):
    """Largest difference between the model's and the transistors' codes, sample by sample."""
    if len(model_codes) < len(pairs):
        raise model.ModelError(f"the model gave {len(model_codes)} codes for {len(pairs)} levels")
    errors = [abs(code - model_code) for (_, code), (_, model_code) in zip(pairs, model_codes)]
    return max(errors)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref1 = float(os.environ.get("SIGNOFF_VREF1", "1.0"))
    vref2 = float(os.environ.get("SIGNOFF_VREF2", "0.25"))
    # CONVERT_MAX_STEP caps the time step for the check that the codes do not move with it
    text, applied = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref1, vref2,
                         os.environ.get("CONVERT_MAX_STEP", "0.25n"))
    (folder / "convert.sp").write_text(text)
    link_logic(folder)

    print(f"convert: simulating {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    try:
        run_ngspice(folder, "convert.sp", "convert.log")
    except SimulationError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    table = waveforms.read_table(folder / "convert.dat", SAVED + SEARCH)
    figures, pairs, ready_at = evaluate(table, applied, vdd, vref1, vref2)

    # run the model on the same levels
    try:
        print("convert: block decks for the model's parameters", flush=True)
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        trims, fitted = model_parameters(folder, header, netlist, table, ready_at, vdd, vref1, vref2)
        inputs = [levels.code_centre(level, vref1) for level in applied]
        model_codes = model.run(fitted, inputs, folder / "model")
        figures["model_error_lsb"] = model_error(pairs, model_codes)
    except (SimulationError, model.ModelError, calibration.MeasurementError, waveforms.WaveformError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"convert: trim codes {trims}, model parameters in {folder / 'model' / 'parameters.txt'}")
    for (level, code), (_, model_code) in zip(pairs, model_codes):
        print(f"convert: level {level:3d} code {code:3d} error {code - level:+d} model {model_code:3d}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model runner against known answers"""

import subprocess
import time as clock_time
from dataclasses import replace

import numpy as np
import pytest

from mocspan import LSB_VOLTS, model, spectrum
from mocspan.levels import code_centre, spread_codes
from mocspan.model import ModelError, Parameters


@pytest.fixture(scope="module")
def built():
    print("compiling the model with Verilator and Icarus")
    start = clock_time.monotonic()
    model.build()
    print(f"model built in {clock_time.monotonic() - start:.1f} s")
    return {"verilator": model.PROGRAM, "icarus": model.ICARUS_PROGRAM}


# Run every model test on both builds
@pytest.fixture(params=["verilator", "icarus"])
def program(request, built):
    print(f"running the {request.param} build")
    return built[request.param]


def centres(codes):
    return [code_centre(code) for code in codes]


def test_ideal_codes_at_centres(program, tmp_path):
    print("converting 32 DC levels at code centres with ideal parameters")
    codes = spread_codes(32)
    found = model.run(Parameters(), centres(codes), tmp_path, program)
    assert [code for _, code in found] == codes
    assert [channel for channel, _ in found] == [index % 3 for index in range(len(codes))]


def test_offset_moves_one_channel(program, tmp_path):
    print("moving channel 1's array-phase offset up 3 LSB and channel 2's down 2 LSB")
    # keep every residue clear of its MSB segment's ends, so a shift of 3 stays inside it
    codes = [code for code in range(128) if 4 <= code % 32 <= 27]
    shift = (0.0, 3 * LSB_VOLTS, -2 * LSB_VOLTS)
    parameters = replace(Parameters(), offset=(15e-3, -9e-3, 4e-3),
                         array_offset_low=shift, array_offset_mid=shift, array_offset_high=shift)
    found = model.run(parameters, centres(codes), tmp_path, program)
    moved = {0: 0, 1: -3, 2: 2}
    for index, (channel, code) in enumerate(found):
        assert channel == index % 3
        assert code == codes[index] + moved[channel], f"sample {index} on channel {channel}"


def test_inputs_beyond_range_saturate(program, tmp_path):
    print("converting inputs beyond both ends")
    found = model.run(Parameters(), [-0.2, -0.5 * LSB_VOLTS, 1.0 + 0.5 * LSB_VOLTS, 1.3], tmp_path, program)
    assert [code for _, code in found] == [0, 0, 127, 127]


def test_step_error_moves_code(program, tmp_path):
    print("shrinking channel 0's A down step by 2 LSB")
    parameters = replace(Parameters(), msb_a_down=(30.0, 32.0, 32.0))
    # 0.55 V: A goes down on every channel, so channel 0's residue reads 2 LSB higher
    found = model.run(parameters, [0.55 + 0.5 * LSB_VOLTS] * 3, tmp_path, program)
    wanted = int(0.55 / LSB_VOLTS)
    assert [code for _, code in found] == [wanted + 2, wanted, wanted]


def test_injection_matched_on_h(program, tmp_path):
    print("injecting 15.6 mV at every mux turn-on, then sharing half of H into the array")
    codes = [code for code in range(128) if 4 <= code % 32 <= 27]
    # H and the arrays take the same injection, which the search trims away
    found = model.run(replace(Parameters(), inject_step=LSB_VOLTS * 2), centres(codes), tmp_path / "matched", program)
    assert [code for _, code in found] == codes
    # half of H's 2 LSB shares into the array, so INN starts 1 LSB high on the array
    parameters = replace(Parameters(), inject_step=LSB_VOLTS * 2, share_fraction=0.5)
    found = model.run(parameters, centres(codes), tmp_path / "shared", program)
    assert [code for _, code in found] == [code - 1 for code in codes]


def test_pedestal_slope(program, tmp_path):
    print("sampling with a 5 mV pedestal at mid-scale and 20 mV/V of slope")
    parameters = replace(Parameters(), pedestal_mid=5e-3, pedestal_slope=0.02)
    found = model.run(parameters, centres([12, 64, 115]), tmp_path, program)
    # the search trims the middle away; 0.4 V from the middle the slope moves 1 LSB
    assert [code for _, code in found] == [11, 64, 116]


def test_sine_record(program, tmp_path):
    print("converting 4096 samples of a -1 dBFS sine with noise")
    inputs = model.sine_inputs()
    start = clock_time.monotonic()
    found = model.run(replace(Parameters(), noise=0.26e-3, seed=7), inputs, tmp_path, program)
    print(f"4096 samples in {clock_time.monotonic() - start:.1f} s")
    codes = np.array([code for _, code in found])
    errors = codes - np.floor(np.asarray(inputs) / LSB_VOLTS)
    assert len(codes) == 4096
    assert np.max(np.abs(errors)) <= 1
    assert codes.min() > 0 and codes.max() < 127


def test_sine_inputs():
    print("checking the sine's amplitude and frequency")
    inputs = np.asarray(model.sine_inputs(count=4096, cycles=601, dbfs=-1.0))
    spectrum = np.abs(np.fft.rfft(inputs - inputs.mean()))
    assert int(np.argmax(spectrum)) == 601
    assert inputs.max() == pytest.approx(0.5 + 0.5 * 10 ** (-1 / 20), abs=1e-6)
    assert inputs.min() == pytest.approx(0.5 - 0.5 * 10 ** (-1 / 20), abs=1e-6)


def test_ramp_fills_codes_evenly():
    print("checking the ramp's code density")
    inputs = np.asarray(model.ramp_inputs())
    codes = np.clip(np.floor(inputs / LSB_VOLTS).astype(int), 0, 127)
    counts = np.bincount(codes, minlength=128)
    assert len(counts) == 128 and np.all(counts[1:127] == 17) and counts[0] == counts[127] == 34


def test_ideal_ramp_has_no_dnl(program, tmp_path):
    print("measuring DNL of the ideal model on the ramp")
    found = model.run(Parameters(), model.ramp_inputs(), tmp_path, program)
    linearity = spectrum.dnl_inl([code for _, code in found], source="ramp")
    assert np.max(np.abs(linearity.dnl)) < 1e-9


def test_wide_step_shows_in_dnl(program, tmp_path):
    print("widening both arrays' 1-unit up step by half an LSB")
    parameters = replace(Parameters(), aux_1_up=(1.5, 1.5))
    found = model.run(parameters, model.ramp_inputs(), tmp_path, program)
    linearity = spectrum.dnl_inl([code for _, code in found], source="ramp")
    dnl = dict(zip(linearity.codes.tolist(), linearity.dnl.tolist()))
    # bit 0 is then decided half an LSB higher wherever bit 1 is set
    for code in (2, 6, 66, 122):
        assert dnl[code] == pytest.approx(0.5, abs=0.1)
        assert dnl[code + 1] == pytest.approx(-0.5, abs=0.1)
        assert dnl[code - 1] == pytest.approx(0.0, abs=0.1)


def test_step_weight():
    print("converting a step error into auxiliary LSB")
    assert model.step_weight(0.25, 0.0, LSB_VOLTS) == pytest.approx(32.0)
    assert model.step_weight(0.25, -1.5, LSB_VOLTS) == pytest.approx(30.5)
    assert model.step_weight(0.25, 0.0, 2 * LSB_VOLTS) == pytest.approx(16.0)


def test_draw_moves_steps_and_offsets():
    print("checking mismatch draws")
    ideal = Parameters()
    first, again, other = ideal.draw(3), ideal.draw(3), ideal.draw(4)
    assert first == again and first != other
    assert first.seed == 3

    # Gather many draws and compare each sigma with its unit count
    draws = [ideal.draw(seed) for seed in range(400)]
    msb_a = np.array([draw.msb_a_up for draw in draws]) - 32
    aux_1 = np.array([draw.aux_1_down for draw in draws]) - 1
    offsets = np.array([draw.offset for draw in draws])
    residual = np.array([draw.array_offset_mid for draw in draws])
    assert np.std(msb_a) == pytest.approx(np.sqrt(8) * 0.003 * 4, rel=0.15)
    assert np.std(aux_1) == pytest.approx(0.003, rel=0.15)
    assert np.std(offsets) == pytest.approx(6e-3, rel=0.15)
    assert np.std(residual) == pytest.approx(1.55e-3, rel=0.15)
    assert np.all(np.array([draw.array_offset_low for draw in draws]) == residual)


def test_parameter_lines():
    print("checking the parameter file's names")
    lines = Parameters().lines()
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names)) == 54
    assert "offset_2" in names and "aux_8_up_1" in names and "seed" in names
    assert not any(name.startswith(("unit_sigma", "offset_sigma", "residual")) for name in names)
    with pytest.raises(ValueError):
        Parameters(offset=(0.0, 0.0))


def test_unknown_parameter_fails(program, tmp_path):
    print("giving the model an unknown parameter")
    model.write_files(Parameters(), [0.5], tmp_path)
    with open(tmp_path / "parameters.txt", "a") as file:
        file.write("nokit_gain 1.0\n")
    with pytest.raises(ModelError, match="unknown parameter nokit_gain"):
        model.execute(tmp_path, program)


def test_missing_parameter_fails(program, tmp_path):
    print("leaving share_fraction out")
    model.write_files(Parameters(), [0.5], tmp_path)
    text = (tmp_path / "parameters.txt").read_text()
    (tmp_path / "parameters.txt").write_text("".join(line + "\n" for line in text.splitlines()
                                                     if not line.startswith("share_fraction")))
    with pytest.raises(ModelError, match="share_fraction is missing"):
        model.execute(tmp_path, program)


def test_garbled_parameter_fails(program, tmp_path):
    print("giving a parameter a garbled value")
    model.write_files(Parameters(), [0.5], tmp_path)
    text = (tmp_path / "parameters.txt").read_text().replace("noise 0.0", "noise 0.0x")
    (tmp_path / "parameters.txt").write_text(text)
    with pytest.raises(ModelError, match="not a name and a value"):
        model.execute(tmp_path, program)


def test_garbled_input_fails(program, tmp_path):
    print("giving the model a garbled input")
    model.write_files(Parameters(), [0.5, 0.6], tmp_path)
    (tmp_path / "inputs.txt").write_text("0.5\nhalf\n")
    with pytest.raises(ModelError, match="not one voltage"):
        model.execute(tmp_path, program)


def test_missing_program_fails(tmp_path, monkeypatch):
    print("running without a compiled model")
    with pytest.raises(ModelError, match="no compiled model"):
        model.run(Parameters(), [0.5], tmp_path, tmp_path / "nokit.vvp")
    monkeypatch.setattr(model, "PROGRAM", tmp_path / "nokit")
    with pytest.raises(ModelError, match="no compiled model"):
        model.run(Parameters(), [0.5], tmp_path)
    with pytest.raises(ModelError, match="no compiled model"):
        model.run_draws(Parameters(), [0.5], tmp_path, draws=2)


def codes_of(found):
    return [code for _, code in found]


def test_builds_agree_on_sine(built, tmp_path):
    print("converting the noisy -1 dBFS sine on both builds")
    parameters = replace(Parameters(), noise=0.26e-3, seed=1)
    found = {}
    for name, program in built.items():
        start = clock_time.monotonic()
        found[name] = model.run(parameters, model.sine_inputs(), tmp_path / name, program)
        print(f"{name}: 4096 samples in {clock_time.monotonic() - start:.2f} s")
    assert len(found["verilator"]) == 4096
    assert found["verilator"] == found["icarus"]


def test_builds_agree_on_draws(built, tmp_path):
    print("converting 5 mismatch draws of the ramp on both builds")
    found = {}
    for name, program in built.items():
        start = clock_time.monotonic()
        found[name] = model.run_draws(Parameters(), model.ramp_inputs(), tmp_path / name, draws=5, program=program)
        print(f"{name}: 5 draws in {clock_time.monotonic() - start:.2f} s")
    assert len(found["verilator"]) == 5
    assert found["verilator"] == found["icarus"]
    assert found["verilator"][0] != found["verilator"][1]


def test_draws_match_single_runs(built, tmp_path):
    print("comparing 4 draws in one process, in two, and one a run")
    ideal = Parameters()
    inputs = model.ramp_inputs()
    together = model.run_draws(ideal, inputs, tmp_path / "together", draws=4, first_seed=11)
    shared = model.run_draws(ideal, inputs, tmp_path / "shared", draws=4, first_seed=11, workers=2)
    alone = [model.run(ideal.draw(11 + index), inputs, tmp_path / f"alone{index}") for index in range(4)]
    assert together == alone
    assert shared == alone
    assert [(tmp_path / "together" / f"draw{index:03d}" / "codes.txt").is_file() for index in range(4)] == [True] * 4


def test_noise_follows_seed(tmp_path):
    print("converting a mid-scale transition with 1 LSB of noise under three seeds")
    inputs = [64 * LSB_VOLTS] * 90
    noisy = replace(Parameters(), noise=LSB_VOLTS)
    first = codes_of(model.run(replace(noisy, seed=5), inputs, tmp_path / "first"))
    again = codes_of(model.run(replace(noisy, seed=5), inputs, tmp_path / "again"))
    other = codes_of(model.run(replace(noisy, seed=6), inputs, tmp_path / "other"))
    quiet = codes_of(model.run(Parameters(), inputs, tmp_path / "quiet"))
    assert first == again and first != other
    assert len(set(quiet)) == 1
    assert 10 < sum(code >= 64 for code in first) < 80


def test_random_start_is_reset(built, tmp_path):
    print("starting the Verilator build from random register values")
    inputs = model.ramp_inputs()
    plain = model.run(Parameters().draw(2), inputs, tmp_path)
    for seed in (3, 4):
        line = model.command(built["verilator"], [f"+parameters={tmp_path / 'parameters.txt'}",
                                                  f"+inputs={tmp_path / 'inputs.txt'}",
                                                  f"+codes={tmp_path / 'random.txt'}",
                                                  "+verilator+rand+reset+2", f"+verilator+seed+{seed}"])
        result = subprocess.run(line, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        assert model.read_codes(tmp_path / "random.txt", len(inputs)) == plain


def test_missing_draw_fails(built, tmp_path):
    print("running draws with one parameter file missing")
    model.run_draws(Parameters(), [0.5, 0.6], tmp_path, draws=3)
    (tmp_path / "draw001" / "parameters.txt").unlink()
    with pytest.raises(ModelError, match="cannot open parameter file"):
        model.execute_draws(tmp_path, 0, 3)
    with pytest.raises(ModelError, match="one draw"):
        model.run_draws(Parameters(), [0.5], tmp_path, draws=0)


def test_bad_codes_fail(tmp_path):
    print("reading missing, short and garbled code files")
    path = tmp_path / "codes.txt"
    with pytest.raises(ModelError, match="no codes"):
        model.read_codes(path, 3)
    path.write_text("0 12\n1 13\n")
    with pytest.raises(ModelError, match="holds 2 codes"):
        model.read_codes(path, 3)
    path.write_text("0 12\n1 x3\n2 14\n")
    with pytest.raises(ModelError, match="line 2"):
        model.read_codes(path, 3)
    path.write_text("0 12\n3 13\n2 14\n")
    with pytest.raises(ModelError, match="out of range"):
        model.read_codes(path, 3)
    path.write_text("0 12\n1 128\n2 14\n")
    with pytest.raises(ModelError, match="out of range"):
        model.read_codes(path, 3)
    path.write_text("0 12\n1 13\n2 14\n")
    assert model.read_codes(path, 3) == [(0, 12), (1, 13), (2, 14)]

"""Readers of the datasheet plots"""

import numpy as np
import pytest

from mocspan import convert, plots, spectrum

SAMPLES = 4096
CYCLES = 601
AMPLITUDE = 64 * 10 ** (-1 / 20)
LEVELS = [4 * index + 1 for index in range(32)]


def sine_codes(phase=0.3):
    time = np.arange(SAMPLES)
    level = 64 + AMPLITUDE * np.sin(2 * np.pi * CYCLES * time / SAMPLES + phase)
    return np.clip(np.floor(level), 0, 127).astype(int)


def ramp_codes(shift=0.0, code=40, per_lsb=20):
    """Ramp past both ends through ideal edges, with the upper edge of one code moved by shift LSB."""
    edges = np.arange(1, 128, dtype=float)
    edges[code] += shift
    level = -2 + (np.arange(131 * per_lsb) + 0.5) / per_lsb
    return np.searchsorted(edges, level, side="right")


def write_record(path, codes):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{index % 3} {code}\n" for index, code in enumerate(codes)))


def calibration_figures(untrimmed=(10.0, 2.5, -4.0), sndr=40.0, sfdr=50.0, dnl=0.3):
    figures = {}
    for k in range(3):
        figures[f"untrimmed_mv_slice{k}"] = untrimmed[k]
        for index, kind in enumerate(plots.OFFSET_KINDS):
            figures[f"trimmed_{kind}_mv_slice{k}"] = 0.1 * (index + 1) * (k + 1)
    figures.update(trimmed_offset_lsb=0.2, sndr_db=sndr, sfdr_dbc=sfdr, dnl_lsb=dnl)
    return figures


def write_log(path, figures, head="calibration: offset search at tt\nBatch mode\n"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def level_lines(errors=None, model_errors=None):
    errors = errors or [0] * 32
    model_errors = model_errors or [0] * 32
    return "".join(f"convert: level {level:3d} code {level + error:3d} error {error:+d} model {level + model:3d}\n"
                   for level, error, model in zip(LEVELS, errors, model_errors))


def write_cells(folder, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    first = "* slice, extracted by Magic" if extracted else "* slice"
    (folder / "cells.spice").write_text(f"* The cells of bench calibration\n{first}\n.subckt slice A B\n.ends\n")


def write_waveforms(path, vdd=1.8):
    """A short conversion table with one code every 30 ns while READY is high."""
    time = np.arange(0, 400e-9, 0.5e-9)
    columns = {"time": time}
    for name in convert.SAVED + convert.ROTATION:
        columns[name] = np.zeros_like(time)
    columns["v(ready)"] = np.where(time > 50e-9, vdd, 0.0)
    columns["v(dvalid)"] = np.where((time % 30e-9) > 20e-9, vdd, 0.0)
    columns["v(dout0)"] = np.full_like(time, vdd)
    columns["v(track0)"] = np.where((time % 90e-9) < 10e-9, vdd, 0.0)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.6e}" for name in columns) for row in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def signoff_out(root, lowest=("slow_hot", 7), worst_dnl=("fast_hot", 3)):
    """A whole out folder with a known sine and known draws in the chosen runs."""
    out = root / "mocspan"
    sine = sine_codes()
    sndr, sfdr = spectrum.sndr_db(sine), spectrum.sfdr_dbc(sine)
    draws = [ramp_codes(0.2), ramp_codes(0.4, code=70)]
    dnl = max(float(np.abs(spectrum.dnl_inl(codes, source="ramp").dnl).max()) for codes in draws)

    # Write the calibration runs
    for corner in plots.CORNERS:
        for sample in range(1, 11):
            folder = plots.calibration_folder(out, corner, sample)
            figures = calibration_figures(sndr=sndr if (corner, sample) == lowest else sndr + 1,
                                          sfdr=sfdr, dnl=dnl if (corner, sample) == worst_dnl else dnl - 0.1)
            write_log(folder / "command.log", figures)
            write_cells(folder)
    write_record(plots.calibration_folder(out, *lowest) / "model_sine" / "codes.txt", sine)
    for index, codes in enumerate(draws):
        write_record(plots.calibration_folder(out, *worst_dnl) / "model_draws" / f"draw{index:03d}" / "codes.txt",
                     codes)

    # Write the conversion runs
    for corner in plots.CORNERS:
        folder = plots.convert_folder(out, corner)
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"convert: simulating {corner}\n" + level_lines() + "code_error_lsb = 0\n")
        write_cells(folder)
    return out


def test_figures_of_a_known_log(tmp_path):
    print("reading known figures from a calibration log")
    path = tmp_path / "command.log"
    write_log(path, calibration_figures(untrimmed=(10.2427, 2.5, -4.0), sndr=39.5))
    figures = plots.read_figures(path, plots.CALIBRATION_FIGURES)
    assert figures["untrimmed_mv_slice0"] == pytest.approx(10.2427)
    assert figures["untrimmed_mv_slice2"] == pytest.approx(-4.0)
    assert figures["trimmed_high_mv_slice2"] == pytest.approx(1.2)
    assert figures["sndr_db"] == pytest.approx(39.5)


@pytest.mark.parametrize("damage", ["missing file", "missing figure", "garbled value", "repeated figure", "nan"])
def test_figures_fail_on_a_bad_log(tmp_path, damage):
    print(f"checking that a log with a {damage} fails")
    path = tmp_path / "command.log"
    figures = calibration_figures()
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    if damage == "missing figure":
        text = text.replace("sfdr_dbc = 50.0\n", "")
    elif damage == "garbled value":
        text = text.replace("dnl_lsb = 0.3", "dnl_lsb = 0.3x")
    elif damage == "repeated figure":
        text += "sndr_db = 41.0\n"
    elif damage == "nan":
        text = text.replace("sndr_db = 40.0", "sndr_db = nan")
    if damage != "missing file":
        path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(path, plots.CALIBRATION_FIGURES)


def test_levels_of_a_known_log(tmp_path):
    print("reading the 32 level lines of a conversion log")
    errors = [0] * 32
    errors[20] = -1
    model_errors = [0] * 32
    model_errors[5] = 2
    path = tmp_path / "command.log"
    path.write_text("convert: simulating tt\n" + level_lines(errors, model_errors) + "code_error_lsb = 1\n")
    rows = plots.read_levels(path)
    assert len(rows) == 32
    assert rows[20] == (81, 80, 81)
    assert rows[5] == (21, 21, 23)
    assert rows[0] == (1, 1, 1)


@pytest.mark.parametrize("damage", ["missing file", "no model column", "31 levels", "wrong error", "repeated level"])
def test_levels_fail_on_a_bad_log(tmp_path, damage):
    print(f"checking that a conversion log with {damage} fails")
    path = tmp_path / "command.log"
    lines = level_lines().splitlines()
    if damage == "no model column":
        lines[3] = lines[3].split(" model")[0]
    elif damage == "31 levels":
        lines = lines[1:]
    elif damage == "wrong error":
        lines[7] = lines[7].replace("error +0", "error +1")
    elif damage == "repeated level":
        lines[1] = lines[0]
    if damage != "missing file":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_levels(path)


@pytest.mark.parametrize("damage", ["missing file", "short", "garbled line", "bad channel", "empty"])
def test_record_fails_when_damaged(tmp_path, damage):
    print(f"checking that a model record that is {damage} fails")
    path = tmp_path / "codes.txt"
    write_record(path, sine_codes())
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "garbled line":
        lines[10] = "1 six"
    elif damage == "bad channel":
        lines[10] = "3 64"
    elif damage == "empty":
        lines = []
    if damage == "missing file":
        path.unlink()
    else:
        path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(plots.PlotError):
        plots.read_record(path, None if damage == "empty" else SAMPLES)


def test_record_codes(tmp_path):
    print("reading a known model record")
    path = tmp_path / "codes.txt"
    write_record(path, [0, 64, 127, 5])
    assert plots.read_record(path).tolist() == [0, 64, 127, 5]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_trimmed_offset_keeps_its_sign(order):
    print(f"picking the largest trimmed offset in order {order}")
    figures = {f"trimmed_{kind}_mv_slice0": value * order
               for kind, value in zip(plots.OFFSET_KINDS, [1.0, -3.5, 2.0, 3.0])}
    assert plots.trimmed_worst(figures, 0) == pytest.approx(-3.5 * order)


@pytest.mark.parametrize("values", [(39.0, 41.0), (41.0, 39.0)])
def test_worst_run_in_both_orders(values):
    print(f"picking the lowest and highest of {values}")
    runs = {("tt", 1): {"sndr_db": values[0]}, ("fast_hot", 2): {"sndr_db": values[1]}}
    lowest = ("tt", 1) if values[0] < values[1] else ("fast_hot", 2)
    highest = ("fast_hot", 2) if lowest == ("tt", 1) else ("tt", 1)
    assert plots.worst_run(runs, "sndr_db", lowest=True) == lowest
    assert plots.worst_run(runs, "sndr_db", lowest=False) == highest


def test_full_scale_and_frequency():
    print("checking dBFS of a -1 dBFS sine and the bin frequency")
    power = spectrum.spectrum(sine_codes())
    assert plots.dbfs(power[CYCLES]) == pytest.approx(-1.0, abs=0.05)
    assert plots.dbfs(0.0) == -120.0
    assert plots.frequency_mhz(CYCLES) == pytest.approx(601 * 33.333 / 4096, rel=1e-4)


def test_spectrum_of_the_lowest_run(tmp_path):
    print("measuring the sine record of the run with the lowest SNDR")
    out = signoff_out(tmp_path)
    runs = plots.calibration_runs(out)
    data = plots.spectrum_data(out, runs)
    assert (data["corner"], data["sample"]) == ("slow_hot", 7)
    assert data["sndr"] == pytest.approx(42.7, abs=0.5)
    assert data["run"] == "mocspan/spec/calibration/slow_hot_sample_7"

    # Expect a logged SNDR that the record does not give to fail
    runs["slow_hot", 7]["sndr_db"] -= 0.5
    with pytest.raises(plots.PlotError):
        plots.spectrum_data(out, runs)


@pytest.mark.parametrize("shifts", [(0.2, 0.4), (0.4, 0.2)])
def test_linearity_of_the_worst_draw(tmp_path, shifts):
    print(f"picking the worst of two draws with code widths moved by {shifts}")
    folder = plots.calibration_folder(tmp_path, "tt", 4) / "model_draws"
    for index, shift in enumerate(shifts):
        write_record(folder / f"draw{index:03d}" / "codes.txt", ramp_codes(shift))
    runs = {("tt", 4): {"dnl_lsb": 0.4}, ("slow_cold", 1): {"dnl_lsb": 0.1}}
    data = plots.linearity_data(tmp_path, runs)
    assert data["draw"] == shifts.index(0.4)
    assert data["draws"] == 2

    # Expect the widened code high and its neighbour low
    dnl = dict(zip(data["result"].codes, data["result"].dnl))
    assert dnl[40] == pytest.approx(0.4, abs=0.06)
    assert dnl[41] == pytest.approx(-0.4, abs=0.06)


def test_linearity_fails_on_a_gap_in_the_draws(tmp_path):
    print("checking that a missing draw folder fails")
    folder = plots.calibration_folder(tmp_path, "tt", 1) / "model_draws"
    write_record(folder / "draw000" / "codes.txt", ramp_codes())
    write_record(folder / "draw002" / "codes.txt", ramp_codes())
    with pytest.raises(plots.PlotError):
        plots.linearity_data(tmp_path, {("tt", 1): {"dnl_lsb": 0.0}})


def test_offsets_per_corner(tmp_path):
    print("collecting 30 untrimmed and trimmed offsets at each corner")
    out = signoff_out(tmp_path)
    data = plots.offsets_data(out, plots.calibration_runs(out))
    for corner in plots.CORNERS:
        assert len(data["untrimmed"][corner]) == 30
        assert len(data["trimmed"][corner]) == 30
    assert data["untrimmed"]["tt"][:3] == [10.0, 2.5, -4.0]
    assert data["trimmed"]["tt"][:3] == pytest.approx([0.4, 0.8, 1.2])
    assert data["source"] == "extracted slice"


def test_mixed_netlists_fail(tmp_path):
    print("checking that extracted and schematic runs do not mix")
    write_cells(tmp_path / "a", extracted=True)
    write_cells(tmp_path / "b", extracted=False)
    assert plots.one_source([tmp_path / "b"]) == "schematic slice"
    with pytest.raises(plots.PlotError):
        plots.one_source([tmp_path / "a", tmp_path / "b"])


def test_command_makes_every_plot(tmp_path):
    print("running the command on a whole synthetic out folder")
    out = signoff_out(tmp_path)
    write_waveforms(plots.convert_folder(out, "tt") / "convert.dat")
    assert plots.main([str(out), "--out", str(tmp_path / "plots")]) == 0
    for name in ["spectrum", "linearity", "transfer", "offsets", "rotation", "code_errors"]:
        path = tmp_path / "plots" / f"{name}.png"
        print(f"  {path.name} {path.stat().st_size} bytes")
        assert 5000 < path.stat().st_size < 80000


@pytest.mark.parametrize("damage", ["no out folder", "no waveforms", "no calibration run", "missing figure"])
def test_command_fails_without_a_plot(tmp_path, damage, capsys):
    print(f"checking that the command stops with {damage}")
    out = signoff_out(tmp_path)
    write_waveforms(plots.convert_folder(out, "tt") / "convert.dat")
    if damage == "no out folder":
        out = tmp_path / "nothing"
    elif damage == "no waveforms":
        (plots.convert_folder(out, "tt") / "convert.dat").unlink()
    elif damage == "no calibration run":
        folder = plots.calibration_folder(out, "fast_hot", 10)
        (folder / "command.log").unlink()
        (folder / "cells.spice").unlink()
        folder.rmdir()
    elif damage == "missing figure":
        log = plots.calibration_folder(out, "tt", 3) / "command.log"
        log.write_text(log.read_text().replace("dnl_lsb", "dnl_lbs"))
    assert plots.main([str(out), "--out", str(tmp_path / "plots")]) == 1
    assert "plots: " in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()

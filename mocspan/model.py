"""Real-number model runs"""

import os
import subprocess
import threading
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import BITS, LSB_VOLTS

ROOT = Path(__file__).resolve().parents[1]

# The benches run the Verilator build. The Icarus build of the same sources
# stays for the tests, which check that both give the same codes.
PROGRAM = ROOT / "build" / "model" / "model_run"
ICARUS_PROGRAM = ROOT / "build" / "model" / "model_run.vvp"
VVP = os.environ.get("VVP", "vvp")
CHANNELS = 3
ARRAYS = 2
TIMEOUT_SECONDS = 600
DRAW_TIMEOUT_SECONDS = 20

# Ramp for code density: 17 samples a code, one code beyond each end
DNL_SAMPLES = 17 * (2**BITS + 2)
RAMP_OVERRANGE = LSB_VOLTS

# One unit of each array in auxiliary LSB: TOP's units swing VREF1 on 32 units,
# the auxiliary array's swing VREF2 on 32.
MSB_UNIT_LSB = 4.0
AUX_UNIT_LSB = 1.0

# fields that size the mismatch draws and are not passed to the model
DRAW = {"draw": True}


class ModelError(RuntimeError):
    pass


def each_channel(value):
    return field(default=(float(value),) * CHANNELS)


def each_array(value):
    return field(default=(float(value),) * ARRAYS)


@dataclass(frozen=True)
class Parameters:
    """Model parameters at their ideal values.

    Voltages are in volts and steps in auxiliary LSB. A tuple holds one value for
    each channel (three) or each auxiliary array (two, U then D).
    """

    # sampler bench
    pedestal_mid: float = 0.0  # pedestal_0v5_mv
    pedestal_slope: float = 0.0  # V/V, pedestal_1v_mv less pedestal_0v_mv over 1 V

    # reference bench
    vcm: float = 0.5  # vcm_v

    # steps bench
    aux_lsb: float = LSB_VOLTS  # aux_lsb_mv
    msb_a_up: tuple = each_channel(32)  # msb_a_up_error_lsb
    msb_a_down: tuple = each_channel(32)  # msb_a_down_error_lsb
    msb_b_up: tuple = each_channel(16)  # msb_b_up_error_lsb
    msb_b_down: tuple = each_channel(16)  # msb_b_down_error_lsb
    aux_8_up: tuple = each_array(8)  # aux_8_up_error_lsb
    aux_4_up: tuple = each_array(4)  # aux_4_up_error_lsb
    aux_2_up: tuple = each_array(2)  # aux_2_up_error_lsb
    aux_1_up: tuple = each_array(1)  # aux_1_up_error_lsb
    aux_8_down: tuple = each_array(8)  # aux_8_down_error_lsb
    aux_4_down: tuple = each_array(4)  # aux_4_down_error_lsb
    aux_2_down: tuple = each_array(2)  # aux_2_down_error_lsb
    aux_1_down: tuple = each_array(1)  # aux_1_down_error_lsb

    # mux bench
    share_fraction: float = 0.0  # share_fraction
    inject_step: float = 0.0  # inject_step_mv

    # calibration bench, one comparator a channel
    offset: tuple = each_channel(0)  # untrimmed_mv_slice<k>
    trim_step: tuple = each_channel(1.55e-3)  # V a code, trim_step_mv_slice<k>
    half_step: tuple = each_channel(0.5)  # trim steps, half_step_in_steps_slice<k>
    array_offset_low: tuple = each_channel(0)  # trimmed_low_mv_slice<k> less trimmed_h_mv_slice<k>
    array_offset_mid: tuple = each_channel(0)  # trimmed_mid_mv_slice<k> less trimmed_h_mv_slice<k>
    array_offset_high: tuple = each_channel(0)  # trimmed_high_mv_slice<k> less trimmed_h_mv_slice<k>

    # comparator noise bench, a .noise estimate
    noise: float = 0.0  # V rms, noise_mv
    seed: int = 1

    # Mismatch draws. The kit's models give the MIM capacitor no local mismatch,
    # so unit_sigma is an assumed relative sigma for one 47.0 fF unit. The offset
    # sigma is the architecture's comparator bound, which the search then trims,
    # and the offset left after the trim, on the array phase, has a sigma of one
    # trim step.
    unit_sigma: float = field(default=0.003, metadata=DRAW)
    offset_sigma: float = field(default=6e-3, metadata=DRAW)
    residual_sigma_steps: float = field(default=1.0, metadata=DRAW)

    def __post_init__(self):
        for item in fields(self):
            if not isinstance(item.default, tuple):
                continue
            value = tuple(float(entry) for entry in getattr(self, item.name))
            if len(value) != len(item.default):
                raise ValueError(f"{item.name} needs {len(item.default)} values, got {len(value)}")
            object.__setattr__(self, item.name, value)

    def lines(self):
        """Name and value lines for the model, a tuple's entries suffixed with their index."""
        found = []
        for item in fields(self):
            if item.metadata.get("draw"):
                continue
            value = getattr(self, item.name)
            if isinstance(value, tuple):
                found += [f"{item.name}_{index} {float(entry)!r}" for index, entry in enumerate(value)]
            elif item.name == "seed":
                found.append(f"seed {int(value)}")
            else:
                found.append(f"{item.name} {float(value)!r}")
        return found

    def draw(self, seed):
        """Parameters of one mismatch draw, with the comparator noise seeded from it too.

        Each step moves by the sigma of its own units, independent on the up and down
        halves. The untrimmed offset moves by offset_sigma, and every common-mode point
        of the array phase moves together by residual_sigma_steps trim steps.
        """
        generator = np.random.default_rng(seed)
        changes = {"seed": int(seed)}

        # Draw the capacitor steps
        for name in ("msb_a_up", "msb_a_down", "msb_b_up", "msb_b_down"):
            changes[name] = self.step_draw(generator, getattr(self, name), MSB_UNIT_LSB)
        for units in (8, 4, 2, 1):
            for side in ("up", "down"):
                name = f"aux_{units}_{side}"
                changes[name] = self.step_draw(generator, getattr(self, name), AUX_UNIT_LSB)

        # Draw the comparator offsets
        changes["offset"] = tuple(float(value) for value in
                                  np.asarray(self.offset) + generator.normal(0.0, self.offset_sigma, CHANNELS))
        residual = generator.normal(0.0, 1.0, CHANNELS) * self.residual_sigma_steps * np.asarray(self.trim_step)
        for name in ("array_offset_low", "array_offset_mid", "array_offset_high"):
            changes[name] = tuple(float(value) for value in np.asarray(getattr(self, name)) + residual)
        return replace(self, **changes)

    def step_draw(self, generator, weights, unit_lsb):
        weights = np.asarray(weights, dtype=float)
        units = np.round(weights / unit_lsb)
        sigma = np.sqrt(units) * self.unit_sigma * unit_lsb
        return tuple(float(value) for value in weights + generator.normal(0.0, 1.0, len(weights)) * sigma)


def step_weight(ideal_volts, error_lsb, aux_lsb, lsb=LSB_VOLTS):
    """Step in auxiliary LSB from the steps bench's error against its ideal voltage."""
    return (ideal_volts + error_lsb * lsb) / aux_lsb


# Inputs

def sine_inputs(count=4096, cycles=601, dbfs=-1.0, full_scale=1.0):
    """One sample a conversion of a sine about mid-scale, dbfs against a full-scale sine."""
    amplitude = full_scale / 2 * 10 ** (dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return list(full_scale / 2 + amplitude * np.sin(phase))


def ramp_inputs(count=DNL_SAMPLES, overrange=RAMP_OVERRANGE, full_scale=1.0):
    """A rising ramp from overrange below the range to overrange above it, evenly
    spaced and with no sample on an ideal transition, for DNL by code density."""
    low, high = -overrange, full_scale + overrange
    return list(low + (np.arange(count) + 0.5) * (high - low) / count)


# Runs

def build():
    """Compile the model for command runs."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"make model failed: {result.stderr.strip() or result.stdout.strip()}")
    return PROGRAM


def write_inputs(inputs, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError("inputs must be a non-empty list of finite voltages")
    (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in values.tolist()))
    return len(values)


def write_parameters(parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text("\n".join(parameters.lines()) + "\n")


def write_files(parameters, inputs, folder):
    count = write_inputs(inputs, folder)
    write_parameters(parameters, folder)
    return count


def command(program, arguments):
    """Command line of a compiled model, an Icarus one through vvp."""
    program = Path(program or PROGRAM)
    if not program.is_file():
        raise ModelError(f"no compiled model at {program} (make model)")
    if program.suffix == ".vvp":
        return [VVP, "-n", str(program), *arguments]
    return [str(program), *arguments]


def check_result(result, folder, log):
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise ModelError(f"model run in {folder} failed: " + " / ".join(lines[-3:]))


def execute(folder, program=None, timeout=TIMEOUT_SECONDS):
    """Run the compiled model on the folder's files; return its printout."""
    folder = Path(folder)
    arguments = [f"+parameters={folder / 'parameters.txt'}", f"+inputs={folder / 'inputs.txt'}",
                 f"+codes={folder / 'codes.txt'}"]
    line = command(program, arguments)
    (folder / "codes.txt").unlink(missing_ok=True)
    try:
        result = subprocess.run(line, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run in {folder} timed out after {timeout} s") from None
    check_result(result, folder, "model.log")
    return result.stdout


def execute_draws(folder, first, draws, program=None, timeout=TIMEOUT_SECONDS):
    """Run the draw folders first onwards in one process, each drawNNN holding its
    own parameters.txt, on the folder's inputs.txt; return the printout."""
    folder = Path(folder)
    arguments = [f"+draws={draws}", f"+first={first}", f"+folder={folder}", f"+inputs={folder / 'inputs.txt'}"]
    line = command(program, arguments)
    for index in range(first, first + draws):
        (folder / f"draw{index:03d}" / "codes.txt").unlink(missing_ok=True)

    # Follow the printout, reporting every tenth draw, and stop a run that overstays
    start = clock_time.monotonic()
    printout = []
    process = subprocess.Popen(line, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    try:
        for text in process.stdout:
            printout.append(text)
            if text.startswith("model_run: draw ") and text.split()[2].isdigit():
                done = int(text.split()[2]) - first + 1
                if done % 10 == 0 or done == draws:
                    print(f"model: {done} of {draws} draws from draw{first:03d} after "
                          f"{clock_time.monotonic() - start:.1f} s", flush=True)
        returncode = process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    result = subprocess.CompletedProcess(line, returncode, "".join(printout), "")
    if timed_out:
        (folder / f"model{first:03d}.log").write_text(result.stdout)
        raise ModelError(f"model draws in {folder} timed out after {timeout} s")
    check_result(result, folder, f"model{first:03d}.log")
    return result.stdout


def read_codes(path, count):
    """(channel, code) lines of a run; every one of count samples must be there."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no codes in {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            channel, code = (int(word) for word in words)
        except ValueError:
            raise ModelError(f"{path} line {number} is not a channel and a code: {line!r}") from None
        if not 0 <= channel < CHANNELS or not 0 <= code < 2**BITS:
            raise ModelError(f"{path} line {number} is out of range: {line!r}")
        codes.append((channel, code))
    if len(codes) != count:
        raise ModelError(f"{path} holds {len(codes)} codes, expected {count}")
    return codes


def run(parameters, inputs, folder, program=None):
    """Convert one input voltage a sample; return (channel, code) for each."""
    start = clock_time.monotonic()
    count = write_files(parameters, inputs, folder)
    execute(folder, program)
    codes = read_codes(Path(folder) / "codes.txt", count)
    print(f"model: {count} samples in {folder} took {clock_time.monotonic() - start:.1f} s", flush=True)
    return codes


def run_draws(parameters, inputs, folder, draws=100, first_seed=1, workers=1, program=None):
    """Codes of every mismatch draw, each draw's files in its own folder drawNNN.

    The draws are shared out in order among workers processes, each of which runs
    its own share one after another, resetting the logic before each.
    """
    folder = Path(folder)
    start = clock_time.monotonic()
    if draws < 1 or workers < 1:
        raise ModelError(f"run_draws needs at least one draw and one worker, got {draws} and {workers}")

    # Write the draws' parameters beside one input file
    count = write_inputs(inputs, folder)
    for index in range(draws):
        write_parameters(parameters.draw(first_seed + index), folder / f"draw{index:03d}")

    # Run each share in its own process
    shares = [share for share in np.array_split(np.arange(draws), min(workers, draws)) if len(share)]
    timeout = TIMEOUT_SECONDS + draws * DRAW_TIMEOUT_SECONDS
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        list(pool.map(lambda share: execute_draws(folder, int(share[0]), len(share), program, timeout), shares))
    print(f"model: {draws} draws of {count} samples in {folder} took {clock_time.monotonic() - start:.1f} s",
          flush=True)

    # Read every draw's codes
    return [read_codes(folder / f"draw{index:03d}" / "codes.txt", count) for index in range(draws)]

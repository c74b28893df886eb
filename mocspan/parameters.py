"""Model parameters from block simulations at the bench's corner"""

from dataclasses import replace

from . import LSB_VOLTS, blocks
from .model import ARRAYS, CHANNELS, Parameters, step_weight

STEP_NAMES = [f"msb_{group}_{side}_error_lsb" for group in "ab" for side in ("up", "down")]
STEP_NAMES += [f"aux_{units}_{side}_error_lsb" for units in (8, 4, 2, 1) for side in ("up", "down")]
STEP_NAMES += ["aux_lsb_mv"]
PEDESTAL_NAMES = ["pedestal_0v_mv", "pedestal_0v5_mv", "pedestal_1v_mv"]
MUX_NAMES = ["share_fraction", "inject_step_mv"]
NOISE_NAMES = ["noise_mv"]


def comparator_noise(folder, header, netlist):
    """Comparator input noise in volts rms, the .noise estimate."""
    return blocks.run_deck(folder, "comparator_noise.sp", header, netlist, NOISE_NAMES)["noise_mv"] * 1e-3


def mux_sharing(folder, header, netlist):
    """The mux's charge sharing.

    Its injection is part of every offset that the benches measure or infer at
    the comparator, so the model keeps its own injection at zero.
    """
    figures = blocks.run_deck(folder, "mux.sp", header, netlist, MUX_NAMES)
    return {"share_fraction": figures["share_fraction"]}


def steps(folder, header, netlist, vref1, vref2):
    """Capacitor steps in auxiliary LSB, measured with every load connected on channel 0 and array U."""
    figures = blocks.run_deck(folder, "steps.sp", header, netlist, STEP_NAMES)
    aux_lsb = figures["aux_lsb_mv"] * 1e-3
    lsb = vref1 * LSB_VOLTS
    found = {"aux_lsb": aux_lsb}
    for group, share in (("a", 4), ("b", 8)):
        for side in ("up", "down"):
            weight = step_weight(vref1 / share, figures[f"msb_{group}_{side}_error_lsb"], aux_lsb, lsb)
            found[f"msb_{group}_{side}"] = (weight,) * CHANNELS
    for units in (8, 4, 2, 1):
        for side in ("up", "down"):
            weight = step_weight(vref2 * units / 32, figures[f"aux_{units}_{side}_error_lsb"], aux_lsb, lsb)
            found[f"aux_{units}_{side}"] = (weight,) * ARRAYS
    return found


def pedestal(folder, header, netlist):
    """The sampling pedestal's slope over the range.

    The pedestal at mid-scale is trimmed through the replica and is part of every
    measured offset, so the model keeps its own mid-scale value at zero.
    """
    figures = blocks.run_deck(folder, "sampler.sp", header, netlist, PEDESTAL_NAMES)
    return {"pedestal_slope": (figures["pedestal_1v_mv"] - figures["pedestal_0v_mv"]) * 1e-3}


def with_figures(parameters=None, **groups):
    """Parameters with every group of block figures applied."""
    changes = {}
    for group in groups.values():
        changes.update(group)
    return replace(parameters or Parameters(), **changes)

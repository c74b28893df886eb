"""Shared pieces of the converter benches"""

import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 10e-9
FIRST_EDGE = 5e-9
ENABLE_AT = 52e-9

CHANNEL_SIGNALS = "TRACK{k} TIE{k} HRST{k} UP1_{k} DN1_{k} UP0_{k} DN0_{k} T{k}_4 T{k}_3 T{k}_2 T{k}_1 T{k}_0 APPLY{k} HALF{k} SH{k} SU{k} SD{k} CEN{k}"
ARRAY_SIGNALS = "ARST{j} AU{j}_3 AU{j}_2 AU{j}_1 AU{j}_0 AD{j}_3 AD{j}_2 AD{j}_1 AD{j}_0"
MODEL = "build/logic/mocspan_cosim.vvp"
# Assemblies that the decks include after the cells' netlist
ASSEMBLIES = ["channel", "mocspan_analog"]


class SimulationError(RuntimeError):
    pass


def logic_nets():
    """Nets from the logic into the analog top level, in port order."""
    nets = [CHANNEL_SIGNALS.format(k=k) for k in range(3)] + [ARRAY_SIGNALS.format(j=j) for j in range(2)]
    return " ".join(nets).lower().split()


def next_edge(when):
    """First rising clock edge after when."""
    return FIRST_EDGE + CLOCK * (math.floor((when - FIRST_EDGE) / CLOCK + 1e-9) + 1)


def deck_head(header, netlist, vdd, vref1, vref2):
    """Models, cells, assemblies and supplies, as every converter deck begins."""
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT}/spice/{name}.spice"' for name in ASSEMBLIES),
        "",
        *supply_lines(vdd, vref1, vref2),
    ]


def supply_lines(vdd, vref1, vref2):
    return [
        "* supplies and references through the bench's own impedances",
        f"Vdd vdd 0 {vdd}",
        f"Vref1 ref1_source 0 {vref1}",
        "Rref1 ref1_source ref1_wire 10",
        "Lref1 ref1_wire vref1 1n",
        f"Vref2 ref2_source 0 {vref2}",
        "Rref2 ref2_source ref2_wire 10",
        "Lref2 ref2_wire vref2 1n",
    ]


def clock_lines(vdd, enable_at=ENABLE_AT):
    """Clock from FIRST_EDGE and enable rising at enable_at (None: high from the start), through 50 ohm."""
    if enable_at is None:
        enable = f"Venable enable_source 0 {vdd}"
    else:
        enable = f"Venable enable_source 0 PWL(0 0 {enable_at - 50e-12:.4e} 0 {enable_at + 50e-12:.4e} {vdd})"
    return [
        f"Vclock clock_source 0 PULSE(0 {vdd} {FIRST_EDGE - 50e-12:.4e} 100p 100p 4.9n 10n)",
        "Rclock clock_source clk 50",
        enable,
        "Renable enable_source en 50",
    ]


def analog_instance(vin="vin"):
    return f"xanalog {vin} vref1 vref2 clk en clkl enl cmp0 cmp1 cmp2 {' '.join(logic_nets())} vdd 0 mocspan_analog"


def link_logic(folder):
    """Put the logic wrapper and its compiled model into the run folder.

    The model is linked rather than named by path, because ngspice lowers the
    case of a path in sim_args.
    """
    folder = Path(folder)
    wrapper = (ROOT / "spice/logic_cosim.spice").read_text()
    (folder / "logic_cosim.spice").write_text(wrapper.replace(f"$ROOT/{MODEL}", f"./{Path(MODEL).name}"))
    model = folder / "mocspan_cosim.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(ROOT / MODEL)


def run_ngspice(folder, deck, log):
    """Run one deck in batch mode; raise SimulationError when ngspice fails."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder)
    text = (folder / log).read_text(errors="replace") if (folder / log).exists() else ""
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise SimulationError(f"ngspice failed, see {folder / log}")
    return text

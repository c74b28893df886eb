"""Array steps bench"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import waveforms
from .bench import CLOCK, FIRST_EDGE, ROOT, SimulationError, analog_instance, logic_nets, run_ngspice, supply_lines

ASSEMBLIES = ["slice", "channel", "mocspan_analog"]
TOP_CELL = "mocspan_analog"
UNITS = 32
LOGIC_DELAY = 1.0e-9
EDGE = 100e-12
BEFORE_EDGE = 0.1e-9
INJECTION_FARADS = 25e-15
INJECTION_VOLTS = 0.5
REFERENCE_FARADS = 25e-15
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# nets of the converter's top level, as the flattened netlist names them
NODES = {"top": "xchannel0.top", "h": "xchannel0.xslice.h", "aux": "auxu"}
INN = "xchannel0.xslice.inn"
MSB_PLATES = {"pa": "xchannel0.xarray.pa", "na": "xchannel0.xarray.na",
              "pb": "xchannel0.xarray.pb", "nb": "xchannel0.xarray.nb"}
AUX_PLATES = {f"{side}{bit}": f"xchannel0.xslice.xaux.p{side}{bit}" for side in "ud" for bit in range(4)}

# two samples: each moves A and B once, then the auxiliary array 8, 4, 2, 1 both ways
SAMPLES = [
    {"vin": 0.375, "injection": INJECTION_VOLTS,
     "msb": [("msb_a_up", "up1_0", "pa", 8, +1), ("msb_b_down", "dn0_0", "nb", 4, -1)],
     "aux": ["u", "d"]},
    {"vin": 0.625, "injection": 0.0,
     "msb": [("msb_a_down", "dn1_0", "na", 8, -1), ("msb_b_up", "up0_0", "pb", 4, +1)],
     "aux": ["d", "u"]},
]
SAMPLE_CLOCKS = 15
AUX_WEIGHTS = [8, 4, 2, 1]


class NetlistError(ValueError):
    pass


@dataclass
class Capacitor:
    name: str
    nets: tuple
    farads: float = 0.0
    width: float = 0.0
    length: float = 0.0
    count: int = 1
    mim: bool = False


@dataclass
class Step:
    name: str
    node: str
    plate: str
    units: int
    direction: int
    clock: int


# SPICE numbers and netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of a SPICE number such as 12f, 3.386 or 1.5e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line without a line to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip().lower() for line in lines]


def split_parameters(fields):
    """Split instance fields into positional tokens and name=value parameters."""
    joined = " ".join(fields)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, parameters = [], {}
    for token in re.findall(r"\S+='[^']*'|\S+", joined):
        if "=" in token:
            name, value = token.split("=", 1)
            parameters[name] = value.strip("'")
        else:
            positional.append(token)
    return positional, parameters


def parse_subcircuits(text):
    """{name: (ports, body lines)} for every .subckt in the text."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} not closed before {fields[1]}")
            ports, _ = split_parameters(fields[2:])
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten_capacitors(subcircuits, top):
    """Every capacitor under top, with nets named by instance path (xchannel0.top)."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def net_name(net, prefix, mapping):
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return prefix + net

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy too deep at {prefix}")
        _, body = subcircuits[cell]
        for line in body:
            fields = line.split()
            name = fields[0]
            if name.startswith("c"):
                positional, _ = split_parameters(fields[1:])
                if len(positional) < 3:
                    raise NetlistError(f"{prefix}{name}: capacitor without a value")
                nets = tuple(net_name(net, prefix, mapping) for net in positional[:2])
                found.append(Capacitor(prefix + name, nets, farads=spice_number(positional[2])))
            elif name.startswith("x"):
                positional, parameters = split_parameters(fields[1:])
                if not positional:
                    raise NetlistError(f"{prefix}{name}: instance without a cell")
                cell_name, nets = positional[-1], positional[:-1]
                if cell_name in subcircuits:
                    ports, _ = subcircuits[cell_name]
                    if len(ports) != len(nets):
                        raise NetlistError(f"{prefix}{name}: {len(nets)} nets for {len(ports)} ports of {cell_name}")
                    inner = {port: net_name(net, prefix, mapping) for port, net in zip(ports, nets)}
                    walk(cell_name, f"{prefix}{name}.", inner, depth + 1)
                elif cell_name == MIM_MODEL:
                    found.append(mim_instance(prefix + name, [net_name(net, prefix, mapping) for net in nets], parameters))

    walk(top, "", {}, 0)
    return found


def mim_instance(name, nets, parameters):
    """A MIM capacitor from its instance line's nets and parameters."""
    if len(nets) != 2:
        raise NetlistError(f"{name}: MIM capacitor with {len(nets)} nets")
    try:
        width = spice_number(parameters["w"])
        length = spice_number(parameters["l"])
    except KeyError as missing:
        raise NetlistError(f"{name}: MIM capacitor without {missing.args[0].upper()}") from None
    count = spice_number(parameters.get("m", "1"))
    for key in ("mf", "mult"):
        if spice_number(parameters.get(key, "1")) != 1:
            raise NetlistError(f"{name}: {key}={parameters[key]} is not handled")
    if width <= 0 or length <= 0 or count < 1 or count != int(count):
        raise NetlistError(f"{name}: W={width} L={length} m={count}")
    return Capacitor(name, tuple(nets), width=width, length=length, count=int(count), mim=True)


def capacitors_on(capacitors, node, other=None):
    """Capacitors with one plate on node, and the other on other if given."""
    chosen = []
    for capacitor in capacitors:
        if node not in capacitor.nets:
            continue
        far = capacitor.nets[1] if capacitor.nets[0] == node else capacitor.nets[0]
        if far == node:
            continue
        if other is None or far == other:
            chosen.append(capacitor)
    return chosen


# kit MIM model

def mim_parameters(header, corner_factor=None):
    """Area capacitance (F/um2) and width offset (um) of the kit's MIM at the header's corner."""
    if corner_factor is None:
        match = re.search(r"^\.param\s+corner_factor\s*=\s*([-+.\deE]+)", header, re.M | re.I)
        corner_factor = float(match.group(1)) if match else 1.0
    paths = re.findall(r"^\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?", header, re.M | re.I)
    if len(paths) != 1:
        raise NetlistError(f"header names {len(paths)} MIM parameter files, expected one")
    return mim_values(Path(paths[0]).read_text(), corner_factor)


def mim_values(text, corner_factor=1.0):
    """sw_cap_mim_ca and sw_cap_mim_dw from a kit parameter file, in F/um2 and um."""
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*\}}", text, re.I)
        if not match:
            raise NetlistError(f"no {name} in the MIM parameter file")
        values[name] = float(match.group(1)) + corner_factor * float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_farads(capacitors, area_farads, width_offset):
    """Sum of C = ca (W + dw) (L + dw) over MIM capacitors, the kit's model."""
    total = 0.0
    for capacitor in capacitors:
        if capacitor.mim:
            total += capacitor.count * area_farads * (capacitor.width + width_offset) * (capacitor.length + width_offset)
    return total


def wire_farads(capacitors):
    return sum(capacitor.farads for capacitor in capacitors if not capacitor.mim)


# step arithmetic

def step_error_lsb(step_volts, units, direction, reference, full_scale):
    """A step in LSB of full_scale/128 and its error against reference x units/32.

    The error is taken along the intended direction, so a step that moves the wrong
    way reads as a large negative error.
    """
    if direction not in (-1, 1):
        raise ValueError("direction must be +1 or -1")
    if full_scale <= 0 or reference <= 0:
        raise ValueError("references must be positive")
    lsb = full_scale / 128
    ideal = reference * units / UNITS
    return step_volts / lsb, (direction * step_volts - ideal) / lsb


def node_farads(switched_farads, plate_swing, node_step):
    """Total capacitance on a floating node from one switched group's step."""
    if node_step == 0 or not np.isfinite(node_step):
        raise ValueError("node did not move")
    if plate_swing * node_step <= 0:
        raise ValueError("node moved against its bottom plate")
    return switched_farads * plate_swing / node_step


def injected_farads(injection_farads, source_step, node_step):
    """Capacitance on a node from a step through a known series capacitor, less that capacitor."""
    if node_step == 0 or source_step * node_step <= 0:
        raise ValueError("node did not follow the injection")
    return injection_farads * (source_step / node_step - 1)


def ratio_error_lsb(msb_volts, aux_unit_volts, units=16):
    """MSB step against units auxiliary steps, in auxiliary steps."""
    if aux_unit_volts <= 0:
        raise ValueError("auxiliary step must be positive")
    return abs(msb_volts) / aux_unit_volts - units


def non_mim_percent(total, mim):
    if total <= 0:
        raise ValueError("total capacitance must be positive")
    return 100 * (total - mim) / total


# stimulus

def rising(clock):
    return FIRST_EDGE + clock * CLOCK + LOGIC_DELAY


def falling(clock):
    return FIRST_EDGE + clock * CLOCK + CLOCK / 2 + LOGIC_DELAY


def settled(clock):
    """Just before rising edge clock, with the comparator still in reset."""
    return FIRST_EDGE + clock * CLOCK - BEFORE_EDGE


def initial_levels():
    levels = {net: 0 for net in logic_nets()}
    for channel in range(3):
        levels[f"hrst{channel}"] = 1
        levels[f"sh{channel}"] = 1
        levels[f"t{channel}_4"] = 1
        levels[f"tie{channel}"] = 0 if channel == 0 else 1
    levels["track0"] = 1
    levels["cen0"] = 1
    levels["arst0"] = 1
    levels["arst1"] = 1
    return levels


def program():
    """Logic events (time, net, level), input levels, injection levels and the steps to read."""
    events, vin, injection, steps = [], [], [(0.0, 0.0)], []
    for index, sample in enumerate(SAMPLES):
        start = index * SAMPLE_CLOCKS
        vin.append((falling(start - 1) if index else 0.0, sample["vin"]))

        # track, release TOP and H together, apply the trim code
        events += [(rising(start), "track0", 1), (rising(start), "arst0", 0),
                   (rising(start + 1), "track0", 0), (rising(start + 1), "hrst0", 0),
                   (falling(start + 1), "apply0", 1)]

        # inject a known charge into H while the mux holds it on INN
        injection.append((falling(start + 2), sample["injection"]))
        steps.append(Step(f"h_injection_{index}", NODES["h"], "injection", 0,
                          1 if sample["injection"] > injection[-2][1] else -1, start + 2))

        # move A and B once each
        for offset, (name, net, plate, units, direction) in enumerate(sample["msb"]):
            events.append((falling(start + 3 + offset), net, 1))
            steps.append(Step(name, NODES["top"], MSB_PLATES[plate], units, direction, start + 3 + offset))

        # turn the mux to the auxiliary array and reset H
        events += [(falling(start + 5), "sh0", 0), (falling(start + 5), "hrst0", 1),
                   (falling(start + 5) + 0.5e-9, "su0", 1)]

        # move the auxiliary array 8, 4, 2, 1 one way, then the other
        clock = start + 6
        for side in sample["aux"]:
            for bit, weight in zip((3, 2, 1, 0), AUX_WEIGHTS):
                events.append((falling(clock), f"a{side}0_{bit}", 1))
                direction = 1 if side == "u" else -1
                name = f"aux_{weight}_{'up' if side == 'u' else 'down'}_{index}"
                steps.append(Step(name, INN, AUX_PLATES[f"{side}{bit}"], weight, direction, clock))
                clock += 1

        # return every plate and the mux, reset the array
        back = falling(start + SAMPLE_CLOCKS - 1)
        events += [(back, net, 0) for net in ["su0", "apply0", "up1_0", "dn1_0", "up0_0", "dn0_0",
                                              *(f"a{side}0_{bit}" for side in "ud" for bit in range(4))]]
        events += [(back, "arst0", 1), (back + 0.5e-9, "sh0", 1)]
    stop = settled(len(SAMPLES) * SAMPLE_CLOCKS) + 1e-9
    return sorted(events), vin, injection, steps, stop


def pwl(points, high, stop):
    """PWL text from (time, level) changes, each with a 100 ps edge."""
    text, last = [f"0 {points[0][1] * high:.6g}"], points[0][1]
    for time, level in points[1:]:
        if level == last:
            continue
        text.append(f"{time:.5e} {last * high:.6g} {time + EDGE:.5e} {level * high:.6g}")
        last = level
    text.append(f"{stop:.5e} {last * high:.6g}")
    return "PWL(" + " ".join(text) + ")"


def deck(header, netlist, vdd, vref1, vref2, unit):
    events, vin, injection, steps, stop = program()
    levels = initial_levels()
    changes = {net: [(0.0, level)] for net, level in levels.items()}
    for time, net, level in events:
        changes[net].append((time, level))

    nets = logic_nets()
    saved = sorted({f"v(xanalog.{node})" for node in [*NODES.values(), INN, *MSB_PLATES.values(), *AUX_PLATES.values()]}
                   | {"v(injection)", "v(reference_top)"})
    lines = [
        "* Mocspan array steps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT}/spice/{name}.spice"' for name in ASSEMBLIES),
        "",
        *supply_lines(vdd, vref1, vref2),
        "",
        "* input, clock and enable through 50 ohm",
        f"Vin in_source 0 {pwl(vin, 1.0, stop)}",
        "Rin in_source vin 50",
        f"Vclock clock_source 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} 100p 100p 4.9n 10n)",
        "Rclock clock_source clk 50",
        f"Venable enable_source 0 {vdd}",
        "Renable enable_source en 50",
        "",
        "* logic outputs from ideal sources; the top level buffers them with kit cells",
        *(f"V{net} {net} 0 {pwl(changes[net], vdd, stop)}" for net in nets),
        "",
        "* known charge into H through a bench capacitor; ngspice names flattened nets by",
        "* instance path, so the element reaches H inside the slice",
        f"Vinjection injection 0 {pwl(injection, 1.0, stop)}",
        f"Cinjection injection xanalog.{NODES['h']} {INJECTION_FARADS:.4e}",
        "",
        "* one MIM unit against a bench capacitor, to check the kit's area formula",
        f"Vreference reference_source 0 PWL(0 0 {FIRST_EDGE:.4e} 0 {FIRST_EDGE + EDGE:.4e} 1)",
        f"Creference reference_source reference_top {REFERENCE_FARADS:.4e}",
        "Rreference reference_top 0 1e12",
        f"Xreference reference_top 0 {MIM_MODEL} W={unit.width:.6g} L={unit.length:.6g} MF=1 m=1",
        "",
        analog_instance(),
        "",
        "* comparator latches start decided",
        ".ic " + " ".join(f"v(xanalog.outp{k})=0 v(xanalog.outn{k})={vdd}" for k in range(3)),
        ".save " + " ".join(saved),
        f".tran 0.1n {stop:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata steps.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", steps, saved


# evaluation

def read_steps(table, steps):
    """Node step and plate swing of each step, between the settled instants around it."""
    time = table["time"]
    found = {}
    for step in steps:
        node = table[f"v(xanalog.{step.node})"]
        plate = table["v(injection)"] if step.plate == "injection" else table[f"v(xanalog.{step.plate})"]
        before, after = waveforms.value_at(time, node, [settled(step.clock), settled(step.clock + 1)])
        plate_before, plate_after = waveforms.value_at(time, plate, [settled(step.clock), settled(step.clock + 1)])
        found[step.name] = (after - before, plate_after - plate_before)
    return found


def unit_capacitor(capacitors):
    """The auxiliary array's one-unit capacitor, which sets the LSB."""
    chosen = [capacitor for capacitor in capacitors_on(capacitors, NODES["aux"], AUX_PLATES["u0"]) if capacitor.mim]
    if len(chosen) != 1 or chosen[0].count != 1:
        raise NetlistError(f"expected one unit capacitor on {AUX_PLATES['u0']}, found {len(chosen)}")
    return chosen[0]


def evaluate(found, steps, capacitors, area_farads, width_offset, vref1, vref2):
    figures = {}
    unit = mim_farads([unit_capacitor(capacitors)], area_farads, width_offset)
    figures["c_unit_ff"] = unit * 1e15

    # MSB steps on TOP
    top_charge, top_voltage = 0.0, 0.0
    msb = {}
    for step in steps:
        if step.node != NODES["top"]:
            continue
        node_step, swing = found[step.name]
        _, error = step_error_lsb(node_step, step.units, step.direction, vref1, vref1)
        figures[f"{step.name}_v"] = node_step
        figures[f"{step.name}_error_lsb"] = error
        switched = mim_farads(capacitors_on(capacitors, step.node, step.plate), area_farads, width_offset)
        node_farads(switched, swing, node_step)
        top_charge += switched * abs(swing)
        top_voltage += abs(node_step)
        msb[step.name] = node_step

    # auxiliary steps on INN, both samples averaged
    aux_charge, aux_voltage, aux_units = 0.0, 0.0, 0
    for weight in AUX_WEIGHTS:
        for way, direction in (("up", 1), ("down", -1)):
            names = [step for step in steps if step.name.startswith(f"aux_{weight}_{way}_")]
            volts = np.mean([found[step.name][0] for step in names])
            in_lsb, error = step_error_lsb(volts, weight, direction, vref2, vref1)
            figures[f"aux_{weight}_{way}_lsb"] = in_lsb
            figures[f"aux_{weight}_{way}_error_lsb"] = error
            for step in names:
                node_step, swing = found[step.name]
                switched = mim_farads(capacitors_on(capacitors, NODES["aux"], step.plate), area_farads, width_offset)
                node_farads(switched, swing, node_step)
                aux_charge += switched * abs(swing)
                aux_voltage += abs(node_step)
                aux_units += weight

    # totals: charge moved over voltage seen
    c_top = top_charge / top_voltage
    c_aux = aux_charge / aux_voltage
    c_h = np.mean([injected_farads(INJECTION_FARADS, swing, node_step)
                   for name, (node_step, swing) in found.items() if name.startswith("h_injection")])
    aux_unit_volts = aux_voltage / aux_units
    for key, total in (("top", c_top), ("h", c_h), ("aux", c_aux)):
        on_node = capacitors_on(capacitors, NODES[key])
        mim = mim_farads(on_node, area_farads, width_offset)
        figures[f"c_{key}_ff"] = total * 1e15
        figures[f"c_{key}_units"] = total / unit
        figures[f"mim_{key}_ff"] = mim * 1e15
        figures[f"wire_{key}_ff"] = wire_farads(on_node) * 1e15
        figures[f"non_mim_{key}_ff"] = (total - mim) * 1e15
        figures[f"non_mim_{key}_pct"] = non_mim_percent(total, mim)

    # ratio of the MSB steps to the auxiliary LSB
    figures["aux_lsb_mv"] = aux_unit_volts * 1e3
    figures["msb_a_ratio_error_lsb"] = ratio_error_lsb(np.mean([abs(msb["msb_a_up"]), abs(msb["msb_a_down"])]), aux_unit_volts, 32)
    figures["msb_b_ratio_error_lsb"] = ratio_error_lsb(np.mean([abs(msb["msb_b_up"]), abs(msb["msb_b_down"])]), aux_unit_volts, 16)

    # changes that bring each node to 32 units at this corner
    figures["top_dummy_change_units"] = (UNITS * unit - c_top) / unit
    figures["h_dummy_change_units"] = (UNITS * unit - c_h) / unit
    figures["h_minus_aux_ff"] = (c_h - c_aux) * 1e15
    figures["aux_excess_ff"] = (c_aux - UNITS * unit) * 1e15
    switched_aux = mim_farads(capacitors_on(capacitors, NODES["aux"]), area_farads, width_offset) / unit
    figures["aux_unit_needed_ff"] = (c_aux - switched_aux * unit) / (UNITS - switched_aux) * 1e15
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref1 = float(os.environ.get("SIGNOFF_VREF1", "1.0"))
    vref2 = float(os.environ.get("SIGNOFF_VREF2", "0.25"))
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # read the MIM capacitors on each node from the netlists
    text = Path(netlist_path).read_text() + "".join((ROOT / f"spice/{name}.spice").read_text() for name in ASSEMBLIES)
    capacitors = flatten_capacitors(parse_subcircuits(text), TOP_CELL)
    area_farads, width_offset = mim_parameters(Path(header_path).read_text())
    for key, node in NODES.items():
        count = sum(capacitor.count for capacitor in capacitors_on(capacitors, node) if capacitor.mim)
        print(f"steps: {count} MIM capacitors on {key} ({node})", flush=True)
        if count == 0:
            print(f"steps: no MIM capacitor on {node}", file=sys.stderr)
            return 1

    unit_cell = unit_capacitor(capacitors)
    text, steps, saved = deck(header_path, netlist_path, vdd, vref1, vref2, unit_cell)
    (folder / "steps.sp").write_text(text)
    print(f"steps: simulating {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    try:
        run_ngspice(folder, "steps.sp", "steps.log")
    except SimulationError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    table = waveforms.read_table(folder / "steps.dat", ["v(injection)", "v(reference_top)",
                                                        *(name for name in saved if name.startswith("v(xanalog."))])
    found = read_steps(table, steps)

    # check the area formula against one simulated unit
    reference = waveforms.value_at(table["time"], table["v(reference_top)"], [settled(1)])[0]
    simulated_unit = REFERENCE_FARADS * (1 / reference - 1)
    unit = mim_farads([unit_cell], area_farads, width_offset)
    print(f"steps: MIM unit {simulated_unit * 1e15:.4f} fF simulated, {unit * 1e15:.4f} fF from the kit's formula", flush=True)
    if abs(simulated_unit / unit - 1) > 0.005:
        print("steps: the kit's MIM formula disagrees with its simulation", file=sys.stderr)
        return 1

    for name, (node_step, swing) in found.items():
        print(f"steps: {name:16s} node {node_step * 1e3:+9.4f} mV  plate {swing * 1e3:+9.3f} mV")
    figures = evaluate(found, steps, capacitors, area_farads, width_offset, vref1, vref2)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

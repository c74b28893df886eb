"""Clock-to-input coupling in the extracted slice"""

import os
import re
import sys

CLOCKS = ["clkc", "xcomp_clkb", "outp", "outn"]
INPUTS = ["inp", "gatep", "inn", "h", "in_u", "in_d", "atop"]
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def couplings(lines):
    """Femtofarads between each clock and each input, summed over the netlist's capacitors."""
    total = {(clock, node): 0.0 for clock in CLOCKS for node in INPUTS}
    for line in lines:
        fields = line.lower().split()
        if not fields or not fields[0].startswith("c") or len(fields) < 4:
            continue
        value = re.fullmatch(r"([0-9.e+-]+)([afpn]?)f?", fields[3])
        if value is None:
            raise ValueError(f"unread capacitor: {line.strip()}")
        femto = float(value.group(1)) * SUFFIX[value.group(2)] * 1e15
        for a, b in ((fields[1], fields[2]), (fields[2], fields[1])):
            if (a, b) in total:
                total[(a, b)] += femto
    return total


def main():
    path = os.environ["SIGNOFF_NETLIST"]
    with open(path) as netlist:
        text = netlist.read()
    if ".subckt slice" not in text.lower():
        sys.exit(f"coupling: no slice subcircuit in {path}")
    body = text.lower().split(".subckt slice", 1)[1].split(".ends", 1)[0]
    total = couplings(body.replace("\n+", " ").splitlines())
    for (clock, node), femto in sorted(total.items()):
        print(f"coupling {clock} to {node}: {femto:.4f} fF")
    print(f"clock_coupling_ff = {max(total.values()):.4f}")


if __name__ == "__main__":
    main()

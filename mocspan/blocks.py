"""Block decks run inside a command bench"""

import re
from pathlib import Path

from .bench import ROOT, SimulationError, run_ngspice

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


def read_figures(text, names):
    """Figures printed as `name = number`; every one of names must be there and parse."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"garbled figure line: {name} = {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the block run")
    return {name: found[name] for name in names}


def run_deck(folder, deck, header, netlist, names):
    """Run a bench deck of benches/ on this bench's header and cells, and read its figures.

    The deck keeps its title line; the header and the cells' netlist go right
    after it, as signoff places them for a deck bench.
    """
    folder = Path(folder)
    lines = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(text)
    log = run_ngspice(folder, f"{name}.sp", f"{name}.log")
    return read_figures(log, names)

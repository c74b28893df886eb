"""Clock-to-input coupling from an extracted netlist"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("coupling", Path(__file__).parent.parent / "benches" / "coupling.py")
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)


def test_sums_both_orders_and_suffixes():
    print("coupling: summing one pair written both ways, in farads and femtofarads")
    total = coupling.couplings(["Cw1 CLKC inn 5e-17", "Cw2 inn clkc 0.02f", "Cw3 clkc vss 1p"])
    assert total[("clkc", "inn")] == pytest.approx(0.07)
    assert total[("clkc", "inp")] == 0.0


def test_keeps_other_nets_out():
    print("coupling: a capacitor between two inputs is not a clock coupling")
    total = coupling.couplings(["Cw1 gatep inn 1.5e-15", "Cw2 outn h 2e-16"])
    assert max(total.values()) == pytest.approx(0.2)
    assert total[("outn", "h")] == pytest.approx(0.2)


def test_garbled_value_fails():
    print("coupling: an unreadable value must stop the bench")
    with pytest.raises(ValueError):
        coupling.couplings(["Cw1 clkc inn lots"])

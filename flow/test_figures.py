"""Flow figure tests"""
import pytest

import figures

BASE = {
    "drc_violations_slow": 0, "antenna_violations_slow": 0,
    "setup_slack_ns_slow": 1.0, "hold_slack_ns_slow": 0.5,
    "setup_slack_ns_fast": 2.0, "hold_slack_ns_fast": 0.25,
    "total_mw_typical": 0.8, "leakage_ua_fast": 0.01,
    **{f"power_{block}_mw_typical": 0.1 for block in figures.BLOCKS},
}


def test_worst_slack_either_order():
    # Pick the smaller slack whichever corner and check holds it
    for slow, fast in [(-0.3, 0.2), (0.2, -0.3)]:
        values = dict(BASE, hold_slack_ns_slow=slow, setup_slack_ns_fast=fast)
        assert figures.figures(values)["worst_slack_ns"] == -0.3


def test_violations_add():
    values = dict(BASE, drc_violations_slow=3, antenna_violations_slow=2)
    assert figures.figures(values)["violations"] == 5


def test_missing_figure_fails():
    values = dict(BASE)
    del values["leakage_ua_fast"]
    with pytest.raises(ValueError):
        figures.figures(values)


@pytest.mark.parametrize("line", ["power = ", "power = 1.0 mW", "slack = nan", "Error: no path"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        figures.parse([line])


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        figures.parse(["power = 1", "power = 2"])


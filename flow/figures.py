"""Flow bench figures from the corner reports"""
import re
import sys

LINE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+|nan|-?inf)$")
SLACKS = ["setup_slack_ns_slow", "hold_slack_ns_slow", "setup_slack_ns_fast", "hold_slack_ns_fast"]
BLOCKS = ["sequencer", "msb_sar_0", "msb_sar_1", "msb_sar_2", "lsb_sar_0", "lsb_sar_1",
          "offset_search", "code_output", "clock_tree", "other"]


def parse(lines):
    """Read name = number lines; any other line, a repeat or a non-finite value fails."""
    values = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed line: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise ValueError(f"{name} given twice")
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def figures(values):
    """Return the bench's figures in print order."""
    def need(name):
        if name not in values:
            raise ValueError(f"{name} is missing")
        return values[name]

    result = {
        "violations": need("drc_violations_slow") + need("antenna_violations_slow"),
        "worst_slack_ns": min(need(name) for name in SLACKS),
        "power_mw": need("total_mw_typical"),
        "leakage_ua": need("leakage_ua_fast"),
    }
    for name in SLACKS:
        result[name] = values[name]
    for block in BLOCKS:
        result[f"power_{block}_mw"] = need(f"power_{block}_mw_typical")
    return result


def main():
    with open(sys.argv[1]) as report:
        values = parse(report)
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

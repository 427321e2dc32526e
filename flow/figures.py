"""Figures of the routed engine from the flow's reports"""
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise ValueError(f"unreadable slack line: {line!r}")
        side = "setup" if match.group(1) == "max" else "hold"
        if side in slacks:
            raise ValueError(f"two {side} slack lines")
        slacks[side] = float(match.group(2))
    for side in ("setup", "hold"):
        if side not in slacks:
            raise ValueError(f"no {side} slack in the report")
    return slacks


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    if not reports:
        raise ValueError("no corner reports")
    per_corner = {corner: corner_slacks(text) for corner, text in reports.items()}
    return {side: min(slacks[side] for slacks in per_corner.values())
            for side in ("setup", "hold")}


def route_violations(drc_text, route_log):
    """Violations in the detailed router's report, checked against its last summary."""
    counted = sum(1 for line in drc_text.splitlines() if line.startswith("violation type"))
    summaries = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not summaries:
        raise ValueError("the route log has no DRT-0199 summary")
    if int(summaries[-1]) != counted:
        raise ValueError(f"the report lists {counted} violations and the router's summary {summaries[-1]}")
    return counted


def total_power_mw(text):
    """Total power in mW from report_power."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ValueError(f"unreadable power total: {line!r}")
            try:
                return float(fields[4]) * 1e3
            except ValueError:
                raise ValueError(f"unreadable power total: {line!r}") from None
    raise ValueError("no power total in the report")


def annotated_pins(text):
    """Pins annotated from the VCD, which must cover every port."""
    ports = re.search(r"^ports (\d+)\s*$", text, re.M)
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    if not ports:
        raise ValueError("no port count in the power report")
    if not annotated:
        raise ValueError("no pin was annotated from the VCD")
    if int(annotated.group(1)) < int(ports.group(1)):
        raise ValueError(f"the VCD annotated {annotated.group(1)} pins, fewer than the {ports.group(1)} ports")
    return int(annotated.group(1))


def design_size(text):
    """Cells without fill and the design area in um2."""
    cells = re.search(r"^cells (\d+)\s*$", text, re.M)
    area = re.search(rf"^Design area ({NUMBER}) um\^2", text, re.M)
    if not cells or not area:
        raise ValueError("no cell count or design area in the report")
    return int(cells.group(1)), float(area.group(1))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", nargs=2, metavar=("NAME", "LOG"), required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--power", required=True)
    parser.add_argument("--activity", required=True, help="words naming the activity source")
    arguments = parser.parse_args(argv)

    try:
        slacks = worst_slacks({name: read(log) for name, log in arguments.corner})
        violations = route_violations(read(arguments.drc), read(arguments.route_log))
        power_text = read(arguments.power)
        annotated = annotated_pins(power_text)
        power = total_power_mw(power_text)
        cells, area = design_size(power_text)
    except ValueError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"engine power activity: {arguments.activity}, {annotated} pins from the VCD")
    print(f"setup_slack_ns = {slacks['setup']:.3f}")
    print(f"hold_slack_ns = {slacks['hold']:.3f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"engine_power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

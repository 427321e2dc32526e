#!/usr/bin/env python3
"""Tap loads of the drawn stage."""
import argparse
import subprocess
import sys
from collections import defaultdict

NETLIST = "build/signoff/tdc_stage/netlists/tdc_stage.spice"
PAGE = "doc/tdc_stage-tap-loads.md"
TOLERANCE_FF = 0.3
LINES = (0, 1, 2)

# Nets of the table, by group
TAPS = [f"{kind}_out{line}" for line in LINES for kind in "sf"]
INPUTS = [f"{kind}_in{line}" for line in LINES for kind in "sf"]
GATES = [f"xsel_{side}_nb{line}" for line in LINES for side in ("start", "stop")]
ARBITER = ["start_tap", "stop_tap"]


def wiring(text):
    """Extracted wiring capacitance on each net in fF, coupling counted on both nets."""
    loads = defaultdict(float)
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise ValueError(f"garbled capacitor: {line.strip()}")
        try:
            value = float(words[3]) * 1e15
        except ValueError as error:
            raise ValueError(f"garbled capacitor: {line.strip()}") from error
        if value < 0:
            raise ValueError(f"negative capacitor: {line.strip()}")
        loads[words[1]] += value
        loads[words[2]] += value
        total += value
    if total == 0:
        raise ValueError("no wiring capacitance in the netlist")
    return loads, total


def pick(loads, nets):
    missing = [net for net in nets if net not in loads]
    if missing:
        raise ValueError(f"no wiring on {', '.join(missing)}")
    return {net: loads[net] for net in nets}


def checks(loads):
    """Start against Stop of each line, and the spread over the lines, for taps and inputs."""
    rows = []
    for name, prefix in (("tap", "out"), ("input", "in")):
        for line in LINES:
            difference = loads[f"f_{prefix}{line}"] - loads[f"s_{prefix}{line}"]
            rows.append((f"{name} of line {line}, Stop less Start", round(difference, 3) + 0.0))
        for kind, side in (("s", "Start"), ("f", "Stop")):
            values = [loads[f"{kind}_{prefix}{line}"] for line in LINES]
            rows.append((f"{side} {name}s, spread over the lines", max(values) - min(values)))
    return rows


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def render(loads, total, source):
    """The markdown page."""
    taps = pick(loads, TAPS)
    inputs = pick(loads, INPUTS)
    gates = pick(loads, GATES)
    arbiter = pick(loads, ARBITER)
    lines = [
        "# tdc_stage tap loads",
        "",
        "Each line tap drives the next cell's input and one NAND2 of `tdc_sel3`, drawn beside its cell in the "
        "same place on every delay row. The table gives the extracted wiring capacitance on each net in fF, "
        "coupling included, without the gate and junction capacitance of the devices.",
        "",
        f"The figures come from `{source}` (`signoff run signoff/tdc_stage.toml`, commit {commit()}), "
        "and `python3 -m scripts.tap_loads` writes this page.",
        "",
        "| Line | Start tap | Stop tap | Start input | Stop input | Start nb | Stop nb |",
        "|---|---|---|---|---|---|---|",
    ]
    for line in LINES:
        lines.append(f"| {line} | {taps[f's_out{line}']:.2f} | {taps[f'f_out{line}']:.2f} | "
                     f"{inputs[f's_in{line}']:.2f} | {inputs[f'f_in{line}']:.2f} | "
                     f"{gates[f'xsel_start_nb{line}']:.2f} | {gates[f'xsel_stop_nb{line}']:.2f} |")
    lines += [
        "",
        "Line 0 is the main line. nb is the NAND2 output that runs down to the output NAND3 beside the arbiter.",
        "",
        "| Check | Difference (fF) | Limit (fF) | Result |",
        "|---|---|---|---|",
    ]
    failed = []
    for name, value in checks(loads):
        result = "met" if abs(value) <= TOLERANCE_FF else "missed"
        if result == "missed":
            failed.append(name)
        lines.append(f"| {name} | {value:.2f} | {TOLERANCE_FF} | {result} |")
    lines += [
        "",
        "| Net | Wiring (fF) |",
        "|---|---|",
        f"| `start_tap` into the arbiter | {arbiter['start_tap']:.2f} |",
        f"| `stop_tap` into the arbiter | {arbiter['stop_tap']:.2f} |",
        f"| Stage in all | {total:.1f} |",
        "",
    ]
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--out", default=PAGE)
    args = parser.parse_args(argv)

    # Read the extracted stage
    print(f"reading {args.netlist}")
    with open(args.netlist) as source:
        loads, total = wiring(source.read())

    # Write the page and report the checks
    page, failed = render(loads, total, args.netlist)
    with open(args.out, "w") as output:
        output.write(page)
    print(f"wrote {args.out}: {total:.1f} fF of wiring")
    for name in failed:
        print(f"missed: {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

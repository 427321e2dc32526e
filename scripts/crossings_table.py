#!/usr/bin/env python3
"""Crossing results table."""
import argparse
import os
import re
import subprocess
import sys
import tomllib

BENCHES = ("stage", "cell", "cond", "arb", "startup", "line", "cycle")

COLUMNS = {
    "stage": [("tau_s_ps", "tau_s (ps)"), ("tau_f_ps", "tau_f (ps)"), ("lsb_ps", "LSB (ps)")],
    "cell": [
        ("tau_s_ps", "tau_s (ps)"),
        ("tau_f_ps", "tau_f (ps)"),
        ("lsb_ps", "LSB (ps)"),
        ("iref_sensitivity", "iref sensitivity"),
        ("sat_margin_slow_mv", "saturation margin, slow (mV)"),
        ("sat_margin_fast_mv", "saturation margin, fast (mV)"),
    ],
    "cond": [
        ("seen_0p10", "seen at 0.1 ns"),
        ("seen_0p20", "seen at 0.2 ns"),
        ("extra_ps_0p20", "extra delay at 0.2 ns (ps)"),
        ("delay_ps_0p50", "delay at 0.5 ns (ps)"),
        ("seen_held", "seen, held Start"),
        ("out_held", "out0, held Start"),
    ],
    "arb": [
        ("op_settled", "reset at op (of 21)"),
        ("offset_ps", "offset (ps)"),
        ("hysteresis_ps", "hysteresis (ps)"),
        ("ck_q_ps", "ck to q (ps)"),
        ("ck_done_ps", "ck to done (ps)"),
        ("hold_ok", "hold"),
    ],
    "startup": [("settle_ns", "settling (ns)"), ("vbn_v", "vbn (V)"), ("vbp_v", "vbp (V)")],
    "line": [
        ("lsb_ps", "LSB (ps)"),
        ("tau_f_ps", "tau_f (ps)"),
        ("inl_lsb", "INL (LSB)"),
        ("window_ns", "window (ns)"),
    ],
    "cycle": [
        ("d_ns", "D (ns)"),
        ("window_need_ns", "window need (ns)"),
        ("reset_need_ns", "reset need (ns)"),
        ("window_margin_ns", "window margin (ns)"),
        ("reset_margin_ns", "reset margin (ns)"),
        ("cycle_ns", "cycle (ns)"),
    ],
}

# Limits held at the crossings: bench, figure, least, greatest, name of the limit
CHECKS = [
    ("stage", "tau_f_ps", None, 70, "tau_f budget"),
    ("cell", "tau_f_ps", None, 70, "tau_f budget"),
    ("line", "tau_f_ps", None, 70, "tau_f budget"),
    ("cell", "sat_margin_slow_mv", 0, None, "starving device saturated through the edge"),
    ("cell", "sat_margin_fast_mv", 0, None, "starving device saturated through the edge"),
    ("stage", "lsb_ps", 10.5, 26, "LSB budget"),
    ("cell", "lsb_ps", 10.5, 26, "LSB budget"),
    ("line", "lsb_ps", 10.5, 26, "LSB budget"),
    *[("cond", f"seen_0p{hundredths}", 1, 1, "armed within 0.2 ns") for hundredths in ("20", "25", "30", "40", "50")],
    ("cond", "seen_held", 0, 0, "a held Start sets nothing"),
    ("cond", "out_held", 0, 0, "a held Start sets nothing"),
    ("arb", "op_settled", 21, 21, "every arbiter reset at the operating point"),
    ("arb", "hold_ok", 1, 1, "arbiter holds and resets its decision"),
    ("cycle", "cycle_ns", None, 10, "cycle budget"),
    ("cycle", "window_margin_ns", 0.5, None, "window margin"),
    ("cycle", "reset_margin_ns", 0.5, None, "reset margin"),
    ("startup", "settle_ns", None, 1000, "startup row"),
]

RESULT = re.compile(r"^([A-Za-z_]\w*) ([A-Za-z_]\w*): (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|[-+]?inf"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?$")
MORE = re.compile(r"^(.*) and (\d+) more$")
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FOLDER = re.compile(r"; runs in (\S+)$")

# What the testbenches read, compared between the commits of the runs
INPUTS = ("xschem", "layout", "benches", "scripts/line_metrics.py")


def read_logs(paths):
    """Return the runs, each bench and corner's figures or error, and the commit each was made on."""
    runs = []
    results = {}
    commits = {}
    for path in paths:
        run = None
        commit = None
        cut = {}
        with open(path) as log:
            for line in log:
                line = line.rstrip("\n")
                if line.startswith("command: "):
                    run = {"command": line[len("command: "):], "commit": None, "reported": []}
                    runs.append(run)
                    continue
                if line.startswith("commit: "):
                    commit = line[len("commit: "):].strip()
                    if run and run["commit"] is None:
                        run["commit"] = commit
                    continue
                folder = FOLDER.search(line)
                if folder and run:
                    run["folder"] = folder.group(1)
                    continue
                match = RESULT.match(line)
                if not match or match.group(1) not in BENCHES:
                    continue
                bench, corner, text = match.groups()
                parts = [part.strip() for part in text.split(",")]
                more = MORE.match(parts[-1])
                if more:
                    parts[-1] = more.group(1)
                pairs = [FIGURE.match(part) for part in parts]
                if all(pairs):
                    results[bench, corner] = {pair.group(1): figure_value(pair) for pair in pairs}
                    if more:
                        cut[bench, corner] = int(more.group(2))
                else:
                    results[bench, corner] = text.strip()
                commits[bench, corner] = commit
                if run:
                    run["reported"].append((bench, corner))
        for (bench, corner), count in cut.items():
            fill_cut_figures(results, bench, corner, count, run and run.get("folder"))
    if not results:
        raise ValueError(f"no bench results in {', '.join(map(str, paths))}")
    return runs, results, commits


def fill_cut_figures(results, bench, corner, count, folder):
    """Read the figures that signoff left off its summary line from the run's own log.

    The result becomes a failure when the log is missing or holds fewer new figures than were left off.
    """
    figures = results[bench, corner]
    path = os.path.join(folder or "", bench, corner, "run.log")
    found = {}
    if folder and os.path.exists(path):
        with open(path) as log:
            for line in log:
                match = PRINTED.match(line)
                if match and match.group(1) not in figures:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    if len(found) < count:
        results[bench, corner] = f"{count} figures left off the summary and not found in {path}"
        return
    for name, values in found.items():
        figures[name] = values[0] if len(set(values)) == 1 else (min(values), max(values))


def figure_value(match):
    """A figure printed once, or the least and greatest of a figure printed several times."""
    values = tuple(float(group) for group in match.groups()[1:] if group is not None)
    return values[0] if len(values) == 1 else values


def misses(results, corners):
    """List every bench that failed or figure outside its limit, as (bench, corner, text)."""
    found = []
    for bench in BENCHES:
        for corner in corners:
            result = results.get((bench, corner))
            if result is None:
                found.append((bench, corner, "no result in the log"))
            elif isinstance(result, str):
                found.append((bench, corner, f"bench failed ({result})"))
    for bench, figure, least, greatest, limit in CHECKS:
        for corner in corners:
            result = results.get((bench, corner))
            if not isinstance(result, dict):
                continue
            if figure not in result:
                found.append((bench, corner, f"{figure} not printed ({limit})"))
                continue
            value = result[figure]
            values = value if isinstance(value, tuple) else (value,)
            for each in values:
                if (least is not None and not each >= least) or (greatest is not None and not each <= greatest):
                    found.append((bench, corner, f"{figure} = {each:.4g} ({limit}: {bound_text(least, greatest)})"))
    return found


def bound_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"
    return f"at least {least:g}" if greatest is None else f"at most {greatest:g}"


def cell_text(result, figure):
    if isinstance(result, str):
        return "failed"
    if result is None:
        return "not run"
    if figure not in result:
        return "none"
    value = result[figure]
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def read_corners(path):
    with open(path, "rb") as file:
        return tomllib.load(file)["corner"]


def commit_name(commit):
    return f"commit {commit}" if commit else "an unknown commit"


def changed_between(old, new):
    """Files that the testbenches read and that differ between two commits, or None."""
    try:
        diff = subprocess.run(["git", "diff", "--name-only", old.split()[0], new.split()[0], "--", *INPUTS],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return diff.stdout.split()


def quoted_list(names):
    names = [f"`{name}`" for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def commit_sentences(commits):
    """Say which commit the runs were made on, and what differs when there are several."""
    made_on = {}
    for (bench, _), commit in commits.items():
        made_on.setdefault(commit, [])
        if bench not in made_on[commit]:
            made_on[commit].append(bench)
    if len(made_on) == 1:
        return f"The figures below were collected at {commit_name(next(iter(made_on)))}."
    count = {2: "two", 3: "three"}.get(len(made_on), str(len(made_on)))
    groups = [f"the {quoted_list(sorted(benches, key=BENCHES.index))} runs on {commit_name(commit)}"
              for commit, benches in made_on.items()]
    groups[0] = "T" + groups[0][1:].replace(" runs on ", " runs were made on ", 1)
    text = f"The figures below come from runs on {count} commits. " + ", and ".join(groups) + "."
    if len(made_on) == 2 and None not in made_on:
        changed = changed_between(*made_on)
        if changed == []:
            text += " The schematics, the layout script and the testbenches are the same at both."
        elif changed:
            text += f" Of the schematics, the layout script and the testbenches, only {quoted_list(changed)} " \
                    f"{'differs' if len(changed) == 1 else 'differ'} between the two."
    return text


def run_benches(command):
    """The benches named in a signoff sim command."""
    words = command.split()
    names = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        names.append(word)
    return [name for name in names if name in BENCHES]


def render(runs, results, commits, corners):
    names = [corner["name"] for corner in corners]
    found = misses(results, names)
    lines = [
        "# Crossings",
        "",
        "The corners of the sign-off runs pair slow transistors with the cold end and fast ones with the hot end "
        "and high supply. The shortest testbench of each block is also run once at the crossings below, which "
        "the specification's ranges allow but the sign-off corners leave out. No row is judged here, so this "
        "table is the record. It is generated by `make crossings` (`scripts/crossings_table.py`), which runs "
        "every testbench again and rewrites it. " + commit_sentences(commits) + " The `stage`, `line` and `cycle` runs use the drawn and extracted `tdc_stage`. `cell` runs "
        "the stage schematic (`--schematic`), because it probes nodes inside the delay cells, and `cond`, `arb` "
        "and `startup` hold blocks that are not drawn.",
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                     f"{corner.get('res', 'typ')} |")
    lines += ["", "The runs were:", "", "| Commit | Command | Results |", "|---|---|---|"]
    lines += [f"| {run['commit'] or 'unknown'} | `{run['command']}` | {len(run['reported']) or 'none'} |" for run in runs]
    silent = [bench for run in runs if not run["reported"] for bench in run_benches(run["command"])]
    if silent:
        one = len(silent) == 1
        lines += ["", f"The {quoted_list(silent)} {'run' if one else 'runs'} gave no results, so "
                      f"{'its table is' if one else 'their tables are'} empty."]
    reported = [pair for run in runs for pair in run["reported"]]
    if len(reported) > len(set(reported)):
        lines += ["", "Where two runs give the same testbench at the same crossing, the table shows the later one."]
    lines += ["", "## Results", ""]
    lines.append("Each block is held to these budgets: tau_f at most 70 ps, an LSB of 10.5 to 26 ps, the "
                 "conditioner armed within 0.2 ns of `clk`, and a conversion cycle of at most 10 ns with at least "
                 "0.5 ns of margin for the window and for the reset. Each is also held to its own function, which "
                 "for the delay cells includes a starving device that stays saturated through the edge. The bias "
                 "is also held to the start-up row of 1000 ns.")
    lines.append("")
    lines.append("The window closes a delay D after the falling edge of `clk`. `cycle` converts a full-scale "
                 "interval with Start 1.0 ns after `clk`, and holds the window need against 5 ns plus D and the "
                 "reset need against 5 ns minus D at 100 MHz. Its cycle is the shortest period with equal halves "
                 "that meets both. The window sum of `line` is therefore given without a limit.")
    lines.append("")
    if found:
        lines.append("These runs failed or missed a limit:")
        lines.append("")
        lines.append("| Bench | Crossing | Commit | Miss |")
        lines.append("|---|---|---|---|")
        lines += [f"| `{bench}` | {corner} | {commits.get((bench, corner)) or ''} | {text} |"
                  for bench, corner, text in found]
    else:
        lines.append("Every bench ran and every figure held its limit at every crossing.")
    for bench in BENCHES:
        columns = COLUMNS[bench]
        lines += ["", f"### {bench}", ""]
        lines.append("| Crossing | Commit | " + " | ".join(title for _, title in columns) + " |")
        lines.append("|---" * (len(columns) + 2) + "|")
        for name in names:
            result = results.get((bench, name))
            commit = commits.get((bench, name)) or ("unknown" if result is not None else "")
            lines.append(f"| {name} | {commit} | "
                         + " | ".join(cell_text(result, figure) for figure, _ in columns) + " |")
    return "\n".join(lines) + "\n", found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="signoff sim output, each run's command on a 'command:' line")
    parser.add_argument("--corners", default="benches/crossings/corners.toml")
    parser.add_argument("--output", default="doc/crossings.md")
    arguments = parser.parse_args()

    print(f"reading {len(arguments.logs)} logs", file=sys.stderr)
    runs, results, commits = read_logs(arguments.logs)
    corners = read_corners(arguments.corners)
    for commit in dict.fromkeys(commits.values()):
        print(f"results from {commit_name(commit)}", file=sys.stderr)
    text, found = render(runs, results, commits, corners)
    with open(arguments.output, "w") as output:
        output.write(text)
    print(f"wrote {arguments.output} with {len(found)} misses", file=sys.stderr)
    for bench, corner, miss in found:
        print(f"  {bench} {corner}: {miss}", file=sys.stderr)


if __name__ == "__main__":
    main()

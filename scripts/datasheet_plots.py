#!/usr/bin/env python3
"""Datasheet plots from one signoff run."""
import argparse
import csv
import os
import sys
import tomllib

import numpy as np

from scripts.staircase_metrics import read_log, staircase_error

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def read_values(path):
    """Rows of a run's values.csv as {(row, where): (value, netlist)}."""
    values = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"garbled row in {path}: {record}") from error
            values[(record["row"], record["where"])] = (value, record.get("netlist", ""))
    if not values:
        raise ValueError(f"no rows in {path}")
    return values


def figure(pyplot, width=4.2, height=3.0):
    fig, axes = pyplot.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def plot_staircase(pyplot, run, output):
    fig, axes = figure(pyplot)
    for corner in CORNERS:
        log = os.path.join(run, "spec", "staircase", corner, "run.log")
        intervals, codes, _ = read_log(log)
        error, slope = staircase_error(intervals, codes)
        picoseconds = intervals * 1e12
        axes.step(picoseconds, codes, where="post", color=COLOURS[corner],
                  label=f"{corner} ({error:.2f} LSB)")
        axes.plot(picoseconds, codes, "o", color=COLOURS[corner], markersize=3)
        print(f"staircase {corner}: error {error:.3f} LSB, {1e12 / slope:.2f} ps a code")
    axes.set_xlabel("Interval, Stop minus Start (ps)")
    axes.set_ylabel("code_raw")
    axes.set_ylim(-1, 32)
    axes.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(output)
    pyplot.close(fig)


def plot_lsb(pyplot, values, output):
    fig, axes = figure(pyplot, height=2.6)
    positions = np.arange(len(CORNERS))
    lsb = []
    for corner in CORNERS:
        if ("lsb", corner) not in values:
            raise ValueError(f"no lsb figure at {corner}")
        lsb.append(values[("lsb", corner)][0])
        print(f"lsb {corner}: {lsb[-1]:.2f} ps")
    axes.bar(positions, lsb, color=[COLOURS[corner] for corner in CORNERS], width=0.5)
    for limit in (9, 30):
        axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("LSB (ps)")
    axes.set_ylim(0, 33)
    fig.tight_layout()
    fig.savefig(output)
    pyplot.close(fig)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    return f"at most {spec['max']}"


def corner_text(values, row, corner):
    """One cell of the results table: the figure, or the range over mismatch samples."""
    samples = [value for (name, where), (value, _) in values.items()
               if name == row and where.split()[0] == corner and "sample" in where]
    if samples:
        return f"{min(samples):.3g} to {max(samples):.3g}"
    if (row, corner) in values:
        return f"{values[(row, corner)][0]:.4g}"
    return ""


def results_table(values, limits_path):
    """Markdown table of every locked row against its limit, one column a corner."""
    with open(limits_path, "rb") as limits_file:
        limits = tomllib.load(limits_file)
    lines = ["| Row | Figure | Limit | Unit | tt | ss_cold | ff_hot |",
             "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        if spec.get("stretch"):
            continue
        cells = [corner_text(values, spec["name"], corner) for corner in CORNERS]
        lines.append(f"| {spec['name']} | {spec['about']} | {limit_text(spec)} | "
                     f"{spec.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot_inl(pyplot, run, output, corner="tt"):
    """Maximum INL of 1000 model dies before and after trim, for each mismatch sample."""
    from model import montecarlo
    from model.die import Parameters

    folders = sorted(path for path in os.listdir(os.path.join(run, "spec", "model"))
                     if path.startswith(f"{corner}_sample_"))
    if not folders:
        raise ValueError(f"no model runs at {corner} in {run}")
    fig, axes = figure(pyplot)
    bins = np.linspace(0, 3, 61)
    for folder, style in zip(folders, ("-", "--")):
        parameters = Parameters.from_json(os.path.join(run, "spec", "model", folder, "parameters.json"))
        result = montecarlo.run(parameters)
        sample = folder.split("_")[-1]
        axes.hist(result.inl_raw_lsb, bins, histtype="step", linestyle=style, color="tab:blue",
                  label=f"before trim, sample {sample} (p99 {result.inl_raw_p99_lsb:.2f})")
        axes.hist(result.inl_trimmed_lsb, bins, histtype="step", linestyle=style, color="tab:red",
                  label=f"after trim, sample {sample} (p99 {result.inl_trimmed_p99_lsb:.2f})")
        print(f"inl {corner} sample {sample}: p99 {result.inl_raw_p99_lsb:.3f} before, "
              f"{result.inl_trimmed_p99_lsb:.3f} after trim")
    axes.set_xlabel(f"Maximum INL of a die at {corner} (LSB, model)")
    axes.set_ylabel("Dies of 1000")
    axes.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(output)
    pyplot.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder, for example build/signoff/kurri_vernier")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    parser.add_argument("--table", action="store_true",
                        help="print the results table in Markdown and draw nothing")
    parser.add_argument("--limits", default="signoff/kurri_vernier.limits.toml")
    arguments = parser.parse_args()

    # Use a file backend so that no display is needed
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    values = read_values(os.path.join(arguments.run, "spec", "values.csv"))
    if arguments.table:
        print(results_table(values, arguments.limits))
        return 0
    os.makedirs(arguments.output, exist_ok=True)

    # Draw each plot
    print(f"reading {arguments.run}")
    plot_staircase(pyplot, arguments.run, os.path.join(arguments.output, "datasheet_staircase.png"))
    plot_lsb(pyplot, values, os.path.join(arguments.output, "datasheet_lsb.png"))
    plot_inl(pyplot, arguments.run, os.path.join(arguments.output, "datasheet_inl.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

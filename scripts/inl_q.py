#!/usr/bin/env python3
"""Transition levels at the arbiter outputs."""
import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

from scripts.line_metrics import STAGES, level_fit

GRID = 2e-12
START_AT = 1.0e-9
CLOCK_RISE_AT = 0.2e-9
EDGE = 50e-12
PULSE = 1.0e-9
FULL_FALL = 5.2e-9
SETTLE = 1.2e-9
RESET = 4.5e-9
READ_BEFORE_FALL = 50e-12
CALIBRATION_STEP = 2 * GRID
CALIBRATION_WINDOWS = 12
MAX_ROUNDS = 6
TIME_STEP = 0.2e-9


def stage_nodes():
    """Output and done node of each stage, first stage first."""
    outputs = [f"t{k}" for k in range(STAGES)]
    done = [f"xdut.xcore.done[{k}]" for k in range(STAGES - 1)] + ["hit"]
    return outputs, done


def plan_windows(delays, falls):
    """Window start, clk fall and read time for each Stop delay, in seconds."""
    windows = []
    begin = 0.0
    for delay, fall in zip(delays, falls):
        fall = min(max(fall, START_AT + delay + 2 * EDGE), FULL_FALL)
        windows.append({"begin": begin, "delay": delay, "fall": begin + fall,
                        "read": begin + fall - READ_BEFORE_FALL})
        begin += fall + RESET
    return windows, begin


def pwl(points):
    pairs = [f"{time:.6e} {level}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def source_points(windows):
    """PWL corners of clk, Start and Stop."""
    clock = [(0.0, "0")]
    start = [(0.0, "0")]
    stop = [(0.0, "0")]
    for window in windows:
        begin = window["begin"]
        clock += [(begin + CLOCK_RISE_AT, "0"), (begin + CLOCK_RISE_AT + EDGE, "{vdd}"),
                (window["fall"], "{vdd}"), (window["fall"] + EDGE, "0")]
        for points, at in ((start, begin + START_AT), (stop, begin + START_AT + window["delay"])):
            points += [(at, "0"), (at + EDGE, "{vdd}"), (at + EDGE + PULSE, "{vdd}"),
                       (at + 2 * EDGE + PULSE, "0")]
    return clock, start, stop


def deck(title, header, netlist, root, windows, stop_time, data_path, taps, nodeset=None, op_path=None):
    """ngspice deck that converts once in each window and writes the saved nodes."""
    clock, start, stop = source_points(windows)
    outputs, done = stage_nodes()
    saved = ["vdd"] + outputs + done
    if taps:
        for k in range(STAGES):
            saved += [f"xdut.xcore.xstage[{k}].start_tap", f"xdut.xcore.xstage[{k}].stop_tap"]
    therm = " ".join(f"t{k}" for k in reversed(range(STAGES)))
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/build/tdc_macro.spice",
        "",
        "* supply and bias reference",
        "vsupply vsupply 0 {vdd}",
        "rsupply vsupply vdd 0.5",
        "iref vdd iref_pin 10u",
        "rref vdd iref_pin 20Meg",
        "cref iref_pin 0 1p",
        "",
        "* clock, enables, Start and Stop through their drivers' resistance",
        f"vclk clk_src 0 pwl({pwl(clock)})",
        "rclk clk_src clk 200",
        "ven0 en0 0 {vdd}",
        "ven1 en1 0 0",
        "ven2 en2 0 0",
        f"vstart start_src 0 pwl({pwl(start)})",
        "rstart start_src start 50",
        f"vstop stop_src 0 pwl({pwl(stop)})",
        "rstop stop_src stop 50",
        "",
        f"xdut start stop clk en0 en1 en2 iref_pin {therm} hit seen seen_start close vdd 0 tdc_macro",
        "chit hit 0 5f",
        "cseen seen 0 5f",
        "",
    ]
    if nodeset:
        lines.append("* operating point of the first round, so that later rounds skip source stepping")
        lines += [f".nodeset v({node})={value:.9e}" for node, value in nodeset.items()]
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap trtol=20 xtrtol=20",
        *([f"op", f"print all > {op_path}"] if op_path else []),
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran {TIME_STEP:.3e} {stop_time:.6e}",
        "rusage time tranpoints",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Names are quoted because wrdata reads them as expressions, where [k] is an index.
    for index in range(0, len(saved), 32):
        lines.append(f"wrdata {data_path}.{index // 32} " + " ".join(f'"{node}"' for node in saved[index:index + 32]))
    lines += [
        "echo inl_q round written",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_operating_point(path):
    """Node voltages printed by an operating point, without device-internal nodes or currents."""
    voltages = {}
    with open(path) as listing:
        for line in listing:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
                voltages[words[0]] = float(words[2])
    if not voltages:
        raise ValueError(f"no node voltages in {path}")
    return voltages


def read_data(*paths):
    """Columns of one or more wrdata files of the same run, by name."""
    columns = {}
    for path in paths:
        with open(path) as data:
            names = [name.strip('"') for name in data.readline().split()]
            rows = np.loadtxt(data, ndmin=2)
        if rows.shape[0] < 2 or rows.shape[1] != len(names):
            raise ValueError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns for {len(names)} names")
        columns.update({name: rows[:, index] for index, name in enumerate(names)})
    return columns


def column(data, node):
    if node not in data:
        raise ValueError(f"no column for {node}")
    return data[node]


def first_rise(time, values, threshold, after):
    """First time after `after` at which values rise through threshold, or None."""
    above = values >= threshold
    candidates = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after)) + 1
    if candidates.size == 0:
        return None
    index = candidates[0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def read_windows(data, windows):
    """Decision of every stage in each window: 1, 0, or None while its arbiter is undecided."""
    time = column(data, "time")
    half = column(data, "vdd")[0] / 2
    outputs, done = stage_nodes()
    readings = []
    for window in windows:
        bits = []
        for output, finished in zip(outputs, done):
            q = np.interp(window["read"], time, column(data, output))
            ready = np.interp(window["read"], time, column(data, finished))
            bits.append((1 if q > half else 0) if ready > half else None)
        readings.append((window["delay"], bits))
    return readings


def tap_arrivals(data, window):
    """Start and Stop tap arrivals at every stage in one window, from the window start."""
    time = column(data, "time")
    half = column(data, "vdd")[0] / 2
    start = []
    stop = []
    for k in range(STAGES):
        for arrivals, name in ((start, "start_tap"), (stop, "stop_tap")):
            at = first_rise(time, column(data, f"xdut.xcore.xstage[{k}].{name}"), half, window["begin"])
            if at is None or at > window["fall"]:
                raise ValueError(f"{name} of stage {k + 1} never rose in the zero-interval window")
            arrivals.append(at - window["begin"])
    return np.array(start), np.array(stop)


def brackets(readings):
    """Largest delay read 0 and smallest read 1 at each stage."""
    low = np.full(STAGES, -np.inf)
    high = np.full(STAGES, np.inf)
    for delay, bits in readings:
        if len(bits) != STAGES:
            raise ValueError(f"{len(bits)} decisions in a window, not {STAGES}")
        for k, bit in enumerate(bits):
            if bit == 0:
                low[k] = max(low[k], delay)
            elif bit == 1:
                high[k] = min(high[k], delay)
    return low, high


def resolved(low, high):
    """Stages whose level lies within one grid step, or whose readings cross."""
    return np.isfinite(low) & np.isfinite(high) & (high - low <= GRID * (1 + 1e-6))


def next_delays(low, high, centre):
    """One Stop delay for each unresolved stage, on its grid nearest its predicted level."""
    delays = {}
    for k in np.flatnonzero(~resolved(low, high)):
        steps = np.arange(-40, 41)
        grid = centre[k] + steps * GRID
        inside = grid[(grid > low[k] + GRID * 1e-6) & (grid < high[k] - GRID * 1e-6)]
        if inside.size == 0:
            raise ValueError(f"no transition found at stage {k + 1} within {steps[-1] * GRID * 1e12:.0f} ps "
                             "of its predicted level")
        delays[k] = inside[np.argmin(np.abs(inside - centre[k]))]
    return delays


def bracketed(low, high, width):
    return np.isfinite(low) & np.isfinite(high) & (high - low <= width * (1 + 1e-6))


def aperture_shift(tap_levels, low, high):
    """Median of tap level minus level at q over the stages bracketed within a calibration step."""
    done = bracketed(low, high, CALIBRATION_STEP)
    if not np.any(done):
        raise ValueError("no transition found on the calibration stage, so the levels at q cannot be predicted")
    return float(np.median(tap_levels[done] - (low[done] + high[done]) / 2))


def calibration_delays(tap_levels, low, high):
    """Stop delays across the first stage that read 0, up to where the stages read 1 put its level."""
    read_zero = np.flatnonzero(np.isfinite(low))
    if read_zero.size == 0:
        raise ValueError("no stage read 0, so no transition found")
    stage = read_zero[0]
    top = high[stage]
    read_one = np.isfinite(high)
    if np.any(read_one):
        top = min(top, tap_levels[stage] - np.max(tap_levels[read_one] - high[read_one]))
    if not np.isfinite(top) or top <= low[stage]:
        top = low[stage] + CALIBRATION_WINDOWS * CALIBRATION_STEP
    delays = np.arange(low[stage] + CALIBRATION_STEP, top, CALIBRATION_STEP)[:CALIBRATION_WINDOWS]
    return stage, list(delays)


def sweep(convert, start, stop, readings):
    """Bracket every stage's level at q, one window for each unresolved stage in each round.

    A round's windows start at each stage's tap level less the median shift of the
    stages already bracketed, and step outwards on a grid of GRID from there.
    """
    tap_levels = start - stop
    low, high = brackets(readings)

    # The levels at q sit a common shift away from the tap levels, which is found first
    # on one stage, because stepping every stage out to it would take many rounds.
    if not np.any(bracketed(low, high, CALIBRATION_STEP)):
        stage, delays = calibration_delays(tap_levels, low, high)
        falls = [max(stop[stage] + delay, start[stage]) + SETTLE for delay in delays]
        print(f"calibration on stage {stage + 1}: {len(delays)} windows", file=sys.stderr, flush=True)
        readings = readings + convert("calibration", delays, falls)
        low, high = brackets(readings)
    shift = aperture_shift(tap_levels, low, high)
    centre = tap_levels - shift
    print(f"shift of the levels at q {shift * 1e12:.2f} ps, {int(np.sum(resolved(low, high)))} stages resolved",
          file=sys.stderr)
    for round_number in range(1, MAX_ROUNDS + 1):
        targets = next_delays(low, high, centre)
        if not targets:
            break
        stages = sorted(targets)
        delays = [targets[k] for k in stages]
        falls = [max(stop[k] + targets[k], start[k]) + SETTLE for k in stages]
        readings = readings + convert(f"round{round_number}", delays, falls)
        low, high = brackets(readings)
        print(f"round {round_number}: {int(np.sum(resolved(low, high)))} of {STAGES} stages resolved",
              file=sys.stderr, flush=True)
    return low, high, readings


def figures(tap_levels, low, high):
    """Levels at q, their INL and the tap-level INL of the same run."""
    if not np.all(resolved(low, high)):
        missing = list(np.flatnonzero(~resolved(low, high)) + 1)
        raise ValueError(f"no transition found at stages {missing}")
    crossed = np.flatnonzero(low - high > 2 * GRID)
    if crossed.size:
        raise ValueError(f"readings at stages {list(crossed + 1)} fall as the Stop delay grows")
    levels = (low + high) / 2
    slope, offset, inl = level_fit(levels)
    tap_slope, _, tap_inl = level_fit(tap_levels)
    if inl is None or tap_inl is None:
        raise ValueError("transition levels do not rise with the stage")
    shift = tap_levels - levels
    return {
        "lsb_q_ps": slope * 1e12,
        "inl_q_lsb": float(np.max(np.abs(inl))),
        "lsb_tap_ps": tap_slope * 1e12,
        "inl_tap_lsb": float(np.max(np.abs(tap_inl))),
        "shift_mean_ps": float(np.mean(shift)) * 1e12,
        "shift_sigma_ps": float(np.std(shift, ddof=1)) * 1e12,
        "crossed_stages": int(np.sum(high < low)),
    }, levels, inl, tap_inl


def simulate(name, folder, header, netlist, root, delays, falls, taps=False, nodeset=None):
    """Run one round of windows and return the data, the window plan and the analysis time."""
    windows, stop_time = plan_windows(delays, falls)
    op_path = os.path.join(folder, f"{name}.op") if taps else None
    deck_path = os.path.join(folder, f"{name}.sp")
    data_path = os.path.join(folder, f"{name}.data")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as output:
        output.write(deck(f"kurri-vernier levels at q, {name}", header, netlist, root, windows, stop_time,
                          data_path, taps, nodeset, op_path))
    print(f"{name}: {len(windows)} windows, {stop_time * 1e9:.1f} ns", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    with open(log_path) as log:
        text = log.read()
    if status.returncode != 0 or "inl_q round written" not in text:
        raise RuntimeError(f"{name}: ngspice failed, see {log_path}")
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    points = re.findall(r"Transient timepoints = ([0-9]+)", text)
    print(f"{name}: {points[-1] if points else '?'} time points, {seconds[-1] if seconds else '?'} s of analysis",
          file=sys.stderr, flush=True)
    parts = sorted((path for path in os.listdir(folder) if path.startswith(f"{name}.data.")),
                   key=lambda path: int(path.rsplit(".", 1)[1]))
    return read_data(*(os.path.join(folder, path) for path in parts)), windows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="the one mismatch seed that is swept")
    arguments = parser.parse_args()

    # signoff sim takes two samples at least, so every other seed is left out
    seed = int(os.environ.get("SIGNOFF_SEED", "0"))
    if seed != arguments.seed:
        print(f"inl_q: seed {seed} is left out, the sweep runs at seed {arguments.seed} only")
        return
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()

    # zero interval for the tap levels and the operating point
    data, windows = simulate("round0", folder, header, netlist, root, [0.0], [FULL_FALL], taps=True)
    start, stop = tap_arrivals(data, windows[0])
    tap_levels = start - stop
    nodeset = read_operating_point(os.path.join(folder, "round0.op"))
    readings = read_windows(data, windows)

    # one window for each unresolved stage, until every level is bracketed
    def convert(name, delays, falls):
        data, windows = simulate(name, folder, header, netlist, root, delays, falls,
                                 nodeset=nodeset)
        return read_windows(data, windows)

    low, high, readings = sweep(convert, start, stop, readings)

    results, levels, inl, tap_inl = figures(tap_levels, low, high)
    for k in range(STAGES):
        print(f"level {k + 1} {tap_levels[k]:.4e} {low[k]:.4e} {high[k]:.4e} {inl[k]:.4f} {tap_inl[k]:.4f}")
    results["windows"] = len(readings)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

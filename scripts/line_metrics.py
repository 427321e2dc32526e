#!/usr/bin/env python3
"""Line figures from the tap arrivals of a zero-interval run."""
import os
import sys

import numpy as np

STAGES = 31
WINDOW_START_NS = 1.0
ENGINE_SETUP_NS = 0.1


def read_log(path):
    """Return tap arrivals and the pin and hit times from a line bench log."""
    start = {}
    stop = {}
    times = {}
    with open(path) as log:
        for line in log:
            words = line.split()
            if not words:
                continue
            if words[0] == "tap":
                if len(words) != 4:
                    raise ValueError(f"garbled tap line: {line.strip()}")
                stage = int(words[1])
                start[stage] = float(words[2])
                stop[stage] = float(words[3])
            elif words[0] == "time" and len(words) == 3:
                times[words[1]] = float(words[2])
    missing = [k for k in range(STAGES) if k not in start]
    if missing:
        raise ValueError(f"no tap arrivals for stages {missing}")
    for name in ("pin", "hit"):
        if name not in times:
            raise ValueError(f"no {name} time in the log")
    order = range(STAGES)
    start = np.array([start[k] for k in order])
    stop = np.array([stop[k] for k in order])
    for name, arrivals in (("Start", start), ("Stop", stop)):
        if np.any(arrivals <= 0):
            raise ValueError(f"{name} tap never rose at stages {list(np.flatnonzero(arrivals <= 0))}")
        if np.any(np.diff(arrivals) <= 0):
            raise ValueError(f"{name} tap arrivals do not rise with the stage")
    for name in ("pin", "hit"):
        if times[name] <= 0:
            raise ValueError(f"no {name} edge in the run")
    return start, stop, times


def level_fit(levels):
    """Best-fit line through 31 transition levels, and each level's INL in its LSB.

    The INL is None when the levels do not rise with the stage.
    """
    levels = np.asarray(levels, float)
    if levels.size != STAGES or not np.all(np.isfinite(levels)):
        raise ValueError("need 31 finite transition levels")
    stage = np.arange(1, STAGES + 1)
    slope, offset = np.polyfit(stage, levels, 1)
    if slope <= 0:
        return slope, offset, None
    return slope, offset, (levels - (offset + slope * stage)) / slope


def line_figures(start, stop, pin, hit):
    """LSB, INL and window sum from arrival times in seconds.

    A transition level is the Start-minus-Stop arrival at each arbiter. The
    best-fit line through the levels gives the LSB, and the residuals in that
    LSB are the INL, which equals the code-density INL of a uniform sweep.
    """
    levels = np.asarray(start, float) - np.asarray(stop, float)
    slope, offset, inl = level_fit(levels)
    stage = np.arange(1, STAGES + 1)
    tau_s = np.polyfit(stage, start, 1)[0]
    tau_f = np.polyfit(stage, stop, 1)[0]
    conversion = hit - pin
    figures = {
        "lsb_ps": slope * 1e12,
        "tau_s_ps": tau_s * 1e12,
        "tau_f_ps": tau_f * 1e12,
        "zero_to_hit_ns": conversion * 1e9,
    }

    # INL and offset are in LSB, so a line whose levels do not rise reports its
    # slope and no INL, and the row that needs the INL is left unmeasured.
    if inl is None:
        print("transition levels do not rise with the stage, so no INL", file=sys.stderr)
        return figures
    figures["inl_lsb"] = float(np.max(np.abs(inl)))
    figures["offset_lsb"] = (offset + slope) / slope
    figures["window_ns"] = WINDOW_START_NS + (conversion + STAGES * slope) * 1e9 + ENGINE_SETUP_NS
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "run.log")
    print(f"reading tap arrivals from {path}", file=sys.stderr)
    start, stop, times = read_log(path)
    figures = line_figures(start, stop, times["pin"], times["hit"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

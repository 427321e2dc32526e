#!/usr/bin/env python3
"""Staircase error of the raw code over a sweep of intervals."""
import os
import sys

import numpy as np

FULL_CODE = 31


def read_log(path):
    """Intervals, codes and valid flags from the staircase bench's conv lines."""
    rows = []
    with open(path) as log:
        for line in log:
            words = line.split()
            if words and words[0] == "conv":
                if len(words) != 5:
                    raise ValueError(f"garbled conversion line: {line.strip()}")
                rows.append((float(words[2]), int(round(float(words[3]))),
                             int(round(float(words[4])))))
    if len(rows) != 16:
        raise ValueError(f"expected 16 conversions, found {len(rows)}")
    return [np.array(column) for column in zip(*rows)]


def staircase_error(intervals, codes):
    """Largest distance in LSB between each in-range code and the best-fit line.

    Codes at the ends of the range (0 and 31) are saturated and stay out of the
    fit, but every code must rise with the interval.
    """
    intervals = np.asarray(intervals, float)
    codes = np.asarray(codes, float)
    if np.any(np.diff(intervals) <= 0):
        raise ValueError("intervals must rise")
    inside = (codes > 0) & (codes < FULL_CODE)
    if inside.sum() < 3:
        raise ValueError("fewer than three codes inside the range")
    slope, offset = np.polyfit(intervals[inside], codes[inside], 1)
    if slope <= 0:
        raise ValueError("codes do not rise with the interval")
    fit = np.clip(offset + slope * intervals, 0, FULL_CODE)
    return float(np.max(np.abs(codes - fit))), slope


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "run.log")
    print(f"reading conversions from {path}", file=sys.stderr)
    intervals, codes, valid = read_log(path)
    error, slope = staircase_error(intervals, codes)
    # Six decimals, because four significant digits rounded 2.000014 to the limit
    print(f"error_lsb = {error:.6f}")
    print(f"staircase_lsb_ps = {1e12 / slope:.4g}")
    print(f"invalid_conversions = {int(np.sum(valid != 1))}")


if __name__ == "__main__":
    main()

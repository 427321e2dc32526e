#!/usr/bin/env python3
"""Convert testbench judge"""
import json
import os
import sys

import numpy as np

from scripts.convert_stimulus import FALL_NS, PERIOD_NS, table_bits
from scripts.inl_q import first_rise

PINS = ["code_raw0", "code_raw1", "code_raw2", "code_raw3", "code_raw4",
        "code0", "code1", "code2", "code3", "code4", "valid", "tbl_dout"]
THERM_BITS = 31
FULL_CODE = 31
HEADING = (f"{'case':<25}{'start':>8}{'interval':>11}{'code_raw':>10}{'code':>6}"
           f"{'valid':>7}{'dout':>6}  expected")


def read_pins(path):
    """Time and pin voltages from wrdata columns: vdd first, then PINS."""
    data = np.loadtxt(path, ndmin=2)
    columns = 2 * (len(PINS) + 1)
    if data.shape[1] != columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {columns} columns of samples")
    time = data[:, 0]
    vdd = data[:, 1]
    pins = {name: data[:, 3 + 2 * index] for index, name in enumerate(PINS)}
    return time, vdd, pins


class Pins:
    def __init__(self, time, vdd, pins):
        self.time = time
        self.vdd = vdd
        self.pins = pins

    def bit(self, name, time_ns):
        at = time_ns * 1e-9
        if not self.time[0] <= at <= self.time[-1]:
            raise ValueError(f"sample at {time_ns} ns is outside the run")
        level = np.interp(at, self.time, self.pins[name])
        half = np.interp(at, self.time, self.vdd) / 2
        return int(level > half)

    def bus(self, stem, time_ns):
        return sum(self.bit(f"{stem}{index}", time_ns) << index for index in range(5))

    def sample(self, time_ns):
        return {"code_raw": self.bus("code_raw", time_ns),
                "code": self.bus("code", time_ns),
                "valid": self.bit("valid", time_ns),
                "dout": self.bit("tbl_dout", time_ns)}


def read_therm(path):
    """Time, vdd, clk, close and the 31 therm outputs from wrdata columns."""
    data = np.loadtxt(path, ndmin=2)
    columns = 2 * (THERM_BITS + 3)
    if data.shape[1] != columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {columns} columns of samples")
    values = data[:, 1::2]
    return data[:, 0], values[:, 0], values[:, 1], values[:, 2], values[:, 3:].T


def crossings(time, wave, vdd):
    """Times at which wave crosses vdd/2, each with +1 rising or -1 falling."""
    above = wave > vdd / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        low, high = wave[index] - vdd[index] / 2, wave[index + 1] - vdd[index + 1] / 2
        at = time[index] + (time[index + 1] - time[index]) * low / (low - high)
        found.append((at, 1 if above[index + 1] else -1))
    return found


def changes_after_close(therm_wave, cycle):
    """Changes of therm from the rise of close in one window until clk rises again.

    Returns the time of close and of the next rising edge of clk in ns, and every
    change in between as (delay after close in ns, bit, +1 or -1), earliest first.
    """
    time, vdd, clk, close, therm = therm_wave
    falling_ns = cycle * PERIOD_NS + FALL_NS
    close_at = first_rise(time, close - vdd / 2, 0.0, falling_ns * 1e-9)
    if close_at is None or close_at > (falling_ns + PERIOD_NS) * 1e-9:
        raise ValueError(f"close does not rise after the falling edge of clk in window {cycle}")
    opening = first_rise(time, clk - vdd / 2, 0.0, close_at)
    if opening is None:
        raise ValueError(f"clk does not rise after close in window {cycle}")
    changes = [((at - close_at) * 1e9, bit, direction)
               for bit in range(THERM_BITS) for at, direction in crossings(time, therm[bit], vdd)
               if close_at < at < opening]
    return close_at * 1e9, opening * 1e9, sorted(changes)


def trim_hold(therm_wave, checks, report=print):
    """Earliest change of therm after close over the trim windows, in ns, or None."""
    earliest = None
    for case in checks["cases"]:
        if case["expect"] != "trim":
            continue
        close_ns, opening_ns, changes = changes_after_close(therm_wave, case["cycle"])
        if changes:
            delay, bit, direction = changes[0]
            edge = "rises" if direction > 0 else "falls"
            report(f"{case['name']}: close at {close_ns:.3f} ns, first therm change "
                   f"{delay:.3f} ns after it (therm{bit} {edge}), "
                   f"{len(changes)} changes before clk rises")
            earliest = delay if earliest is None else min(earliest, delay)
        else:
            report(f"{case['name']}: close at {close_ns:.3f} ns, no therm change in the "
                   f"{opening_ns - close_ns:.3f} ns before clk rises")
    return earliest


def saturate(value):
    return max(0, min(FULL_CODE, value))


def trim_entry(main, line_a, line_b):
    """Table entry of one triple: median minus main, clamped as the engine does."""
    offset = int(np.median([main, line_a, line_b])) - main
    offset = max(-8, min(7, offset))
    return max(-4, min(3, offset))


def describe(case, got):
    """One row of the case table: what was applied and what came out."""
    if case["start_ns"] is None:
        start = interval = ""
    else:
        start = f"{case['start_ns']} ns"
        if case["stop_high"]:
            interval = "stop high"
        elif case["interval_ps"] is None:
            interval = "no stop"
        else:
            interval = f"{case['interval_ps']} ps"
    values = [""] * 4 if got is None else [got["code_raw"], got["code"], got["valid"],
                                           got["dout"]]
    return (f"{case['name']:<25}{start:>8}{interval:>11}{values[0]:>10}{values[1]:>6}"
            f"{values[2]:>7}{values[3]:>6}")


class Judge:
    def __init__(self, pins, checks, report=None):
        self.cases = checks["cases"]
        self.got = {case["name"]: pins.sample(case["sample_ns"]) for case in self.cases}
        self.report = report
        self.results = []
        self.triple = {case["line"]: self.got[case["name"]]["code_raw"]
                       for case in self.cases if case["expect"] == "trim"}
        main = self.triple["main"]
        self.entry = trim_entry(main, self.triple["a"], self.triple["b"])
        self.table = [0] * 32
        self.table[main] = self.entry

    def record(self, case, expected, good):
        failure = None if good else "FAILED"
        self.results.append((case, expected, failure))
        if self.report:
            self.report(case, self.got.get(case["name"]), expected, failure)

    def uncorrected(self, got):
        return got["code"] == got["code_raw"]

    def near(self, got, reference):
        return abs(got["code_raw"] - self.got[reference]["code_raw"]) <= 1

    def fixed(self, case, got):
        expected = f"code_raw {case['code_raw']}, code {case['code_raw']}, valid {case['valid']}"
        good = (got["code_raw"] == case["code_raw"] and got["valid"] == case["valid"]
                and self.uncorrected(got))
        self.record(case, expected, good)

    def rising(self, case, got):
        good = got["valid"] == 1 and 1 <= got["code_raw"] <= 30 and self.uncorrected(got)
        self.record(case, "code_raw 1 to 30, code the same, valid 1", good)

    def match(self, case, got):
        reference = self.got[case["reference"]]["code_raw"]
        good = got["valid"] == 1 and self.near(got, case["reference"]) and self.uncorrected(got)
        self.record(case, f"code_raw {reference} +-1 (as {case['reference']}), valid 1", good)

    def first_window(self, case, got):
        reference = self.got[case["reference"]]["code_raw"]
        converted = (got["valid"] == 1 and self.near(got, case["reference"])
                     and self.uncorrected(got))
        self.record(case, f"valid 0, or code_raw {reference} +-1 with valid 1",
                    got["valid"] == 0 or converted)

    def trim(self, case, got):
        self.record(case, "valid 1, code the same as code_raw",
                    got["valid"] == 1 and self.uncorrected(got))

    def dout_low(self, case, got):
        self.record(case, "tbl_dout 0 until the table is valid", got["dout"] == 0)

    def readback(self, case, got):
        wanted = table_bits(self.table)[case["position"]]
        self.record(case, f"tbl_dout {wanted}, bit {case['position'] + 1} of the table "
                    f"(entry {self.entry:+d} at code {self.triple['main']})",
                    got["dout"] == wanted)

    def trimmed(self, case, got):
        main = self.triple["main"]
        wanted = saturate(main + self.entry)
        expected = f"code_raw {main}, code {wanted} (entry {self.entry:+d}), valid 1"
        good = (self.entry != 0 and got["code_raw"] == main and got["code"] == wanted
                and got["valid"] == 1)
        self.record(case, expected, good)

    def rising_order(self):
        names = [case["name"] for case in self.cases if case["expect"] == "rising"]
        codes = [self.got[name]["code_raw"] for name in names]
        good = all(later > earlier for earlier, later in zip(codes, codes[1:]))
        summary = {"name": "rising_order", "start_ns": None}
        self.record(summary, "code_raw rises: " + " ".join(map(str, codes)), good)

    def run(self):
        for case in self.cases:
            getattr(self, case["expect"])(case, self.got[case["name"]])
        self.rising_order()
        return self.results


def judge(pins, checks):
    """Return (case, expected text, failure or None) in the order of the run."""
    return Judge(pins, checks).run()


def show(case, got, expected, failure):
    print(f"{describe(case, got)}  {expected}{'' if failure is None else '  ' + failure}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pin_file = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "convert_pins.txt")
    check_file = sys.argv[2] if len(sys.argv) > 2 else "tests/cases/convert_checks.json"
    therm_file = sys.argv[3] if len(sys.argv) > 3 else os.path.join(folder, "convert_therm.txt")
    print(f"reading {pin_file} against {check_file}", file=sys.stderr)
    with open(check_file) as handle:
        checks = json.load(handle)
    pins = Pins(*read_pins(pin_file))
    print(HEADING)
    results = Judge(pins, checks, report=show).run()
    print(f"failures = {sum(failure is not None for _, _, failure in results)}")

    # time the hold window of the trim windows, where the next line fires before close
    print(f"reading {therm_file}", file=sys.stderr)
    earliest = trim_hold(read_therm(therm_file), checks)
    if earliest is None:
        print("trim windows: therm holds from close until clk rises")
    else:
        print(f"trim windows: earliest therm change {earliest:.3f} ns after close")


if __name__ == "__main__":
    main()

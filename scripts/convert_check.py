#!/usr/bin/env python3
"""Convert testbench judge"""
import json
import os
import sys

import numpy as np

from scripts.convert_stimulus import table_bits

PINS = ["code_raw0", "code_raw1", "code_raw2", "code_raw3", "code_raw4",
        "code0", "code1", "code2", "code3", "code4", "valid", "tbl_dout"]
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
    print(f"reading {pin_file} against {check_file}", file=sys.stderr)
    with open(check_file) as handle:
        checks = json.load(handle)
    pins = Pins(*read_pins(pin_file))
    print(HEADING)
    results = Judge(pins, checks, report=show).run()
    print(f"failures = {sum(failure is not None for _, _, failure in results)}")


if __name__ == "__main__":
    main()

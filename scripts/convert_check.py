#!/usr/bin/env python3
"""Judge the convert bench's output pins against its list of checks."""
import json
import os
import sys

import numpy as np

from scripts.convert_stimulus import table_bits

PINS = ["code_raw0", "code_raw1", "code_raw2", "code_raw3", "code_raw4",
        "code0", "code1", "code2", "code3", "code4", "valid", "tbl_dout"]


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
                "valid": self.bit("valid", time_ns)}


def saturate(value):
    return max(0, min(31, value))


def judge(pins, checks):
    """Return a list of (case, failure text or None)."""
    results = []
    samples = {name: pins.sample(at) for name, at in checks["samples_ns"].items()}

    def expect(case, **wanted):
        got = samples[case]
        wrong = {key: got[key] for key, value in wanted.items() if got[key] != value}
        text = None if not wrong else f"got {got}, expected {wanted}"
        results.append((case, text))

    # range ends and missing Stop
    expect("stop_before_start", code_raw=0, valid=1)
    expect("stop_3ns_late", code_raw=31, valid=1)
    expect("no_stop", code_raw=31, valid=0)
    expect("stop_high_at_opening", code_raw=31, valid=0)

    # rising intervals: in range, valid, uncorrected, strictly rising
    codes = []
    for case in checks["rising"]:
        got = samples[case]
        codes.append(got["code_raw"])
        good = got["valid"] == 1 and 1 <= got["code_raw"] <= 30 and got["code"] == got["code_raw"]
        results.append((case, None if good else f"got {got}"))
    rising = all(later > earlier for earlier, later in zip(codes, codes[1:]))
    results.append(("rising_order", None if rising else f"codes {codes} do not rise"))

    # trim triple: entry of the main code is median minus main
    triple = [pins.sample(at) for at in checks["triple_ns"]]
    main = triple[0]["code_raw"]
    difference = int(np.median([line["code_raw"] for line in triple])) - main
    entry = max(-4, min(3, max(-8, min(7, difference))))
    trimmed = [0] * 32
    trimmed[main] = entry
    all_valid = all(line["valid"] == 1 for line in triple)
    results.append(("trim_triple", None if all_valid else f"triple {triple} not all valid"))
    after = samples["after_trim"]
    wanted = saturate(after["code_raw"] + trimmed[after["code_raw"]])
    results.append(("after_trim", None if after["code"] == wanted and after["valid"] == 1
                    else f"got {after}, expected code {wanted}"))

    # table load: the trimmed table is read out while a new one goes in
    table = checks["table"]
    reads = checks["load_reads_ns"]
    bits = table_bits(trimmed)
    read = [pins.bit("tbl_dout", at) for at in reads]
    wrong = [index for index, (got, want) in enumerate(zip(read, bits)) if got != want]
    results.append(("trim_readout", None if not wrong and len(read) == len(bits)
                    else f"{len(wrong)} of {len(bits)} bits differ, first at bit {wrong[:1]}"))
    got = samples["after_load"]
    wanted = saturate(got["code_raw"] + table[got["code_raw"]])
    results.append(("after_load", None if got["code"] == wanted and got["valid"] == 1
                    else f"got {got}, expected code {wanted}"))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pin_file = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "convert_pins.txt")
    check_file = sys.argv[2] if len(sys.argv) > 2 else "tests/cases/convert_checks.json"
    print(f"reading {pin_file} against {check_file}", file=sys.stderr)
    with open(check_file) as handle:
        checks = json.load(handle)
    pins = Pins(*read_pins(pin_file))
    results = judge(pins, checks)
    for case, failure in results:
        print(f"case {case}: {'ok' if failure is None else 'FAILED, ' + failure}")
    print(f"failures = {sum(failure is not None for _, failure in results)}")


if __name__ == "__main__":
    main()

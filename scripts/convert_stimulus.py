#!/usr/bin/env python3
"""Convert testbench stimulus and checks"""
import json
import sys

PERIOD_NS = 10.0
RISE_NS = 2.0
FALL_NS = 7.0
START_NS = 0.5
EARLY_START_NS = 0.3
LATE_START_NS = 1.0
PULSE_NS = 1.0
SAMPLE_NS = 9.5
EDGE_NS = 0.05
TABLE_WRITE_EDGES = 34
PINS = ["clk", "start", "stop", "rst_n", "trim_en", "line_sel0", "line_sel1",
        "tbl_shift", "tbl_din"]

# Trim triple intervals
# Main lies beyond the range, because an interval inside it can sit on a transition
# level and convert one code apart from one window to the next. Code 31 then gets
# the entry -4 for any LSB, and that entry's top bit is the first bit out.
TRIPLE_PS = {"main": 3000, "a": 150, "b": 90}


def table_bits(entries):
    """Shift order: first bit out (and first bit in) is entry 31 bit 2."""
    bits = []
    for code in range(31, -1, -1):
        value = entries[code] & 7
        bits += [(value >> 2) & 1, (value >> 1) & 1, value & 1]
    return bits


class Stimulus:
    def __init__(self):
        self.events = []
        self.cases = []
        self.cycle = 0

    def set(self, time_ns, pin, level):
        self.events.append((round(time_ns, 4), PINS.index(pin), level))

    def opening(self, cycle):
        return cycle * PERIOD_NS + RISE_NS

    def pulse(self, pin, time_ns):
        self.set(time_ns, pin, 1)
        self.set(time_ns + PULSE_NS, pin, 0)

    def convert(self, name, expect, interval_ps=None, stop_high=False,
                start_ns=START_NS, **details):
        """One window with its Start and Stop edges.

        The engine registers the window on close and decodes it on the next falling
        edge of clk, so the outputs are sampled late in the reset half of the next cycle.
        """
        start_time = self.opening(self.cycle) + start_ns
        self.pulse("start", start_time)
        if stop_high:
            self.set(self.opening(self.cycle) - 1.5, "stop", 1)
            self.set(self.opening(self.cycle) + 2.0, "stop", 0)
        elif interval_ps is not None:
            self.pulse("stop", start_time + interval_ps * 1e-3)
        self.cases.append({"name": name, "expect": expect, "cycle": self.cycle,
                           "sample_ns": (self.cycle + 1) * PERIOD_NS + SAMPLE_NS,
                           "start_ns": start_ns, "interval_ps": interval_ps,
                           "stop_high": stop_high, **details})
        self.cycle += 1

    def idle(self, cycles):
        self.cycle += cycles

    def read_dout(self, name, expect, **details):
        """Sample tbl_dout late in the reset half of an idle window."""
        self.cases.append({"name": name, "expect": expect, "cycle": self.cycle,
                           "sample_ns": self.cycle * PERIOD_NS + SAMPLE_NS,
                           "start_ns": None, "interval_ps": None, "stop_high": False,
                           **details})
        self.cycle += 1

    def set_between_windows(self, pin, level):
        """Change a level pin after the falling edge that closes the last window."""
        self.set(self.cycle * PERIOD_NS - 2.0, pin, level)


def build():
    stim = Stimulus()
    for pin in PINS:
        stim.set(0.0, pin, 0)

    # release reset before the first falling edge, so that the engine decodes
    # the second window, its first, on the third falling edge
    stim.set(5.0, "rst_n", 1)
    stim.idle(1)
    stim.convert("first_window", "first_window", interval_ps=90,
                 reference="interval_90ps")

    # start the trim, whose first window is dropped but still converts in run mode
    stim.set_between_windows("trim_en", 1)
    stim.convert("stop_before_start", "fixed", interval_ps=-200, code_raw=0, valid=1)
    for line, interval in TRIPLE_PS.items():
        stim.convert(f"trim_{line}", "trim", interval_ps=interval, line=line)
    stim.set_between_windows("trim_en", 0)

    # convert in run mode while the engine writes its table
    table_valid_cycle = stim.cycle + TABLE_WRITE_EDGES - 1
    stim.convert("stop_3ns_late", "fixed", interval_ps=3000, code_raw=31, valid=1)
    stim.convert("stop_3ns_late_start_1ns", "fixed", interval_ps=3000, start_ns=LATE_START_NS,
                 code_raw=31, valid=1)
    stim.convert("no_stop", "fixed", code_raw=31, valid=0)
    stim.convert("stop_high_at_opening", "fixed", stop_high=True, code_raw=31, valid=0)
    for interval in (40, 90, 150, 220):
        stim.convert(f"interval_{interval}ps", "rising", interval_ps=interval)
    stim.convert("start_0p3ns", "match", interval_ps=90, start_ns=EARLY_START_NS,
                 reference="interval_90ps")
    stim.idle(table_valid_cycle - 1 - stim.cycle)
    stim.read_dout("dout_while_writing", "dout_low")

    # apply the trimmed entry, then shift entry 31 out
    stim.read_dout("readback_1", "readback", position=0)
    stim.convert("after_trim", "trimmed", interval_ps=TRIPLE_PS["main"])
    stim.set_between_windows("tbl_shift", 1)
    stim.read_dout("readback_2", "readback", position=1)
    stim.read_dout("readback_3", "readback", position=2)
    stim.set_between_windows("tbl_shift", 0)
    total_cycles = stim.cycle

    # add the clock edges
    for cycle in range(total_cycles):
        stim.set(cycle * PERIOD_NS + RISE_NS, "clk", 1)
        stim.set(cycle * PERIOD_NS + FALL_NS, "clk", 0)

    checks = {"period_ns": PERIOD_NS, "stop_ns": total_cycles * PERIOD_NS,
              "cases": stim.cases}
    return stim.events, checks


def write_source(events, path):
    """One PWL source for each tester pin, with 50 ps edges from {vdd}."""
    changes = {pin: [] for pin in range(len(PINS))}
    for time_ns, pin, level in sorted(events):
        changes[pin].append((time_ns, level))
    with open(path, "w") as out:
        out.write("* kurri-vernier convert stimulus, generated by scripts/convert_stimulus.py\n")
        for pin, name in enumerate(PINS):
            points = ["0 0"]
            level = 0
            for time_ns, new in changes[pin]:
                if new == level:
                    continue
                points.append(f"{time_ns:.4f}n {{{level}*vdd}}")
                points.append(f"{time_ns + EDGE_NS:.4f}n {{{new}*vdd}}")
                level = new
            out.write(f"vtest_{name} tester_{name} 0 pwl(\n")
            for index in range(0, len(points), 6):
                out.write("+ " + " ".join(points[index:index + 6]) + "\n")
            out.write("+ )\n")


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/convert_sources.sp"
    expect = sys.argv[2] if len(sys.argv) > 2 else "tests/cases/convert_checks.json"
    events, checks = build()
    write_source(events, source)
    with open(expect, "w") as out:
        json.dump({"generated_by": "scripts/convert_stimulus.py", **checks}, out, indent=1)
        out.write("\n")
    print(f"wrote {source} and {expect}: {len(checks['cases'])} cases, "
          f"{checks['stop_ns']:.0f} ns")


if __name__ == "__main__":
    main()

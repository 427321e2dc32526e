#!/usr/bin/env python3
"""Write the convert bench's pin stimulus and its list of checks."""
import json
import sys

PERIOD_NS = 10.0
RISE_NS = 2.0          # clk rises here in every cycle
FALL_NS = 7.0          # and falls here, where the engine registers
START_NS = 0.3         # Start after the rising edge of clk
PULSE_NS = 1.0         # Start and Stop pulse width
SAMPLE_NS = 9.5        # outputs are read late in the reset half
EDGE_NS = 0.05         # tester edge
PINS = ["clk", "start", "stop", "rst_n", "trim_en", "line_sel0", "line_sel1",
        "tbl_shift", "tbl_din"]


def shifted_table():
    """Entries of the table that is shifted in, -3..3 so that codes move both ways."""
    return [(code % 7) - 3 for code in range(32)]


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
        self.cycle = 0

    def set(self, time_ns, pin, level):
        self.events.append((round(time_ns, 4), PINS.index(pin), level))

    def window(self, cycle):
        return cycle * PERIOD_NS + RISE_NS

    def sample_time(self, cycle):
        return cycle * PERIOD_NS + SAMPLE_NS

    def convert(self, interval_ps=None, stop_early_ns=None, stop_high=False,
                start=True, start_ns=START_NS):
        """One window with Start and Stop edges; returns its cycle."""
        cycle = self.cycle
        opening = self.window(cycle)
        start_time = opening + start_ns
        if start:
            self.set(start_time, "start", 1)
            self.set(start_time + PULSE_NS, "start", 0)
        if stop_high:
            self.set(opening - 1.5, "stop", 1)
            self.set(opening + 2.0, "stop", 0)
        elif interval_ps is not None:
            stop_time = start_time + interval_ps * 1e-3
            self.set(stop_time, "stop", 1)
            self.set(stop_time + PULSE_NS, "stop", 0)
        elif stop_early_ns is not None:
            stop_time = start_time - stop_early_ns
            self.set(stop_time, "stop", 1)
            self.set(stop_time + PULSE_NS, "stop", 0)
        self.cycle += 1
        return cycle

    def idle(self, cycles):
        self.cycle += cycles

    def shift(self, bits):
        """Shift bits in, one per falling edge, reading tbl_dout before each."""
        first = self.cycle
        self.set(first * PERIOD_NS, "tbl_shift", 1)
        reads = []
        for bit in bits:
            self.set(self.cycle * PERIOD_NS, "tbl_din", bit)
            reads.append(self.cycle * PERIOD_NS + 1.5)
            self.cycle += 1
        self.set(self.cycle * PERIOD_NS, "tbl_shift", 0)
        self.set(self.cycle * PERIOD_NS, "tbl_din", 0)
        return reads


def build():
    stim = Stimulus()
    for pin in PINS:
        stim.set(0.0, pin, 0)

    # release reset before the first falling edge: the engine's synchroniser
    # takes two falling edges, and it enables the main line on the third
    stim.set(5.0, "rst_n", 1)
    stim.idle(4)

    # range ends and missing Stop
    cases = {}
    # Stop 0.2 ns before a Start that comes 0.5 ns after clk, so both edges fall
    # inside the range allowed for Start
    cases["stop_before_start"] = stim.convert(stop_early_ns=0.2,
                                              start_ns=0.5)
    cases["stop_3ns_late"] = stim.convert(interval_ps=3000)
    cases["no_stop"] = stim.convert()
    cases["stop_high_at_opening"] = stim.convert(stop_high=True)

    # four rising intervals
    rising = []
    for interval in (40, 90, 150, 220):
        name = f"interval_{interval}ps"
        cases[name] = stim.convert(interval_ps=interval)
        rising.append(name)

    # one trim triple: the first window seen in trim is dropped, so it gets no
    # edges, then main, A and B convert the same interval
    trim_rise = stim.cycle * PERIOD_NS - 2.0
    stim.set(trim_rise, "trim_en", 1)
    stim.idle(1)
    triple = [stim.convert(interval_ps=150) for _ in range(3)]
    stim.set(stim.cycle * PERIOD_NS - 2.0, "trim_en", 0)
    stim.idle(36)
    cases["after_trim"] = stim.convert(interval_ps=150)

    # load a table while the trimmed one comes out, then convert with it
    table = shifted_table()
    bits = table_bits(table)
    trim_reads = stim.shift(bits)
    stim.idle(1)
    cases["after_load"] = stim.convert(interval_ps=150)

    stim.idle(1)
    total_cycles = stim.cycle

    # clock edges
    for cycle in range(total_cycles):
        stim.set(cycle * PERIOD_NS + RISE_NS, "clk", 1)
        stim.set(cycle * PERIOD_NS + FALL_NS, "clk", 0)

    checks = {
        "period_ns": PERIOD_NS,
        "stop_ns": total_cycles * PERIOD_NS,
        "samples_ns": {name: stim.sample_time(cycle) for name, cycle in cases.items()},
        "triple_ns": [stim.sample_time(cycle) for cycle in triple],
        "rising": rising,
        "table": table,
        "load_reads_ns": trim_reads,
    }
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
    print(f"wrote {source} and {expect}, {checks['stop_ns']:.0f} ns")


if __name__ == "__main__":
    main()

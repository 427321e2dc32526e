"""Calibration engine against the model, cocotb"""
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import trim
from scripts import trim_pattern

LINE_ENABLE = {0: 0b001, 1: 0b010, 2: 0b100}
LINE_OF_ENABLE = {enable: line for line, enable in LINE_ENABLE.items()}
FULL_CODE = 31
RUN_WINDOWS = 240
SELECT_WINDOWS = 24
DETAILS_KEPT = 12

# Macro timing after the falling edge of clk, in ps
# The outputs settle after the falling edge, as in the latest conversion, so an engine
# that sampled on that edge would read the cleared outputs.
SETTLE_PS = 500
READ_PS = 1000
CLOSE_PS = 1200

# Windows outside the sweep, as the macro gives them
# name: (seen_start, seen, hit, thermometer ones, code_raw, valid)
SPECIAL_WINDOWS = {
    "no_stop": (1, 0, 0, 0, FULL_CODE, 0),
    "start_not_seen": (0, 1, 1, 0, FULL_CODE, 0),
    "stop_3ns_late": (1, 1, 0, 20, FULL_CODE, 1),
}


class Die:
    """One model die on the bench, with the mismatches found on it."""

    def __init__(self, pattern_path):
        self.pattern_path = Path(pattern_path)
        self.pattern = trim_pattern.read_pattern(pattern_path)
        parameters_path = self.pattern["parameters"]
        parameters = trim_pattern.load_parameters(
            None if parameters_path == "nominal" else parameters_path)
        self.levels = np.asarray(trim_pattern.die_levels(parameters, self.pattern["seed"]))
        self.table = self.pattern["table"]
        self.failures = 0
        self.windows = 0
        self.details = []

    def code(self, line, interval_ps):
        return trim_pattern.line_codes(self.levels, interval_ps)[line]

    def thermometer(self, line, interval_ps):
        """Arbiter outputs of one line: stage k reads 1 while Start leads Stop there."""
        stages = np.asarray(self.levels[line]) < interval_ps
        bits = sum(1 << k for k, stage in enumerate(stages) if stage)
        if bin(bits).count("1") != self.code(line, interval_ps):
            raise RuntimeError(f"thermometer of line {line} at {interval_ps} ps disagrees "
                               "with the model's code")
        return bits

    def fail(self, what):
        self.failures += 1
        if len(self.details) < DETAILS_KEPT:
            self.details.append(what)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.pending = None

    async def start(self):
        dut = self.dut
        for name in ("trim_en", "line_sel", "tbl_shift", "tbl_din", "therm", "hit", "seen",
                     "seen_start", "close"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
        cocotb.start_soon(self.drive_close())
        await self.reset()

    async def drive_close(self):
        """close rises CLOSE_PS after each falling edge of clk and falls on the rising edge."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            await Timer(CLOSE_PS, unit="ps")
            dut.close.value = 1
            await RisingEdge(dut.clk)
            dut.close.value = 0

    async def reset(self):
        self.dut.rst_n.value = 0
        for _ in range(2):
            await RisingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        for _ in range(3):
            await self.idle_window()

    async def idle_window(self):
        await self.window(lambda line: (1, 1, 1, 0))

    async def window(self, macro, check=None):
        """One conversion window: macro(line) gives seen_start, seen, hit and therm for
        the line that line_en enables. The outputs of a window come out one falling
        edge later, so check(line, outputs) runs in the next window."""
        dut = self.dut
        await RisingEdge(dut.clk)
        line = LINE_OF_ENABLE.get(int(dut.line_en.value))
        if line is None:
            values = (1, 1, 0, 0)
        else:
            values = macro(line)

        # Clear the outputs as the window opens and set them before close
        for name in ("seen_start", "seen", "hit", "therm"):
            getattr(dut, name).value = 0
        await FallingEdge(dut.clk)
        await Timer(SETTLE_PS, unit="ps")
        for name, value in zip(("seen_start", "seen", "hit", "therm"), values):
            getattr(dut, name).value = value

        # Check the window before
        await Timer(READ_PS - SETTLE_PS, unit="ps")
        if self.pending is not None:
            self.pending({"code_raw": int(dut.code_raw.value), "code": int(dut.code.value),
                          "valid": int(dut.valid.value)})
        self.pending = None if check is None else lambda outputs: check(line, outputs)
        await Timer(CLOSE_PS - READ_PS, unit="ps")

    async def convert(self, die, interval_ps, check):
        def macro(line):
            return 1, 1, 1, die.thermometer(line, interval_ps)
        await self.window(macro, check)

    async def special(self, name, check):
        seen_start, seen, hit, ones = SPECIAL_WINDOWS[name][:4]
        await self.window(lambda line: (seen_start, seen, hit, (1 << ones) - 1), check)


def compare(die, label, line, expected_line, outputs, expected):
    die.windows += 1
    if line != expected_line:
        die.fail(f"{label}: line {line} enabled, expected {expected_line}")
        return
    wrong = {name: (outputs[name], value) for name, value in expected.items()
             if outputs[name] != value}
    if wrong:
        text = ", ".join(f"{name} {got} (model {value})" for name, (got, value) in wrong.items())
        die.fail(f"{label}: {text}")


def expect(die, label, expected_line, expected):
    """A check for Bench.window that compares the line and outputs with the model."""
    return lambda line, outputs: compare(die, label, line, expected_line, outputs, expected)


# Trim sweep
async def run_trim(bench, die):
    dut = bench.dut
    intervals = die.pattern["intervals_ps"]
    dut.trim_en.value = 1
    for _ in range(die.pattern["lead_windows"]):
        await bench.idle_window()

    for step, interval in enumerate(intervals):
        for line in range(3):
            code = die.code(line, interval)
            await bench.convert(die, interval,
                                expect(die, f"trim step {step} line {line} at {interval:.1f} ps",
                                       line, {"code_raw": code, "code": code, "valid": 1}))

    dut.trim_en.value = 0
    for _ in range(die.pattern["write_windows"]):
        await bench.idle_window()


# Readback through the shift port
# tbl_dout is fed back to tbl_din, so the table is back in place after 96 shifts.
async def read_table(bench):
    dut = bench.dut
    if bench.pending is not None:
        raise RuntimeError("a window is still to be checked before the readback")
    bits = []
    for _ in range(trim_pattern.TABLE_BITS):
        await RisingEdge(dut.clk)
        bit = int(dut.tbl_dout.value)
        bits.append(str(bit))
        dut.tbl_shift.value = 1
        dut.tbl_din.value = bit
        await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.tbl_shift.value = 0
    dut.tbl_din.value = 0
    return "".join(bits)


# Run mode against the model's table
async def run_mode(bench, die, rng):
    dut = bench.dut
    lsb = die.pattern["lsb_ps"]
    intervals = rng.uniform(-2 * lsb, (FULL_CODE + 2) * lsb, RUN_WINDOWS)
    for index, interval in enumerate(intervals):
        raw = die.code(0, interval)
        await bench.convert(die, interval,
                            expect(die, f"run window {index} at {interval:.1f} ps", 0,
                                   {"code_raw": raw, "code": trim.apply_table(raw, die.table),
                                    "valid": 1}))

    for name, (_, _, _, _, raw, valid) in SPECIAL_WINDOWS.items():
        await bench.special(name, expect(die, f"run window {name}", 0,
                                         {"code_raw": raw,
                                          "code": trim.apply_table(raw, die.table),
                                          "valid": valid}))

    # Line select override, with one window for line_en to follow
    for select, line in ((2, 1), (3, 2), (1, 0)):
        dut.line_sel.value = select
        await bench.idle_window()
        for index, interval in enumerate(rng.uniform(0, FULL_CODE * lsb, SELECT_WINDOWS)):
            raw = die.code(line, interval)
            await bench.convert(die, interval,
                                expect(die, f"line_sel {select} window {index} at "
                                       f"{interval:.1f} ps", line,
                                       {"code_raw": raw, "code": raw, "valid": 1}))
    dut.line_sel.value = 0
    await bench.idle_window()


@cocotb.test()
async def engine_against_model(dut):
    patterns = os.environ["ENGINE_PATTERNS"].split(os.pathsep)
    results_path = Path(os.environ["ENGINE_RESULTS"])
    bench = Bench(dut)
    await bench.start()
    results = []

    for pattern_path in patterns:
        die = Die(pattern_path)
        seed = die.pattern["seed"]
        dut._log.info("die seed %d: trim sweep of %d intervals on three lines", seed,
                      len(die.pattern["intervals_ps"]))
        await bench.reset()
        await run_trim(bench, die)

        # Write the readback for the trim pattern script
        readback = await read_table(bench)
        readback_path = die.pattern_path.with_suffix(".readback")
        readback_path.write_text(readback + "\n")

        dut._log.info("die seed %d: run mode", seed)
        await run_mode(bench, die, np.random.default_rng(seed))
        dut._log.info("die seed %d: %d windows, %d mismatches", seed, die.windows,
                      die.failures)
        for line in die.details:
            dut._log.info("  %s", line)
        results.append({"pattern": str(die.pattern_path), "readback": str(readback_path),
                        "windows": die.windows, "failures": die.failures,
                        "details": die.details})

    results_path.write_text(json.dumps(results, indent=1) + "\n")

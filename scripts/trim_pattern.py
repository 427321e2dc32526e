#!/usr/bin/env python3
"""Trim pattern and table readback check"""
import argparse
import json
import sys
from pathlib import Path

from model import die, trim
from model.montecarlo import REPEATS

ENTRIES = 32
ENTRY_BITS = 3
TABLE_BITS = ENTRIES * ENTRY_BITS
LINES = ("main", "a", "b")

# The tester raises trim_en while clk is low, and the engine samples it on the falling
# edge, so the next window only clears the sums. A trim_en raised while clk is high
# leaves no lead window. The engine decodes a window one cycle after it closes, so the
# table is written in the 34 windows after trim_en falls.
LEAD_WINDOWS = 1
WRITE_WINDOWS = 34
FORMAT = "kurri-vernier trim pattern"


# Model die
def load_parameters(path=None):
    if path is None:
        return die.Parameters.nominal()
    return die.Parameters.from_json(path)


def die_levels(parameters, seed):
    """Transition levels in ps of one die, lines in the order of LINES."""
    return die.draw_dies(parameters, 1, seed)[0]


def line_codes(levels, interval_ps):
    return tuple(int(die.convert(levels[line], interval_ps)) for line in range(len(LINES)))


# Pattern and expected table
def build_pattern(parameters_path, seed, repeats):
    parameters = load_parameters(parameters_path)
    levels = die_levels(parameters, seed)
    lsb_ps = parameters.lsb_ps
    # place the ramp on the line's own levels, which sit offset_ps from k LSB
    intervals = [float(interval) for interval in
                 trim.sweep(lsb_ps, repeats, offset_ps=parameters.offset_ps)]
    triples = [line_codes(levels, interval) for interval in intervals]
    table = [int(entry) for entry in trim.trim_table(triples)]
    return {
        "format": FORMAT,
        "parameters": str(parameters_path) if parameters_path else "nominal",
        "seed": seed,
        "lsb_ps": lsb_ps,
        "offset_ps": parameters.offset_ps,
        "repeats": repeats,
        "lines": list(LINES),
        "lead_windows": LEAD_WINDOWS,
        "write_windows": WRITE_WINDOWS,
        "intervals_ps": intervals,
        "table": table,
        "readback": table_bits(table),
    }


def table_bits(table):
    """The 96 bits in the order tbl_dout gives them: entry 31 first, MSB first."""
    if len(table) != ENTRIES:
        raise ValueError(f"a table has {ENTRIES} entries, not {len(table)}")
    bits = []
    for index in reversed(range(ENTRIES)):
        entry = table[index]
        if not -4 <= entry <= 3:
            raise ValueError(f"entry {index} is {entry}, outside -4 to 3")
        bits.extend(str(((entry & 7) >> bit) & 1) for bit in reversed(range(ENTRY_BITS)))
    return "".join(bits)


def decode_bits(bits):
    """Signed entries 0 to 31 from a readback in shift order."""
    table = [0] * ENTRIES
    for position in range(ENTRIES):
        field = int(bits[ENTRY_BITS * position:ENTRY_BITS * (position + 1)], 2)
        table[ENTRIES - 1 - position] = field - 8 if field & 4 else field
    return table


# Readback check
def read_readback(text):
    """The readback as 96 characters of 0 and 1; whitespace between bits is allowed."""
    bits = "".join(text.split())
    if len(bits) != TABLE_BITS:
        raise ValueError(f"readback has {len(bits)} bits, expected {TABLE_BITS}")
    garbled = sorted(set(bits) - {"0", "1"})
    if garbled:
        raise ValueError(f"readback holds characters other than 0 and 1: {''.join(garbled)}")
    return bits


def read_pattern(path):
    pattern = json.loads(Path(path).read_text())
    if pattern.get("format") != FORMAT:
        raise ValueError(f"{path} is not a trim pattern")
    table = pattern.get("table")
    if not isinstance(table, list) or not all(isinstance(entry, int) for entry in table):
        raise ValueError(f"{path} holds no table of integers")
    if table_bits(table) != pattern.get("readback"):
        raise ValueError(f"{path}: readback field disagrees with its table")
    return pattern


def differing_entries(pattern, bits):
    """Entries of the readback that differ from the expected table, as (index, read, expected)."""
    read = decode_bits(bits)
    return [(index, read[index], expected) for index, expected in enumerate(pattern["table"])
            if read[index] != expected]


def check(pattern_path, readback_path):
    print(f"checking {readback_path} against {pattern_path}")
    pattern = read_pattern(pattern_path)
    bits = read_readback(Path(readback_path).read_text())
    if not any(pattern["table"]):
        print("note: the expected table is all zero, so a readback stuck low passes")
    differences = differing_entries(pattern, bits)
    for index, read, expected in differences:
        print(f"  entry {index}: read {read}, expected {expected}")
    print(f"{len(differences)} of {ENTRIES} entries differ")
    return not differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="model parameters (JSON); nominal without it")
    parser.add_argument("--seed", type=int, help="die seed")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="repeats R")
    parser.add_argument("--output", help="pattern file to write")
    parser.add_argument("--check", nargs=2, metavar=("PATTERN", "READBACK"),
                        help="check a readback file against a pattern file")
    args = parser.parse_args(argv)

    if args.check:
        try:
            return 0 if check(*args.check) else 1
        except (OSError, ValueError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    if args.seed is None or args.output is None:
        parser.error("--seed and --output are needed to write a pattern")
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")
    print(f"building the trim pattern of die seed {args.seed} "
          f"({args.parameters or 'nominal parameters'}, R = {args.repeats})")
    pattern = build_pattern(args.parameters, args.seed, args.repeats)
    Path(args.output).write_text(json.dumps(pattern, indent=1) + "\n")
    nonzero = sum(1 for entry in pattern["table"] if entry)
    print(f"wrote {args.output}: {len(pattern['intervals_ps'])} intervals on "
          f"{', '.join(LINES)}, {nonzero} non-zero entries")
    return 0


if __name__ == "__main__":
    sys.exit(main())

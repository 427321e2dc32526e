"""Median replica trim, as the engine computes it."""
import math

import numpy as np

from model.die import STAGES

CODES = STAGES + 1
TOP_CODE = STAGES
SWEEP_MARGIN_LSB = 2
OFFSET_LIMITS = (-8, 7)
ENTRY_LIMITS = (-4, 3)
COUNT_LIMIT = 255


def sweep(lsb_ps, repeats, step_lsb=1 / 8, offset_ps=0.0):
    """Intervals in ps in the order the tester presents them.

    The ramp runs from 2 LSB below zero to 2 LSB above full scale, and the
    whole ramp is repeated. Each interval is converted on main, A and B in turn.
    offset_ps moves the ramp onto a converter whose levels sit that far from
    k LSB.
    """
    if not lsb_ps > 0:
        raise ValueError(f"the LSB must be positive, not {lsb_ps}")
    if not 0 < step_lsb <= 1 / 8:
        raise ValueError(f"the step must be above 0 and at most LSB/8, not {step_lsb}")
    if int(repeats) != repeats or repeats < 1:
        raise ValueError(f"repeats must be a whole number from 1, not {repeats}")
    low = -SWEEP_MARGIN_LSB
    high = TOP_CODE + SWEEP_MARGIN_LSB
    steps = math.ceil((high - low) / step_lsb - 1e-9)
    ramp = [(low + (high - low) * index / steps) * lsb_ps + offset_ps for index in range(steps + 1)]
    return ramp * int(repeats)


def median3(a, b, c):
    return max(min(a, b), min(max(a, b), c))


def check_code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= TOP_CODE:
        raise ValueError(f"a code must be a whole number from 0 to {TOP_CODE}, not {code!r}")
    return int(code)


def rounded_mean(total, count):
    """floor(total/count + 1/2) clamped to the entry range, 0 for a code never seen."""
    if count == 0:
        return 0
    entry = (2 * total + count) // (2 * count)
    return min(max(entry, ENTRY_LIMITS[0]), ENTRY_LIMITS[1])


def trim_table(triples):
    """32 table entries from (main, A, B) codes in sweep order."""
    totals = [0] * CODES
    counts = [0] * CODES
    for triple in triples:
        if len(triple) != 3:
            raise ValueError(f"a triple needs three codes, not {triple!r}")
        main, a, b = (check_code(code) for code in triple)

        # A saturated code stops accumulating
        if counts[main] == COUNT_LIMIT:
            continue
        offset = median3(main, a, b) - main
        totals[main] += min(max(offset, OFFSET_LIMITS[0]), OFFSET_LIMITS[1])
        counts[main] += 1
    return [rounded_mean(total, count) for total, count in zip(totals, counts)]


def check_table(table):
    if len(table) != CODES:
        raise ValueError(f"a table has {CODES} entries, not {len(table)}")
    for entry in table:
        if int(entry) != entry or not ENTRY_LIMITS[0] <= entry <= ENTRY_LIMITS[1]:
            raise ValueError(f"a table entry must be a whole number from -4 to 3, not {entry!r}")


def apply_table(code, table):
    """Run-mode code, raw code plus its entry saturated to 0..31."""
    check_table(table)
    code = check_code(code)
    return min(max(code + int(table[code]), 0), TOP_CODE)


def trim_tables(main, a, b):
    """Tables of many dies at once, codes of shape (dies, triples) in sweep order.

    Gives the same tables as trim_table, die by die.
    """
    main, a, b = (np.asarray(codes, dtype=np.int64) for codes in (main, a, b))
    if main.ndim != 2 or main.shape != a.shape or main.shape != b.shape:
        raise ValueError("main, A and B codes must share one (dies, triples) shape")
    for codes in (main, a, b):
        if codes.size and (codes.min() < 0 or codes.max() > TOP_CODE):
            raise ValueError(f"codes must lie from 0 to {TOP_CODE}")
    dies = main.shape[0]

    # median minus main, clamped
    median = np.maximum(np.minimum(main, a), np.minimum(np.maximum(main, a), b))
    offset = np.clip(median - main, *OFFSET_LIMITS)

    # keep only the first 255 triples of each code
    order = np.argsort(main, axis=1, kind="stable")
    ordered = np.take_along_axis(main, order, axis=1)
    position = np.broadcast_to(np.arange(main.shape[1]), main.shape)
    first = np.ones(main.shape, dtype=bool)
    first[:, 1:] = ordered[:, 1:] != ordered[:, :-1]
    rank = position - np.maximum.accumulate(np.where(first, position, 0), axis=1)
    kept = rank < COUNT_LIMIT
    die = np.broadcast_to(np.arange(dies)[:, None], main.shape)
    totals = np.zeros((dies, CODES), dtype=np.int64)
    counts = np.zeros((dies, CODES), dtype=np.int64)
    np.add.at(totals, (die[kept], ordered[kept]), np.take_along_axis(offset, order, axis=1)[kept])
    np.add.at(counts, (die[kept], ordered[kept]), 1)

    # rounded mean, clamped
    seen = counts > 0
    entries = np.zeros((dies, CODES), dtype=np.int64)
    entries[seen] = (2 * totals[seen] + counts[seen]) // (2 * counts[seen])
    return np.clip(entries, *ENTRY_LIMITS) * seen


def apply_tables(codes, tables):
    """Run-mode codes of many dies, codes of shape (dies, ...) and tables (dies, 32)."""
    codes = np.asarray(codes, dtype=np.int64)
    tables = np.asarray(tables, dtype=np.int64)
    if tables.ndim != 2 or tables.shape[1] != CODES or tables.shape[0] != codes.shape[0]:
        raise ValueError("need one 32-entry table for each die")
    entry = np.take_along_axis(tables, codes.reshape(codes.shape[0], -1), axis=1).reshape(codes.shape)
    return np.clip(codes + entry, 0, TOP_CODE)

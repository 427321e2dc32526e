"""Known answers for the convert bench's judge."""
import json
from pathlib import Path

import numpy as np
import pytest

from scripts.convert_check import PINS, Pins, judge, read_pins, table_bits

CHECKS = json.loads(Path("tests/cases/convert_checks.json").read_text())
VDD = 1.2


def good_levels():
    """Pin values a correct circuit shows at each sample time."""
    levels = {}
    codes = {"stop_before_start": (0, 0, 1), "stop_3ns_late": (31, 31, 1),
             "no_stop": (31, 31, 0), "stop_high_at_opening": (31, 31, 0)}
    for index, case in enumerate(CHECKS["rising"]):
        codes[case] = (3 + 6 * index, 3 + 6 * index, 1)
    main = 12
    codes["after_trim"] = (main, main + 1, 1)
    table = CHECKS["table"]
    codes["after_load"] = (main, max(0, min(31, main + table[main])), 1)
    for case, (raw, code, valid) in codes.items():
        levels[CHECKS["samples_ns"][case]] = {"raw": raw, "code": code, "valid": valid}
    for at, raw in zip(CHECKS["triple_ns"], (main, main + 1, main + 2)):
        levels[at] = {"raw": raw, "code": raw, "valid": 1}
    trimmed = [0] * 32
    trimmed[main] = 1
    for at, bit in zip(CHECKS["load_reads_ns"], table_bits(trimmed)):
        levels[at] = {"dout": bit}
    return levels


def waveform(levels):
    """Piecewise-constant pins around each sample time, zero elsewhere."""
    times = [0.0]
    rows = [[0.0] * len(PINS)]
    for at in sorted(levels):
        values = levels[at]
        row = [0.0] * len(PINS)
        for index in range(5):
            row[index] = VDD * ((values.get("raw", 0) >> index) & 1)
            row[5 + index] = VDD * ((values.get("code", 0) >> index) & 1)
        row[10] = VDD * values.get("valid", 0)
        row[11] = VDD * values.get("dout", 0)
        for offset, entry in ((-0.4, row), (0.4, row), (0.45, [0.0] * len(PINS))):
            times.append((at + offset) * 1e-9)
            rows.append(entry)
    times.append(CHECKS["stop_ns"] * 1e-9)
    rows.append([0.0] * len(PINS))
    time = np.array(times)
    return time, np.full(time.size, VDD), {name: np.array([row[i] for row in rows])
                                           for i, name in enumerate(PINS)}


def failures(levels):
    return [case for case, text in judge(Pins(*waveform(levels)), CHECKS) if text]


def test_correct_circuit_passes():
    assert failures(good_levels()) == []


def test_wrong_correction_and_swapped_valid_fail():
    levels = good_levels()
    levels[CHECKS["samples_ns"]["after_trim"]]["code"] = 12
    levels[CHECKS["samples_ns"]["no_stop"]]["valid"] = 1
    assert failures(levels) == ["no_stop", "after_trim"]


def test_falling_codes_and_lost_table_fail():
    levels = good_levels()
    first, second = CHECKS["rising"][:2]
    levels[CHECKS["samples_ns"][first]]["raw"] = 20
    levels[CHECKS["samples_ns"][first]]["code"] = 20
    levels[CHECKS["load_reads_ns"][5]]["dout"] ^= 1
    assert failures(levels) == ["rising_order", "trim_readout"]


def test_pin_file_round_trip_and_garbled_input(tmp_path):
    time, vdd, pins = waveform(good_levels())
    columns = [time, vdd]
    for name in PINS:
        columns += [time, pins[name]]
    path = tmp_path / "pins.txt"
    np.savetxt(path, np.column_stack(columns))
    read_time, read_vdd, read = read_pins(path)
    assert np.allclose(read["valid"], pins["valid"])
    (tmp_path / "short.txt").write_text("0 1.2 0 0\n1e-9 1.2 1e-9 0\n")
    with pytest.raises(ValueError):
        read_pins(tmp_path / "short.txt")
    with pytest.raises(OSError):
        read_pins(tmp_path / "absent.txt")


def test_sample_outside_run_fails():
    time, vdd, pins = waveform(good_levels())
    with pytest.raises(ValueError):
        Pins(time[:3], vdd[:3], {k: v[:3] for k, v in pins.items()}).bit("valid", 500.0)

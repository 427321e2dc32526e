"""Known answers for the convert testbench judge"""
import json
from pathlib import Path

import numpy as np
import pytest

from scripts.convert_check import (PINS, Pins, changes_after_close, judge, read_pins,
                                   read_therm, trim_entry, trim_hold)
from scripts.convert_stimulus import build, write_source

CHECKS = json.loads(Path("tests/cases/convert_checks.json").read_text())
VDD = 1.2


def good_codes():
    """Code_raw, code, valid and tbl_dout that a correct circuit shows for each case."""
    codes = {"first_window": (31, 31, 0, 0), "stop_before_start": (0, 0, 1, 0),
             "stop_3ns_late": (31, 31, 1, 0), "stop_3ns_late_start_1ns": (31, 31, 1, 0),
             "no_stop": (31, 31, 0, 0),
             "stop_high_at_opening": (31, 31, 0, 0),
             "trim_main": (31, 31, 1, 0), "trim_a": (14, 14, 1, 0), "trim_b": (10, 10, 1, 0),
             "dout_while_writing": (31, 31, 0, 0), "readback_1": (31, 31, 0, 1),
             "after_trim": (31, 27, 1, 1), "readback_2": (31, 31, 0, 0),
             "readback_3": (31, 31, 0, 0)}
    for index, interval in enumerate((40, 90, 150, 220)):
        raw = 3 + 4 * index
        codes[f"interval_{interval}ps"] = (raw, raw, 1, 0)
    codes["start_0p3ns"] = (8, 8, 1, 0)
    return codes


def waveform(codes):
    """Piecewise-constant pins around each sample time, zero elsewhere.

    A converted window is read a cycle after it, in the cycle of the next case, so at a
    shared sample time the codes come from the converted window and tbl_dout from the
    readback.
    """
    samples = {}
    for case in CHECKS["cases"]:
        raw, code, valid, dout = codes[case["name"]]
        row = samples.setdefault(case["sample_ns"], [0.0] * len(PINS))
        if case["start_ns"] is not None:
            for index in range(5):
                row[index] = VDD * ((raw >> index) & 1)
                row[5 + index] = VDD * ((code >> index) & 1)
            row[10] = VDD * valid
        if case["start_ns"] is None or not any(other["sample_ns"] == case["sample_ns"]
                                               and other["start_ns"] is None
                                               for other in CHECKS["cases"]):
            row[11] = VDD * dout
    times = [0.0]
    rows = [[0.0] * len(PINS)]
    for at, row in sorted(samples.items()):
        for offset, entry in ((-0.4, row), (0.4, row), (0.45, [0.0] * len(PINS))):
            times.append((at + offset) * 1e-9)
            rows.append(entry)
    times.append(CHECKS["stop_ns"] * 1e-9)
    rows.append([0.0] * len(PINS))
    time = np.array(times)
    return time, np.full(time.size, VDD), {name: np.array([row[i] for row in rows])
                                           for i, name in enumerate(PINS)}


def failures(codes):
    return [case["name"] for case, _, failure in judge(Pins(*waveform(codes)), CHECKS)
            if failure]


def test_generated_cases_are_committed(tmp_path):
    events, checks = build()
    assert checks["cases"] == CHECKS["cases"]
    assert checks["stop_ns"] == CHECKS["stop_ns"]
    write_source(events, tmp_path / "sources.sp")
    assert (tmp_path / "sources.sp").read_text() == \
        Path("tests/cases/convert_sources.sp").read_text()


def test_correct_circuit_passes():
    assert failures(good_codes()) == []


def test_deck_runs_to_the_last_sample():
    deck = Path("benches/convert.sp").read_text()
    assert f"tran 50p {CHECKS['stop_ns']:.0f}n " in deck
    assert max(case["sample_ns"] for case in CHECKS["cases"]) < CHECKS["stop_ns"]


def test_trim_entry_is_median_minus_main():
    assert trim_entry(12, 10, 7) == -2
    assert trim_entry(7, 10, 12) == 3
    assert trim_entry(20, 3, 2) == -4
    assert trim_entry(5, 5, 9) == 0


def test_table_stuck_at_zero_fails():
    codes = good_codes()
    codes["after_trim"] = (31, 31, 1, 1)
    assert failures(codes) == ["after_trim"]


def test_entry_off_by_one_fails():
    codes = good_codes()
    codes["after_trim"] = (31, 28, 1, 1)
    assert failures(codes) == ["after_trim"]


def test_dout_stuck_low_fails():
    codes = {case: value[:3] + (0,) for case, value in good_codes().items()}
    assert failures(codes) == ["readback_1"]


def test_dout_stuck_high_fails():
    codes = {case: value[:3] + (1,) for case, value in good_codes().items()}
    assert failures(codes) == ["dout_while_writing", "readback_2", "readback_3"]


def test_readback_that_does_not_shift_fails():
    codes = good_codes()
    codes["readback_2"] = codes["readback_3"] = (31, 31, 0, 1)
    assert failures(codes) == ["readback_2", "readback_3"]


def test_equal_triple_leaves_entry_untested():
    codes = good_codes()
    codes["trim_a"] = codes["trim_b"] = (31, 31, 1, 0)
    codes["after_trim"] = (31, 31, 1, 1)
    assert failures(codes) == ["readback_1", "after_trim"]


def test_after_trim_on_another_code_fails():
    codes = good_codes()
    codes["after_trim"] = (30, 26, 1, 1)
    assert failures(codes) == ["after_trim"]


def test_first_window_with_no_line_fails():
    codes = good_codes()
    codes["first_window"] = (31, 31, 1, 0)
    assert failures(codes) == ["first_window"]


def test_first_window_converting_passes():
    codes = good_codes()
    raw = codes["interval_90ps"][0]
    codes["first_window"] = (raw + 1, raw + 1, 1, 0)
    assert failures(codes) == []


def test_lost_early_start_and_swapped_valid_fail():
    codes = good_codes()
    codes["start_0p3ns"] = (31, 31, 1, 0)
    codes["no_stop"] = (31, 31, 1, 0)
    assert failures(codes) == ["no_stop", "start_0p3ns"]


def test_falling_codes_fail():
    codes = good_codes()
    codes["interval_40ps"] = (20, 20, 1, 0)
    assert failures(codes) == ["rising_order"]


def test_wrong_range_ends_fail():
    codes = good_codes()
    codes["stop_before_start"] = (1, 1, 1, 0)
    codes["stop_3ns_late"] = (30, 30, 1, 0)
    assert failures(codes) == ["stop_before_start", "stop_3ns_late"]


def test_latest_conversion_cut_by_close_fails():
    codes = good_codes()
    codes["stop_3ns_late_start_1ns"] = (30, 30, 1, 0)
    assert failures(codes) == ["stop_3ns_late_start_1ns"]
    codes["stop_3ns_late_start_1ns"] = (31, 31, 0, 0)
    assert failures(codes) == ["stop_3ns_late_start_1ns"]


def test_cases_read_a_cycle_after_their_window():
    for case in CHECKS["cases"]:
        window_ns = case["cycle"] * CHECKS["period_ns"]
        if case["start_ns"] is None:
            assert window_ns < case["sample_ns"] < window_ns + CHECKS["period_ns"]
        else:
            assert window_ns + CHECKS["period_ns"] < case["sample_ns"] \
                < window_ns + 2 * CHECKS["period_ns"]


def test_pin_file_round_trip_and_garbled_input(tmp_path):
    time, vdd, pins = waveform(good_codes())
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


def test_run_cut_short_fails():
    time, vdd, pins = waveform(good_codes())
    keep = time < 100e-9
    with pytest.raises(ValueError):
        judge(Pins(time[keep], vdd[keep], {name: pin[keep] for name, pin in pins.items()}),
              CHECKS)


# Hold window of the trim windows
TRIM_CYCLES = [case["cycle"] for case in CHECKS["cases"] if case["expect"] == "trim"]
CLOSE_AFTER_FALL_NS = 1.0
RAMP_NS = 0.02


def step(time, at_ns, rising):
    """A 20 ps ramp through vdd/2 at at_ns."""
    fraction = np.clip((time - at_ns * 1e-9) / (RAMP_NS * 1e-9) + 0.5, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def therm_wave(changes):
    """clk, close and therm around the trim windows, with changes as (ns, bit, rising)."""
    time = np.arange(0, 70e-9, 1e-12)
    clk = np.zeros(time.size)
    close = np.zeros(time.size)
    for cycle in range(7):
        opening = cycle * 10.0 + 2.0
        clk += step(time, opening, True) - step(time, opening + 5.0, True)
        close += (step(time, opening + 5.0 + CLOSE_AFTER_FALL_NS, True)
                  - step(time, opening + 10.0, True))
    therm = np.zeros((31, time.size))
    for at_ns, bit, rising in changes:
        therm[bit] += step(time, at_ns, True) if rising else -step(time, at_ns, True)
    therm -= therm.min(axis=1, keepdims=True)
    return time, np.full(time.size, VDD), clk, close, therm


def close_ns(cycle):
    return cycle * 10.0 + 7.0 + CLOSE_AFTER_FALL_NS


def test_trim_windows_are_the_triple():
    assert TRIM_CYCLES == [3, 4, 5]


def test_earliest_change_after_close_in_either_order():
    first, second = TRIM_CYCLES[:2]
    for early, late in ((first, second), (second, first)):
        wave = therm_wave([(close_ns(late) + 0.8, 11, False), (close_ns(early) + 0.6, 12, False)])
        assert trim_hold(wave, CHECKS, report=lambda line: None) == pytest.approx(0.6, abs=0.002)


def test_earliest_bit_within_a_window_in_either_order():
    cycle = TRIM_CYCLES[2]
    for bits in ((3, 20), (20, 3)):
        wave = therm_wave([(close_ns(cycle) + 1.0, bits[0], True),
                           (close_ns(cycle) + 0.7, bits[1], True)])
        _, _, changes = changes_after_close(wave, cycle)
        assert [(round(delay, 3), bit, direction) for delay, bit, direction in changes] == \
            [(0.7, bits[1], 1), (1.0, bits[0], 1)]


def test_edge_direction_is_reported():
    cycle = TRIM_CYCLES[0]
    _, _, changes = changes_after_close(therm_wave([(close_ns(cycle) + 0.5, 7, False)]), cycle)
    assert [(bit, direction) for _, bit, direction in changes] == [(7, -1)]


def test_changes_before_close_and_after_clk_rises_are_left_out():
    cycle = TRIM_CYCLES[0]
    wave = therm_wave([(close_ns(cycle) - 0.3, 11, False),
                       (cycle * 10.0 + 12.0 + 0.3, 12, False)])
    assert trim_hold(wave, CHECKS, report=lambda line: None) is None


def test_stuck_close_or_clk_fails():
    time, vdd, clk, close, therm = therm_wave([])
    with pytest.raises(ValueError):
        trim_hold((time, vdd, clk, np.zeros(time.size), therm), CHECKS)
    with pytest.raises(ValueError):
        trim_hold((time, vdd, np.zeros(time.size), close, therm), CHECKS)


def test_therm_file_round_trip_and_garbled_input(tmp_path):
    wave = therm_wave([(close_ns(TRIM_CYCLES[1]) + 0.9, 12, False)])
    time = wave[0][::20]
    vectors = [wave[1][::20], wave[2][::20], wave[3][::20]] + list(wave[4][:, ::20])
    path = tmp_path / "therm.txt"
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))
    assert trim_hold(read_therm(path), CHECKS, report=lambda line: None) == \
        pytest.approx(0.9, abs=0.002)
    (tmp_path / "short.txt").write_text("0 1.2 0 0\n1e-9 1.2 1e-9 0\n")
    with pytest.raises(ValueError):
        read_therm(tmp_path / "short.txt")
    with pytest.raises(OSError):
        read_therm(tmp_path / "absent.txt")

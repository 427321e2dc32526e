"""Known answers for the levels at q."""
import numpy as np
import pytest

from scripts.inl_q import (GRID, STAGES, brackets, calibration_delays, deck, figures, first_rise, next_delays, plan_windows, read_data,
                           read_operating_point, read_windows, resolved, sweep)
from scripts.line_metrics import level_fit

LSB = 16e-12
SHIFT = 40e-12


def taps(late_stage=None, late_by=0.0):
    """Tap arrivals of a line whose levels are evenly spaced, with one stage late if asked."""
    stage = np.arange(1, STAGES + 1)
    stop = 1.3e-9 + stage * 64e-12
    start = stop + stage * LSB
    if late_stage is not None:
        start[late_stage - 1] += late_by
    return start, stop


def arbiters(levels, stuck=None, inverted=False):
    """A converter whose arbiters read 1 above their own level."""
    def convert(round_number, delays, falls):
        readings = []
        for delay in delays:
            bits = [int(delay > level) for level in levels]
            if inverted:
                bits = [1 - bit for bit in bits]
            if stuck is not None:
                bits = [stuck] * STAGES
            readings.append((delay, bits))
        return readings
    return convert


def first_round(convert):
    return convert("round0", [0.0], [None])


def test_sweep_finds_levels_shifted_from_the_taps():
    start, stop = taps()
    rng = np.random.default_rng(3)
    levels = start - stop - SHIFT + rng.normal(0, 1e-12, STAGES)
    convert = arbiters(levels)
    low, high, readings = sweep(convert, start, stop, first_round(convert))
    assert np.all(resolved(low, high))
    assert np.all(np.abs((low + high) / 2 - levels) <= GRID / 2 + 1e-18)
    assert len(readings) < 1 + 12 + 3 * STAGES


def test_one_late_arbiter_shows_in_the_inl_at_q_and_not_at_the_taps():
    start, stop = taps()
    levels = start - stop - SHIFT
    levels[15] += 8e-12
    convert = arbiters(levels)
    low, high, _ = sweep(convert, start, stop, first_round(convert))
    results, found, inl, tap_inl = figures(start - stop, low, high)
    expected = np.max(np.abs(level_fit(levels)[2]))
    assert 0.3 < expected < 0.6
    assert results["inl_q_lsb"] == pytest.approx(expected, abs=GRID / LSB / 2)
    assert results["inl_tap_lsb"] < 1e-6
    assert results["lsb_q_ps"] == pytest.approx(16.0, abs=0.1)
    assert results["shift_mean_ps"] == pytest.approx(40.0 - 8.0 / STAGES, abs=1.0)


def test_worst_inl_is_taken_in_either_order():
    start, stop = taps()
    for early, late in ((5, 20), (20, 5)):
        levels = start - stop - SHIFT
        levels[early - 1] -= 10e-12
        levels[late - 1] += 4e-12
        low = levels - GRID / 2
        high = levels + GRID / 2
        results, _, inl, _ = figures(start - stop, low, high)
        assert results["inl_q_lsb"] == pytest.approx(np.max(np.abs(level_fit(levels)[2])), rel=1e-9)
        assert np.argmax(np.abs(inl)) == early - 1


def test_stuck_outputs_fail():
    start, stop = taps()
    for stuck in (0, 1):
        convert = arbiters(start - stop, stuck=stuck)
        with pytest.raises(ValueError, match="no transition"):
            low, high, _ = sweep(convert, start, stop, first_round(convert))
            figures(start - stop, low, high)


def test_inverted_outputs_fail():
    start, stop = taps()
    convert = arbiters(start - stop - SHIFT, inverted=True)
    readings = first_round(convert) + convert("round1", list(start - stop - SHIFT + 5e-12), [None] * STAGES)
    readings += convert("round2", list(start - stop - SHIFT - 5e-12), [None] * STAGES)
    low, high = brackets(readings)
    with pytest.raises(ValueError, match="fall as the Stop delay grows"):
        figures(start - stop, low, high)


def test_next_delay_steps_outwards_on_the_grid():
    centre = np.zeros(STAGES)
    low = np.full(STAGES, -np.inf)
    high = np.full(STAGES, np.inf)
    assert next_delays(low, high, centre)[0] == 0.0
    low[0] = 0.0
    assert next_delays(low, high, centre)[0] == pytest.approx(GRID)
    low[0], high[0] = -np.inf, 0.0
    assert next_delays(low, high, centre)[0] == pytest.approx(-GRID)
    low[0], high[0] = -GRID, 0.0
    assert 0 not in next_delays(low, high, centre)


def test_windows_and_readings(tmp_path):
    windows, stop_time = plan_windows([0.0, 10e-12], [5.2e-9, 2.4e-9])
    assert windows[1]["begin"] == pytest.approx(9.7e-9)
    assert stop_time == pytest.approx(9.7e-9 + 6.9e-9)
    time = np.linspace(0, stop_time, 2001)
    names = ["time", '"vdd"'] + [f'"t{k}"' for k in range(STAGES)]
    names += [f'"xdut.xcore.done[{k}]"' for k in range(STAGES - 1)] + ['"hit"']
    columns = [time, np.full_like(time, 1.2)]
    for k in range(STAGES):
        columns.append(np.where((time > windows[1]["begin"]) & (k < 3), 1.2, 0.0))
    for k in range(STAGES):
        columns.append(np.where(k == 4, 0.0, 1.2) + 0 * time)
    path = tmp_path / "round.data"
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    readings = read_windows(read_data(path), windows)
    assert readings[0] == (0.0, [0] * 4 + [None] + [0] * (STAGES - 5))
    assert readings[1][1][:5] == [1, 1, 1, 0, None]


def test_deck_clocks_the_macro_and_leaves_the_reset_its_time():
    windows, stop_time = plan_windows([0.0, 10e-12], [5.2e-9, 2.4e-9])
    text = deck("round", "header.spice", "cells.spice", "/root", windows, stop_time, "round.data", taps=False)
    print("checking the macro ports and the clk corners of a two-window deck")
    assert "xdut start stop clk en0 en1 en2 iref_pin" in text
    assert "hit seen seen_start close vdd 0 tdc_macro" in text
    assert " arm " not in text
    corners = [float(word) for word in text.split("vclk clk_src 0 pwl(")[1].split(")")[0].replace("\n+", " ").split()[::2]]
    assert corners[1] == pytest.approx(0.2e-9)
    assert corners[3] == pytest.approx(5.2e-9)
    low_time = corners[5] - corners[4]
    assert low_time == pytest.approx(4.5e-9 + 0.2e-9 - 50e-12)


def test_first_rise_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.2, 1.0, 1.2])
    assert first_rise(time, values, 0.6, 0.0) == pytest.approx(1.5)
    assert first_rise(time, values, 0.6, 2.5) is None


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "round.data"
    path.write_text("time v(vdd) t0\n0 1.2\n")
    with pytest.raises(ValueError):
        read_data(path)
    with pytest.raises(FileNotFoundError):
        read_data(tmp_path / "absent.data")
    listing = tmp_path / "round.op"
    listing.write_text("vsupply#branch = -1.0e-4\n")
    with pytest.raises(ValueError):
        read_operating_point(listing)
    listing.write_text("xdut.xcore.s0[3] = 1.2e+00\nvsupply#branch = -1.0e-4\n")
    assert read_operating_point(listing) == {"xdut.xcore.s0[3]": 1.2}


def test_calibration_spans_the_gap_left_by_the_first_round():
    tap_levels = np.concatenate([[3.7, 0.3, 31.0, 37.9, 64.6], 80.0 + 15.0 * np.arange(STAGES - 5)]) * 1e-12
    low = np.full(STAGES, -np.inf)
    high = np.full(STAGES, np.inf)
    high[:4] = 0.0
    low[4:] = 0.0
    stage, delays = calibration_delays(tap_levels, low, high)
    assert stage == 4
    assert delays[0] == pytest.approx(2 * GRID)
    assert 64.6e-12 - 37.9e-12 - 2 * GRID < delays[-1] < 64.6e-12 - 37.9e-12
    with pytest.raises(ValueError, match="no stage read 0"):
        calibration_delays(tap_levels, np.full(STAGES, -np.inf), high)

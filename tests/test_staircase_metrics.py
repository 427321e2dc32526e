"""Known answers for the staircase error."""
import numpy as np
import pytest

from scripts.staircase_metrics import read_log, staircase_error

LSB = 13e-12


def ideal(count=16):
    intervals = np.linspace(-0.5 * LSB, 31.5 * LSB, count)
    codes = np.clip(np.floor(intervals / LSB) + 1, 0, 31)
    return intervals, codes


def test_ideal_staircase_is_within_one_lsb():
    error, slope = staircase_error(*ideal())
    assert error <= 1.0
    assert 1 / slope == pytest.approx(LSB, rel=0.1)


def test_one_code_three_off_is_caught():
    intervals, codes = ideal()
    codes[8] += 3
    error, _ = staircase_error(intervals, codes)
    assert 2.0 < error < 4.0


def test_falling_codes_and_unsorted_intervals_fail():
    intervals, codes = ideal()
    with pytest.raises(ValueError):
        staircase_error(intervals, codes[::-1])
    with pytest.raises(ValueError):
        staircase_error(intervals[::-1], codes)


def test_log_reading(tmp_path):
    intervals, codes = ideal()
    log = tmp_path / "run.log"
    log.write_text("".join(f"conv {k + 3} {i:.4e} {c:.0f} 1\n"
                           for k, (i, c) in enumerate(zip(intervals, codes))))
    read_intervals, read_codes, valid = read_log(log)
    assert np.allclose(read_codes, codes) and valid.sum() == 16
    log.write_text("conv 3 1e-12 4\n")
    with pytest.raises(ValueError):
        read_log(log)
    log.write_text("conv 3 1e-12 4 1\n")
    with pytest.raises(ValueError):
        read_log(log)

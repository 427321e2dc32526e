"""Known answers for the staircase error."""
import re
from pathlib import Path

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


def test_deck_reads_each_window_after_its_decode():
    deck = Path("benches/staircase.sp").read_text()
    windows = [int(k) for k in re.search(r"^foreach k ([\d ]+)$", deck, re.M).group(1).split()]
    offset_ns = float(re.search(r"let at = \$k \* 10e-9 \+ ([\d.]+)e-9", deck).group(1))
    stop_ns = float(re.findall(r"^tran 50p ([\d.]+)n ", deck, re.M)[-1])
    assert windows == list(range(3, 19))
    # clk rises 2 ns and falls 7 ns into each 10 ns window
    for window in windows:
        at = 10 * window + offset_ns
        assert 10 * (window + 1) + 7 < at < 10 * (window + 2) + 2
        assert at < stop_ns


def test_printed_error_keeps_a_miss_just_over_the_limit(tmp_path, monkeypatch, capsys):
    # codes of the ss_cold run whose error is 2.000014 LSB
    intervals = [float(text) for text in (
        "0 2.80075E-11 5.6015E-11 8.40225E-11 1.1203E-10 1.40037E-10 1.68045E-10 "
        "1.96052E-10 2.2406E-10 2.52067E-10 2.80075E-10 3.08083E-10 3.3609E-10 "
        "3.64098E-10 3.92105E-10 4.20113E-10").split()]
    codes = [0, 4, 6, 7, 10, 12, 13, 15, 18, 19, 22, 22, 25, 28, 28, 31]
    log = tmp_path / "run.log"
    log.write_text("".join(f"conv {k + 3} {i!r} {c} 1\n"
                           for k, (i, c) in enumerate(zip(intervals, codes))))
    from scripts import staircase_metrics
    monkeypatch.setattr("sys.argv", ["staircase_metrics", str(log)])
    staircase_metrics.main()
    printed = re.search(r"error_lsb = (\S+)", capsys.readouterr().out)
    assert printed and float(printed.group(1)) > 2.0

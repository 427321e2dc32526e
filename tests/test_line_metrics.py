"""Known answers for the line figures."""
import numpy as np
import pytest

from scripts.line_metrics import STAGES, line_figures, read_log


def ideal_line(tau_s=120e-12, tau_f=104e-12):
    stage = np.arange(1, STAGES + 1)
    return 1e-9 + stage * tau_s, 1e-9 + stage * tau_f


def test_ideal_line_gives_its_lsb_and_no_inl():
    start, stop = ideal_line()
    figures = line_figures(start, stop, 1e-9, 4.5e-9)
    assert figures["lsb_ps"] == pytest.approx(16.0, rel=1e-6)
    assert figures["tau_s_ps"] == pytest.approx(120.0, rel=1e-6)
    assert figures["tau_f_ps"] == pytest.approx(104.0, rel=1e-6)
    assert figures["inl_lsb"] < 1e-6
    assert figures["window_ns"] == pytest.approx(1.0 + 3.5 + 0.496 + 0.1, rel=1e-6)


def test_one_late_stage_shows_as_inl():
    start, stop = ideal_line()
    start[15:] += 8e-12
    figures = line_figures(start, stop, 1e-9, 4.5e-9)
    assert 0.2 < figures["inl_lsb"] < 0.5


def test_swapped_lines_give_a_negative_lsb_and_no_inl():
    start, stop = ideal_line()
    figures = line_figures(stop, start, 1e-9, 4.5e-9)
    assert figures["lsb_ps"] == pytest.approx(-16.0, rel=1e-6)
    assert "inl_lsb" not in figures


def test_equal_lines_give_no_lsb_and_no_inl():
    start, _ = ideal_line()
    figures = line_figures(start, start.copy(), 1e-9, 4.5e-9)
    assert abs(figures["lsb_ps"]) < 1e-6
    assert "inl_lsb" not in figures


def test_missing_and_garbled_logs_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tap 0 1e-9 1e-9\ntime pin 1e-9\ntime hit 4e-9\n")
    with pytest.raises(ValueError):
        read_log(log)
    log.write_text("".join(f"tap {k} 1e-9\n" for k in range(STAGES)))
    with pytest.raises(ValueError):
        read_log(log)
    with pytest.raises(FileNotFoundError):
        read_log(tmp_path / "absent.log")


def test_log_round_trip(tmp_path):
    start, stop = ideal_line()
    lines = [f"tap {k} {start[k]:.6e} {stop[k]:.6e}" for k in range(STAGES)]
    lines += ["time pin 1.0e-9", "time hit 4.5e-9"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    read_start, read_stop, times = read_log(log)
    assert np.allclose(read_start, start)
    assert times["hit"] == 4.5e-9


def test_failed_measure_fails(tmp_path):
    start, stop = ideal_line()
    lines = [f"tap {k} {start[k]:.6e} {stop[k]:.6e}" for k in range(STAGES)]
    lines[20] = f"tap 20 -1 {stop[20]:.6e}"
    lines += ["time pin 1.0e-9", "time hit 4.5e-9"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="never rose"):
        read_log(log)


def test_repeated_arrival_fails(tmp_path):
    start, stop = ideal_line()
    stop[12] = stop[11]
    lines = [f"tap {k} {start[k]:.6e} {stop[k]:.6e}" for k in range(STAGES)]
    lines += ["time pin 1.0e-9", "time hit 4.5e-9"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="do not rise"):
        read_log(log)

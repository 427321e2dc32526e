"""Known answers for the figures of the cycle testbench."""
import pathlib
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cycle.sp"


def section(text, first, last):
    """Lines of the control section from the comment `first` up to the comment `last`."""
    begin = text.index(first)
    end = text.index(last, begin)
    return text[begin:end]


def run(tmp_path, times, held=1):
    """Run the deck's edge check, reset end and figures on given edge times in ns."""
    text = DECK.read_text()
    edge_check = section(text, "if t_clk lt 0", "* worst tap")
    reset_end = section(text, "* latest of the three", "* stage 31 holds")
    figures = section(text, "* figures", ".endc")
    given = "\n".join(f"let {name} = {value}e-9" for name, value in times.items())
    deck = tmp_path / "figures.sp"
    deck.write_text(f"""* cycle figures on given edges
v1 a 0 1
r1 a 0 1
.control
op
{given}
let held = {held}
{edge_check}
{reset_end}
{figures}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return result.returncode, result.stdout, values


def edges(conversion, d, reset):
    """Edge times of a window with Start 1.0 ns after clk and the needs given in ns."""
    close = 24.5 + d
    return {"t_clk": 10.5, "t_clk_fall": 24.5, "t_clk_next": 30.5, "t_start": 11.5,
            "t_q31": 11.5 + conversion, "t_close": close, "t_arm": 10.6, "t_clr_end": 10.8,
            "t_taps": close + reset, "t_outputs": close + reset - 0.2, "t_detectors": close + reset - 0.3}


def test_window_bound_cycle(tmp_path):
    print("checking a window-bound cycle against hand figures")
    status, log, values = run(tmp_path, edges(4.67, 1.2, 2.0))
    assert status == 0, log
    assert values["d_ns"] == pytest.approx(1.2, abs=1e-6)
    assert values["window_need_ns"] == pytest.approx(5.77, abs=1e-6)
    assert values["reset_need_ns"] == pytest.approx(2.0, abs=1e-6)
    assert values["window_margin_ns"] == pytest.approx(0.43, abs=1e-6)
    assert values["reset_margin_ns"] == pytest.approx(1.8, abs=1e-6)
    assert values["cycle_ns"] == pytest.approx(9.14, abs=1e-6)


def test_reset_bound_cycle_takes_the_latest_part(tmp_path):
    print("checking a reset-bound cycle whose StrongARM outputs settle last")
    times = edges(3.0, 1.5, 2.82)
    times["t_outputs"] = times["t_close"] + 3.0
    status, log, values = run(tmp_path, times)
    assert status == 0, log
    assert values["reset_need_ns"] == pytest.approx(3.0, abs=1e-6)
    assert values["reset_margin_ns"] == pytest.approx(0.5, abs=1e-6)
    assert values["cycle_ns"] == pytest.approx(9.0, abs=1e-6)
    assert values["arm_ns"] == pytest.approx(0.1, abs=1e-6)


def test_missing_edge_fails(tmp_path):
    print("checking that a missing edge stops the run")
    times = edges(4.0, 1.5, 2.0)
    times["t_q31"] = -1
    status, log, values = run(tmp_path, times)
    assert status != 0
    assert "cycle_ns" not in values

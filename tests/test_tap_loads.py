"""Known answers for the tap load table."""
import pytest

from scripts.tap_loads import ARBITER, GATES, INPUTS, TAPS, checks, main, render, wiring


def netlist(changes=None, drop=()):
    """A stage netlist with 2 fF on every tap, 1.5 fF on every input, 5 fF elsewhere."""
    values = {net: 2.0 for net in TAPS}
    values.update({net: 1.5 for net in INPUTS})
    values.update({net: 5.0 for net in GATES + ARBITER})
    values.update(changes or {})
    lines = [".subckt tdc_stage a b", "X0 a b vss vss sg13_lv_nmos w=1u l=0.13u"]
    for index, (net, value) in enumerate(values.items()):
        if net not in drop:
            lines.append(f"Cw{index} {net} vss {value * 1e-15:.4e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_coupling_counts_on_both_nets():
    loads, total = wiring("C1 a b 1e-15\nC2 a vss 2e-15\n")
    assert loads["a"] == pytest.approx(3.0)
    assert loads["b"] == pytest.approx(1.0)
    assert total == pytest.approx(3.0)


def test_equal_taps_meet_every_check():
    loads, _ = wiring(netlist())
    assert all(value == pytest.approx(0.0) for _, value in checks(loads))
    page, failed = render(loads, 1.0, "test")
    assert failed == []
    assert "| 0 | 2.00 | 2.00 | 1.50 | 1.50 | 5.00 | 5.00 |" in page


def test_heavy_stop_tap_is_signed_and_missed():
    loads, _ = wiring(netlist({"f_out2": 2.5}))
    found = dict(checks(loads))
    assert found["tap of line 2, Stop less Start"] == pytest.approx(0.5)
    assert found["Stop taps, spread over the lines"] == pytest.approx(0.5)
    assert found["Start taps, spread over the lines"] == pytest.approx(0.0)
    _, failed = render(loads, 1.0, "test")
    assert "tap of line 2, Stop less Start" in failed


def test_light_start_input_gives_a_positive_difference():
    loads, _ = wiring(netlist({"s_in1": 1.3}))
    assert dict(checks(loads))["input of line 1, Stop less Start"] == pytest.approx(0.2)


def test_missing_tap_fails():
    loads, _ = wiring(netlist(drop=("s_out1",)))
    with pytest.raises(ValueError, match="s_out1"):
        render(loads, 1.0, "test")


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="garbled"):
        wiring("C1 a vss 1e-15 extra\n")
    with pytest.raises(ValueError, match="garbled"):
        wiring("C1 a vss one\n")


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no wiring"):
        wiring(".subckt x a\n.ends\n")


def test_main_writes_page_and_fails_on_a_miss(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(netlist())
    page = tmp_path / "page.md"
    assert main([str(good), "--out", str(page)]) == 0
    assert page.read_text().startswith("# tdc_stage tap loads")
    bad = tmp_path / "bad.spice"
    bad.write_text(netlist({"s_out0": 3.0}))
    assert main([str(bad), "--out", str(page)]) == 1


def test_main_without_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "page.md")])

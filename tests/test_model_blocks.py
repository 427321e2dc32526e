"""Block figures of the model testbench from known arrivals."""
import numpy as np
import pytest

from model import blocks, decks
from model.spice import subckt_names, without_subckts

STAGES = 8


def chain_log(tau_s=70.0, tau_f=58.0, select_start=30.0, select_stop=25.0, late=None, slow_b=0.0):
    """Arrivals in ps of an ideal chain of STAGES, each line from its own launch."""
    lines = []
    for line in range(3):
        for k in range(1, STAGES + 1):
            start = k * tau_s
            stop = 500.0 + k * (tau_f + (slow_b if line == 2 else 0.0))
            if late and late == (line, k):
                start += 2.0
            lines.append(f"arrival s{line}_{k} {start:.3f}")
            lines.append(f"arrival f{line}_{k} {stop:.3f}")
            lines.append(f"arrival xst{k}.start_tap@{line} {start + select_start:.3f}")
            lines.append(f"arrival xst{k}.stop_tap@{line} {stop + select_stop:.3f}")
    return "\n".join(lines) + "\n"


def chain(text):
    return blocks.chain_arrivals(blocks.read_records(text, "arrival", 1), STAGES)


def test_ideal_chain_gives_its_delays_and_select_offset():
    cells, taps = chain(chain_log())
    figures = blocks.cell_figures(cells)
    assert figures["tau_s_ps"] == pytest.approx(70.0)
    assert figures["tau_f_ps"] == pytest.approx(58.0)
    assert figures["sigma_s_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cell_count"] == 3 * (STAGES - 2)
    offsets = blocks.select_offsets(cells, taps)
    assert [len(values) for values in offsets] == [STAGES - 2] * 3
    figures = blocks.select_figures(offsets)
    assert figures["select_offset_ps"] == pytest.approx(5.0)
    assert figures["sigma_select_ps"] == pytest.approx(0.0, abs=1e-6)

    # Stop select slower than Start gives a negative offset
    cells, taps = chain(chain_log(select_start=20.0, select_stop=26.0))
    assert blocks.select_figures(blocks.select_offsets(cells, taps))["select_offset_ps"] \
        == pytest.approx(-6.0)


def test_a_slow_replica_shows_as_its_delta():
    cells, _ = chain(chain_log(slow_b=3.0))
    figures = blocks.cell_figures(cells)
    assert figures["line_delta_f_ps"] == pytest.approx([-1.0, -1.0, 2.0])
    assert figures["line_delta_s_ps"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert figures["sigma_f_ps"] == pytest.approx(0.0, abs=1e-6)


def test_one_late_cell_shows_in_its_two_delays():
    cells, _ = chain(chain_log(late=(1, 3)))
    delays = np.diff(cells, axis=2)
    assert delays[0, 1, 1] == pytest.approx(72.0)
    assert delays[0, 1, 2] == pytest.approx(68.0)
    assert blocks.cell_figures(cells)["sigma_s_ps"] > 0.5


def test_pooled_sigma_ignores_the_line_means():
    rng = np.random.default_rng(1)
    groups = [mean + 2.0 * rng.standard_normal(3000) for mean in (-5.0, 0.0, 9.0)]
    assert blocks.pooled_sigma(groups) == pytest.approx(2.0, rel=0.03)


def test_missing_late_or_garbled_arrivals_fail():
    text = chain_log()
    with pytest.raises(ValueError):
        chain(text.replace("arrival s1_2 ", "arrival s1_9 "))
    with pytest.raises(ValueError):
        chain(text.replace("arrival xst3.stop_tap@1 ", "arrival xst3.stop_tap@1 -1 #"))
    with pytest.raises(ValueError):
        blocks.read_records(text + "arrival s0_1 2e-9\n", "arrival", 1)
    with pytest.raises(ValueError):
        blocks.read_records("arrival s0_1 nan-ish\n", "arrival", 1)
    with pytest.raises(ValueError):
        blocks.cell_figures(chain(chain_log(tau_s=-70.0))[0])
    cells, taps = chain(text)
    with pytest.raises(ValueError):
        blocks.select_offsets(cells, taps - 200.0)


def test_arbiter_apertures():
    figures = blocks.arbiter_figures([-30.0, -31.0, -29.0, -30.5, -29.5], -100.0, 20.0)
    assert figures["arbiter_offset_ps"] == pytest.approx(-30.0)
    assert figures["sigma_arbiter_ps"] == pytest.approx(np.std([-30, -31, -29, -30.5, -29.5], ddof=1))
    for stuck in (-99.97, 19.97):
        with pytest.raises(ValueError):
            blocks.arbiter_figures([-30.0, stuck], -100.0, 20.0)
    assert blocks.read_count("x\nunresolved 3\n", "unresolved") == 3
    with pytest.raises(ValueError):
        blocks.read_count("x\n", "unresolved")


def test_schematic_levels_drop_the_configured_cells():
    text = ".subckt top a b\nx1 a b tdc_stage\n.ends\n.subckt tdc_stage a b\nm1 a b\n.ends\n"
    kept = without_subckts(text, {"tdc_stage"})
    assert subckt_names(kept) == {"top"}
    assert "m1" not in kept
    with pytest.raises(ValueError):
        without_subckts(".subckt tdc_stage a\nm1 a\n", {"tdc_stage"})


def test_decks_name_every_node_they_measure():
    deck = decks.chain_deck("header.spice", "cells.spice", stages=STAGES)
    outputs, taps = decks.chain_nodes(STAGES)
    for node in outputs + taps:
        assert f"v({node})" in deck
    assert deck.count("tdc_stage") == STAGES
    assert not any(" m=" in line for line in deck.splitlines() if line.endswith("tdc_stage"))
    arbiters = decks.arbiter_deck("header.spice", "cells.spice", "tdc_arb.spice", count=3)
    assert arbiters.count("tdc_arb\n") == 3
    assert decks.DONE in arbiters and decks.DONE in deck


def test_decks_wire_the_new_ports():
    print("checking clr on every stage and arbiter, and clk and close on the macro")
    deck = decks.chain_deck("header.spice", "cells.spice", stages=STAGES)
    stages = [line for line in deck.splitlines() if line.endswith("tdc_stage")]
    assert all(line.split()[-2] == "clr" for line in stages)
    arbiters = decks.arbiter_deck("header.spice", "cells.spice", "tdc_arb.spice", count=3)
    wired = [line.split() for line in arbiters.splitlines() if line.endswith("tdc_arb")]
    assert len(wired) == 3 and all(words[3] == "clr" and len(words) == 9 for words in wired)
    macro = [line.split() for line in decks.line_deck("header.spice", "cells.spice", "levels.spice").splitlines()
             if line.endswith("tdc_macro")]
    assert len(macro) == 1
    assert macro[0][3] == "clk" and macro[0][-4] == "close" and len(macro[0]) == 1 + 7 + 31 + 4 + 3


def test_settling_along_the_chain_is_not_mismatch():
    rng = np.random.default_rng(4)
    stage = np.arange(10)
    groups = [3.0 - 2.0 * np.exp(-stage / 2.0) + 0.05 * stage ** 2 + rng.standard_normal(10) for _ in range(600)]
    assert blocks.pooled_sigma(groups, 2) == pytest.approx(1.0, rel=0.1)
    assert blocks.pooled_sigma(groups, 0) > 1.3


# LSB agreement figure
def test_lsb_error_is_a_magnitude_in_both_orders():
    from model.bench import lsb_error_pct
    assert lsb_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert lsb_error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    assert lsb_error_pct(12.0, -12.0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        lsb_error_pct(12.0, 0.0)

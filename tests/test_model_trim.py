"""Trim table of the model against hand-worked cases."""
import numpy as np
import pytest

from model.die import MAIN, REPLICA_A, REPLICA_B, Parameters, convert, draw_dies
from model.trim import apply_table, apply_tables, sweep, trim_table, trim_tables


def test_sweep_runs_from_two_below_zero_to_two_above_full_scale():
    intervals = sweep(16.0, repeats=2)
    assert len(intervals) == 2 * 281
    assert intervals[0] == pytest.approx(-32.0)
    assert intervals[280] == pytest.approx(33 * 16.0)
    assert intervals[281] == pytest.approx(-32.0)
    assert np.allclose(np.diff(intervals[:281]), 2.0)

    # a step that does not divide the range is shortened
    finer = sweep(16.0, repeats=1, step_lsb=0.1)
    assert finer[-1] == pytest.approx(33 * 16.0)
    assert max(np.diff(finer)) <= 1.6 + 1e-9
    for step, repeats in ((0.25, 1), (0.0, 1), (1 / 8, 0), (1 / 8, 1.5)):
        with pytest.raises(ValueError):
            sweep(16.0, repeats, step)


def test_rounding_at_exactly_one_half():
    print("rounding at .5 of both signs and at -1.5")
    triples = [(5, 6, 6), (5, 5, 5), (6, 5, 5), (6, 6, 6), (7, 5, 5), (7, 6, 6)]
    table = trim_table(triples)
    assert table[5] == 1
    assert table[6] == 0
    assert table[7] == -1


def test_offset_clamp_before_the_sum():
    # code 20: +11 clamps to +7, so (7 - 6) / 2 = 0.5 gives 1 (unclamped 2.5 gives 3)
    # code 25: -25 clamps to -8, so (-8 + 3 + 3) / 3 gives -1 (unclamped gives -4)
    triples = [(20, 31, 31), (20, 14, 14), (25, 0, 0), (25, 28, 28), (25, 28, 28)]
    table = trim_table(triples)
    assert table[20] == 1
    assert table[25] == -1


def test_entry_clamp():
    table = trim_table([(10, 15, 15)] * 3 + [(12, 6, 6)] * 3)
    assert table[10] == 3
    assert table[12] == -4


def test_count_saturates_at_255():
    # 127 / 255 rounds to 0, and a 256th +1 would make it 128 / 256, which rounds to 1
    triples = [(3, 4, 4)] * 127 + [(3, 3, 3)] * 128
    assert trim_table(triples)[3] == 0
    assert trim_table(triples + [(3, 4, 4)])[3] == 0
    assert trim_table([(3, 4, 4)] * 128 + [(3, 3, 3)] * 127)[3] == 1


def test_code_never_seen_and_median():
    table = trim_table([(8, 9, 30), (8, 0, 9), (8, 9, 9)])
    assert table[8] == 1
    assert table[9] == 0
    assert len(table) == 32
    assert all(entry == 0 for code, entry in enumerate(table) if code != 8)
    assert trim_table([]) == [0] * 32


def test_invalid_triples_fail():
    for triple in ((32, 0, 0), (-1, 0, 0), (0, 0), (1.5, 1, 1)):
        with pytest.raises(ValueError):
            trim_table([triple])


def test_apply_table_saturates():
    table = [0] * 32
    table[0] = -4
    table[1] = 2
    table[30] = 3
    table[31] = -4
    assert apply_table(0, table) == 0
    assert apply_table(1, table) == 3
    assert apply_table(30, table) == 31
    assert apply_table(31, table) == 27
    assert apply_table(15, table) == 15
    for bad in ([0] * 31, [0] * 31 + [4], [0] * 31 + [-5]):
        with pytest.raises(ValueError):
            apply_table(3, bad)
    with pytest.raises(ValueError):
        apply_table(32, table)


def test_many_dies_match_the_single_die_table():
    print("comparing the vectorised table with the single-die one")
    rng = np.random.default_rng(5)
    main = rng.integers(0, 6, size=(6, 700))
    a = np.clip(main + rng.integers(-9, 10, size=main.shape), 0, 31)
    b = np.clip(main + rng.integers(-9, 10, size=main.shape), 0, 31)
    tables = trim_tables(main, a, b)
    for die in range(main.shape[0]):
        expected = trim_table(zip(main[die], a[die], b[die]))
        assert tables[die].tolist() == expected
    codes = rng.integers(0, 32, size=(6, 40))
    corrected = apply_tables(codes, tables)
    for die in range(6):
        assert corrected[die].tolist() == [apply_table(int(c), list(tables[die])) for c in codes[die]]


def test_die_without_mismatch_trims_to_zero():
    parameters = Parameters(tau_s_ps=70.0, tau_f_ps=54.0, sigma_s_ps=0.0, sigma_f_ps=0.0,
                            sigma_select_ps=0.0, sigma_arbiter_ps=0.0, select_offset_ps=4.0)
    levels = draw_dies(parameters, dies=1, seed=1)[0]
    intervals = sweep(parameters.lsb_ps, repeats=2)
    triples = [(convert(levels[MAIN], t), convert(levels[REPLICA_A], t), convert(levels[REPLICA_B], t))
               for t in intervals]
    assert {code for code, _, _ in triples} == set(range(32))
    assert trim_table(triples) == [0] * 32


def test_late_replicas_give_a_positive_entry():
    # A and B levels 10 ps (5/8 LSB) early read one code higher on 5 of 8 steps
    levels = 16.0 * np.arange(1, 32)
    intervals = sweep(16.0, repeats=1)
    triples = [(convert(levels, t), convert(levels - 10.0, t), convert(levels - 10.0, t)) for t in intervals]
    table = trim_table(triples)
    assert table[5] == 1
    assert table[31] == 0


def test_sweep_follows_the_offset():
    intervals = sweep(16.0, repeats=1, offset_ps=-70.0)
    assert intervals[0] == pytest.approx(-102.0)
    assert intervals[-1] == pytest.approx(458.0)

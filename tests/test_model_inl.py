"""Code-density INL of the model on known staircases."""
import numpy as np
import pytest

from model.inl import code_density, corrected_widths, max_inl, missing_codes, raw_widths, span


def staircase(lsb=16.0):
    return lsb * np.arange(1, 32, dtype=float)


def test_ideal_staircase_has_no_inl():
    widths = raw_widths(staircase(), *span(16.0))
    assert widths[0] == pytest.approx(48.0)
    assert widths[31] == pytest.approx(32.0)
    assert np.allclose(widths[1:31], 16.0)
    dnl, inl = code_density(widths)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    assert missing_codes(widths) == 0


def test_missing_code_by_hand():
    # Level 10 moved onto level 11: code 9 is two LSB wide and code 10 is missing.
    # The 31 edges are j plus 1 at j = 9. Against the edges j the best-fit line moves
    # by slope -6/2480 and offset 1/31 + 15 * 6/2480, so the residual at j = 9 is
    # 1 - 1/31 - 6 * 6/2480 = 0.953226, which is 0.955538 LSB of the fitted slope.
    levels = staircase(1.0)
    levels[9] = 11.0
    widths = raw_widths(levels, -2.0, 33.0)
    assert widths[9] == pytest.approx(2.0)
    assert widths[10] == 0.0
    dnl, inl = code_density(widths)
    slope = 1 - 6 / 2480
    assert dnl[9] == pytest.approx(-1.0)
    assert dnl[8] == pytest.approx(2 / slope - 1)
    assert inl[9] == pytest.approx((1 - 1 / 31 - 36 / 2480) / slope, abs=1e-9)
    assert max_inl(widths) == pytest.approx(0.955538, abs=1e-6)
    assert missing_codes(widths) == 1


def test_inl_is_in_lsb_and_keeps_its_sign():
    print("one level a quarter LSB late, at two LSB sizes")
    for lsb in (8.0, 16.0):
        levels = staircase(lsb)
        levels[15] += 0.25 * lsb
        inl = code_density(raw_widths(levels, *span(lsb)))[1]
        assert inl[15] == pytest.approx(0.25 - 0.25 / 31, abs=1e-3)
        levels[15] -= 0.5 * lsb
        inl = code_density(raw_widths(levels, *span(lsb)))[1]
        assert inl[15] == pytest.approx(-0.25 + 0.25 / 31, abs=1e-3)


def test_a_gain_error_is_not_inl():
    levels = 1.05 * staircase() + 5.0
    assert max_inl(raw_widths(levels, *span(16.0))) < 1e-9


def test_bubble_keeps_the_width():
    levels = staircase()
    levels[[4, 5]] = levels[[5, 4]]
    assert np.allclose(raw_widths(levels, *span(16.0))[1:31], 16.0)


def test_table_moves_widths_to_the_corrected_code():
    widths = raw_widths(staircase(), *span(16.0))
    table = np.zeros(32, dtype=int)
    table[10] = 1
    table[0] = 1
    moved = corrected_widths(widths, table)
    assert moved[10] == 0.0
    assert moved[11] == pytest.approx(32.0)
    assert moved[1] == pytest.approx(64.0)
    assert moved.sum() == pytest.approx(widths.sum())
    assert missing_codes(moved) == 1
    assert missing_codes(np.stack([widths, moved])).tolist() == [0, 1]


def test_flat_widths_fail():
    with pytest.raises(ValueError):
        code_density(np.zeros(32))
    with pytest.raises(ValueError):
        code_density(np.ones(31))
    with pytest.raises(ValueError):
        raw_widths(staircase()[:30], -2.0, 33.0)

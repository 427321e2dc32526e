"""Known answers for the trim pattern and its readback check"""
import json
from types import SimpleNamespace

import numpy as np
import pytest

from scripts import trim_pattern
from scripts.trim_pattern import TABLE_BITS, decode_bits, main, read_readback, table_bits

LSB = 16.0
STAGES = 31

# Entries -4 to 3 in both orders along the table
TABLE = [(index % 8) - 4 for index in range(16)] + [3 - (index % 8) for index in range(16)]


def write_pattern(folder, table, name="die.json"):
    path = folder / name
    path.write_text(json.dumps({"format": trim_pattern.FORMAT, "table": table,
                                "readback": table_bits(table)}))
    return path


def check_readback(folder, text, table=TABLE):
    pattern = write_pattern(folder, table)
    readback = folder / "die.readback"
    readback.write_text(text)
    return main(["--check", str(pattern), str(readback)])


def ideal_levels(shift_a_lsb, shift_b_lsb):
    """Main levels off the sweep grid, with A and B moved down by whole LSB."""
    main_levels = (np.arange(STAGES) + 0.53) * LSB
    return np.stack([main_levels, main_levels - shift_a_lsb * LSB,
                     main_levels - shift_b_lsb * LSB])


# Bit order of the shift port
def test_entry_31_leaves_first_msb_first():
    table = [0] * 32
    table[31] = -2
    table[30] = 1
    table[0] = 3
    bits = table_bits(table)
    assert bits[:6] == "110001"
    assert bits[-3:] == "011"
    assert bits[6:-3] == "0" * (TABLE_BITS - 9)


def test_negative_entries_are_twos_complement():
    table = [0] * 32
    table[0] = -4
    assert table_bits(table)[-3:] == "100"
    table[0] = -1
    assert table_bits(table)[-3:] == "111"


def test_decode_inverts_the_bit_order():
    assert decode_bits(table_bits(TABLE)) == TABLE
    assert decode_bits(table_bits(TABLE[::-1])) == TABLE[::-1]


def test_entry_outside_the_range_fails():
    with pytest.raises(ValueError):
        table_bits([4] + [0] * 31)
    with pytest.raises(ValueError):
        table_bits([0] * 31)


# Readback check
def test_correct_readback_passes(tmp_path):
    assert check_readback(tmp_path, table_bits(TABLE) + "\n") == 0


def test_readback_in_groups_of_three_passes(tmp_path):
    bits = table_bits(TABLE)
    grouped = " ".join(bits[index:index + 3] for index in range(0, TABLE_BITS, 3))
    assert check_readback(tmp_path, grouped) == 0


def test_stuck_low_fails(tmp_path):
    assert check_readback(tmp_path, "0" * TABLE_BITS) == 1


def test_stuck_high_fails(tmp_path):
    assert check_readback(tmp_path, "1" * TABLE_BITS) == 1


@pytest.mark.parametrize("position", [0, 1, 2, 47, 93, 95])
def test_one_flipped_bit_fails(tmp_path, position):
    bits = list(table_bits(TABLE))
    bits[position] = "1" if bits[position] == "0" else "0"
    assert check_readback(tmp_path, "".join(bits)) == 1


def test_reversed_readback_fails(tmp_path):
    assert check_readback(tmp_path, table_bits(TABLE)[::-1]) == 1


@pytest.mark.parametrize("text", ["", "0" * 95, "0" * 97, "0" * 95 + "x", "0" * 95 + "2",
                                  "z" * 96])
def test_short_long_or_garbled_readback_fails(tmp_path, text):
    assert check_readback(tmp_path, text) == 2


def test_missing_readback_fails(tmp_path):
    pattern = write_pattern(tmp_path, TABLE)
    assert main(["--check", str(pattern), str(tmp_path / "none.readback")]) == 2


def test_pattern_with_a_disagreeing_readback_field_fails(tmp_path):
    pattern = tmp_path / "die.json"
    pattern.write_text(json.dumps({"format": trim_pattern.FORMAT, "table": TABLE,
                                   "readback": "0" * TABLE_BITS}))
    readback = tmp_path / "die.readback"
    readback.write_text(table_bits(TABLE))
    assert main(["--check", str(pattern), str(readback)]) == 2


def test_garbled_pattern_fails(tmp_path):
    pattern = tmp_path / "die.json"
    pattern.write_text("{\"format\": \"kurri-vernier trim pattern\", \"table\": [1, 2")
    readback = tmp_path / "die.readback"
    readback.write_text(table_bits(TABLE))
    assert main(["--check", str(pattern), str(readback)]) == 2


def test_read_readback_keeps_the_order():
    bits = table_bits(TABLE)
    assert read_readback(bits) == bits


# Pattern of a model die
def pattern_of(monkeypatch, levels, repeats=1, offset=0.0):
    monkeypatch.setattr(trim_pattern, "load_parameters",
                        lambda path: SimpleNamespace(lsb_ps=LSB, offset_ps=offset))
    monkeypatch.setattr(trim_pattern, "die_levels", lambda parameters, seed: levels)
    return trim_pattern.build_pattern(None, 5, repeats)


def test_replicas_one_lsb_early_give_plus_one(monkeypatch):
    pattern = pattern_of(monkeypatch, ideal_levels(1, 1))
    assert pattern["table"][1:31] == [1] * 30
    assert pattern["table"][31] == 0


def test_replicas_one_lsb_late_give_minus_one(monkeypatch):
    pattern = pattern_of(monkeypatch, ideal_levels(-1, -1))
    assert pattern["table"][1:31] == [-1] * 30


def test_replicas_two_lsb_early_give_plus_two(monkeypatch):
    pattern = pattern_of(monkeypatch, ideal_levels(2, 2))
    assert pattern["table"][2:29] == [2] * 27


def test_main_is_the_first_line(monkeypatch):
    # With A as the odd line out, the median follows B, so only B's shift shows.
    pattern = pattern_of(monkeypatch, ideal_levels(3, 1))
    assert pattern["table"][1:28] == [1] * 27
    pattern = pattern_of(monkeypatch, ideal_levels(1, 0))
    assert pattern["table"] == [0] * 32


def test_sweep_covers_two_lsb_beyond_each_end(monkeypatch):
    pattern = pattern_of(monkeypatch, ideal_levels(0, 0), repeats=2)
    intervals = np.array(pattern["intervals_ps"])
    assert len(intervals) % 2 == 0
    ramp = intervals[:len(intervals) // 2]
    assert np.allclose(ramp, intervals[len(intervals) // 2:])
    assert ramp[0] == pytest.approx(-2 * LSB)
    assert ramp[-1] == pytest.approx((STAGES + 2) * LSB)
    assert np.diff(ramp).max() <= LSB / 8 + 1e-9
    assert pattern["lines"] == ["main", "a", "b"]


def test_sweep_follows_the_levels_offset(monkeypatch):
    offset = -4.5 * LSB
    pattern = pattern_of(monkeypatch, ideal_levels(0, 0) + offset, offset=offset)
    intervals = np.array(pattern["intervals_ps"])
    assert intervals[0] == pytest.approx(-2 * LSB + offset)
    assert intervals[-1] == pytest.approx((STAGES + 2) * LSB + offset)
    assert pattern["table"] == [0] * 32


def test_nominal_die_pattern_file(tmp_path):
    output = tmp_path / "die.json"
    assert main(["--seed", "1", "--output", str(output)]) == 0
    pattern = json.loads(output.read_text())
    assert pattern["readback"] == table_bits(pattern["table"])
    assert pattern["repeats"] >= 1
    assert pattern["write_windows"] == 34


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(OSError):
        main(["--seed", "1", "--parameters", str(tmp_path / "none.json"),
              "--output", str(tmp_path / "die.json")])


def test_pattern_needs_a_seed(tmp_path):
    with pytest.raises(SystemExit):
        main(["--output", str(tmp_path / "die.json")])

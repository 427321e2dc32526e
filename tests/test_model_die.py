"""Dies, conversion and the parameter file of the model."""
import json

import numpy as np
import pytest

from model.die import LINES, STAGES, Parameters, convert, draw_dies


def quiet(**changes):
    values = dict(tau_s_ps=70.0, tau_f_ps=54.0, sigma_s_ps=0.0, sigma_f_ps=0.0,
                  sigma_select_ps=0.0, sigma_arbiter_ps=0.0)
    values.update(changes)
    return Parameters(**values)


def test_levels_without_mismatch_are_a_staircase_of_the_lsb():
    print("drawing dies without mismatch")
    levels = draw_dies(quiet(select_offset_ps=3.0, arbiter_offset_ps=-1.0), dies=4, seed=1)
    assert levels.shape == (4, LINES, STAGES)
    expected = 16.0 * np.arange(1, STAGES + 1) + 2.0
    assert np.allclose(levels, expected)


def test_draws_repeat_with_the_seed_and_share_the_arbiter():
    parameters = quiet(sigma_arbiter_ps=1.0)
    first = draw_dies(parameters, dies=3, seed=7)
    assert np.array_equal(first, draw_dies(parameters, dies=3, seed=7))
    assert not np.array_equal(first, draw_dies(parameters, dies=3, seed=8))

    # arbiter offsets are common to the three lines
    assert np.allclose(first[:, 1], first[:, 0])
    assert np.allclose(first[:, 2], first[:, 0])
    assert np.std(first[:, 0] - 16.0 * np.arange(1, STAGES + 1)) > 0.3


def test_cell_mismatch_accumulates_and_select_does_not():
    print("checking the spread along the line")
    cells = draw_dies(quiet(sigma_s_ps=1.0), dies=4000, seed=2)
    spread = np.std(cells[:, 0], axis=0)
    assert spread[0] == pytest.approx(1.0, rel=0.1)
    assert spread[-1] == pytest.approx(np.sqrt(31), rel=0.1)
    selects = draw_dies(quiet(sigma_select_ps=1.0), dies=4000, seed=3)
    spread = np.std(selects[:, 0], axis=0)
    assert spread[0] == pytest.approx(1.0, rel=0.1)
    assert spread[-1] == pytest.approx(1.0, rel=0.1)

    # replica scale leaves main alone
    scaled = draw_dies(quiet(sigma_s_ps=1.0), dies=4000, seed=2, replica_scale=0.5)
    assert np.allclose(scaled[:, 0], cells[:, 0])
    assert np.std(scaled[:, 1, -1]) == pytest.approx(0.5 * np.sqrt(31), rel=0.1)


def test_code_counts_levels_below_the_interval():
    levels = 16.0 * np.arange(1, STAGES + 1)
    assert convert(levels, -5.0) == 0
    assert convert(levels, 16.0) == 0
    assert convert(levels, 16.5) == 1
    assert convert(levels, 100.0) == 6
    assert convert(levels, 1000.0) == 31
    assert isinstance(convert(levels, 100.0), int)

    # a bubble counts as a one wherever it sits
    bubbled = levels.copy()
    bubbled[[4, 5]] = bubbled[[5, 4]]
    assert convert(bubbled, 90.0) == 5

    codes = convert(np.stack([levels, levels + 8.0]), np.array([20.0, 40.0]))
    assert codes.tolist() == [[1, 2], [0, 1]]
    with pytest.raises(ValueError):
        convert(levels[:30], 10.0)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    original = Parameters.nominal()
    original.to_json(path)
    assert Parameters.from_json(path) == original
    main_s = original.tau_s_ps + original.line_delta_s_ps[0]
    main_f = original.tau_f_ps + original.line_delta_f_ps[0]
    assert original.lsb_ps == pytest.approx(main_s - main_f)


def test_line_deltas_move_each_line():
    parameters = quiet(line_delta_s_ps=[0.0, 0.0, 1.0], line_delta_f_ps=(0.0, 2.0, 0.0),
                       line_delta_select_ps=(-3.0, 0.0, 0.0))
    assert parameters.line_delta_s_ps == (0.0, 0.0, 1.0)
    levels = draw_dies(parameters, dies=1, seed=1)[0]
    stage = np.arange(1, STAGES + 1)
    assert np.allclose(levels[0], 16.0 * stage - 3.0)
    assert np.allclose(levels[1], 14.0 * stage)
    assert np.allclose(levels[2], 17.0 * stage)
    assert parameters.lsb_ps == pytest.approx(16.0)
    assert parameters.offset_ps == pytest.approx(-3.0)
    for bad in ([0.0, 1.0], [0.0, "x", 0.0], (0.0, 0.0, 20.0)):
        with pytest.raises(ValueError):
            quiet(line_delta_f_ps=bad)


@pytest.mark.parametrize("text", [
    "",
    "{ tau_s_ps: 70 }",
    "[70, 54]",
    '{"tau_s_ps": 70, "tau_f_ps": 54, "sigma_s_ps": 1, "sigma_f_ps": 1, "sigma_select_ps": 1}',
    '{"tau_s_ps": 70, "tau_f_ps": 54, "sigma_s_ps": 1, "sigma_f_ps": 1, "sigma_select_ps": 1,'
    ' "sigma_arbiter_ps": 1, "sigma_wire_ps": 1}',
    '{"tau_s_ps": 70, "tau_f_ps": 54, "sigma_s_ps": "one", "sigma_f_ps": 1, "sigma_select_ps": 1,'
    ' "sigma_arbiter_ps": 1}',
    '{"tau_s_ps": 70, "tau_f_ps": 54, "sigma_s_ps": NaN, "sigma_f_ps": 1, "sigma_select_ps": 1,'
    ' "sigma_arbiter_ps": 1}',
    '{"tau_s_ps": 54, "tau_f_ps": 70, "sigma_s_ps": 1, "sigma_f_ps": 1, "sigma_select_ps": 1,'
    ' "sigma_arbiter_ps": 1}',
    '{"tau_s_ps": 70, "tau_f_ps": 54, "sigma_s_ps": -1, "sigma_f_ps": 1, "sigma_select_ps": 1,'
    ' "sigma_arbiter_ps": 1}',
])
def test_garbled_parameter_files_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Parameters.from_json(tmp_path / "absent.json")


def test_written_file_is_plain_json(tmp_path):
    path = tmp_path / "parameters.json"
    quiet().to_json(path)
    values = json.loads(path.read_text())
    assert values["tau_s_ps"] == 70.0 and values["sigma_arbiter_ps"] == 0.0

"""Monte Carlo of the model beside the design review's budget runs."""
import numpy as np
import pytest

from model import montecarlo
from model.die import Parameters

# Design review R1, code density, stage sigma 0.05 LSB: 0.29 LSB before trim, 0.89 after.
REVIEW_RAW_LSB = 0.29
REVIEW_TRIMMED_LSB = 0.89

# Spread of the 99th percentile over 1000 dies, from seeds 1 to 40 of this run:
# 0.010 LSB before trim and 0.018 LSB after. The bounds are three of those.
RAW_TOLERANCE_LSB = 0.03
TRIMMED_TOLERANCE_LSB = 0.054


def budget_die(stage_sigma_lsb):
    lsb = 16.0
    cell = stage_sigma_lsb * lsb / np.sqrt(2)
    return Parameters(tau_s_ps=70.0, tau_f_ps=70.0 - lsb, sigma_s_ps=cell, sigma_f_ps=cell,
                      sigma_select_ps=0.0, sigma_arbiter_ps=0.0)


def test_stage_sigma_of_005_lsb_matches_the_review():
    print("1000 dies at a stage sigma of 0.05 LSB, no select or arbiter offset")
    result = montecarlo.run(budget_die(0.05), dies=1000, seed=1)
    print(result.summary())
    assert result.inl_raw_p99_lsb == pytest.approx(REVIEW_RAW_LSB, abs=RAW_TOLERANCE_LSB)
    assert result.inl_trimmed_p99_lsb == pytest.approx(REVIEW_TRIMMED_LSB, abs=TRIMMED_TOLERANCE_LSB)
    assert result.inl_reduction_pct < 0
    assert np.all(result.missing_raw == 0)
    assert np.mean(result.missing_trimmed) > 0


def test_no_mismatch_gives_no_inl_and_an_empty_table():
    result = montecarlo.run(budget_die(0.0), dies=5, seed=1)
    assert np.all(result.tables == 0)
    assert np.all(result.inl_raw_lsb < 1e-9) and np.all(result.inl_trimmed_lsb < 1e-9)


def test_replica_offsets_alone_are_trimmed_out():
    # Replica selects far off and main nearly ideal: the median is then a replica
    # only where A and B agree, so the table must stay small.
    parameters = budget_die(0.01).replace(sigma_select_ps=0.0)
    result = montecarlo.run(parameters, dies=200, seed=3)
    assert result.inl_trimmed_p99_lsb < 0.6


def test_command_line_reads_a_parameter_file(tmp_path, capsys, monkeypatch):
    path = tmp_path / "parameters.json"
    budget_die(0.05).to_json(path)
    monkeypatch.setattr("sys.argv", ["montecarlo", str(path), "--dies", "200", "--matched-replicas"])
    montecarlo.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["dies"]) == 200
    assert 0.2 < float(lines["inl_raw_p99_lsb"]) < 0.4
    path.write_text("{}")
    with pytest.raises(ValueError):
        montecarlo.main()


def test_an_offset_converter_is_swept_on_its_own_levels():
    shifted = budget_die(0.0).replace(select_offset_ps=-30.0, arbiter_offset_ps=-40.0)
    aligned = montecarlo.run(shifted, dies=3, seed=1)
    assert np.all(aligned.missing_raw == 0) and np.all(aligned.inl_raw_lsb < 1e-9)

    # from a zero interval the levels of stages 1 and 2 lie below the spread, so code 1 has no width
    unaligned = montecarlo.run(shifted, dies=3, seed=1, aligned=False)
    assert np.all(unaligned.missing_raw == 1)
    assert np.all(unaligned.inl_raw_lsb > 0.5)

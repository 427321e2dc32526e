"""Known answers for the engine bench run"""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("engine_run", Path("benches/engine/run.py"))
engine_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(engine_run)

GOOD_LOG = """sequence of 249 steps: trim, table write, run, load, read, run
67443 windows, 0 with valid and no line enabled
unknown output bits after reset: 6
6609 passed, 3 failed
"""


def test_reset_log_gives_unknown_bits_and_failures():
    assert engine_run.parse_reset_log(GOOD_LOG) == (6, 3)


@pytest.mark.parametrize("dropped", ["unknown output bits after reset: 6\n",
                                     "6609 passed, 3 failed\n"])
def test_reset_log_without_a_summary_fails(dropped):
    with pytest.raises(engine_run.BenchError):
        engine_run.parse_reset_log(GOOD_LOG.replace(dropped, ""))


def test_reset_log_with_two_summaries_fails():
    with pytest.raises(engine_run.BenchError):
        engine_run.parse_reset_log(GOOD_LOG + "1 passed, 0 failed\n")


def test_reset_log_with_no_check_passed_fails():
    with pytest.raises(engine_run.BenchError):
        engine_run.parse_reset_log(GOOD_LOG.replace("6609 passed", "0 passed"))


def test_garbled_reset_log_fails():
    with pytest.raises(engine_run.BenchError):
        engine_run.parse_reset_log("unknown output bits after reset: x\nsix passed, 3 failed\n")


def test_rtl_leaves_out_the_cosim_wrapper():
    names = [path.name for path in engine_run.rtl_sources()]
    assert "tdc_engine.sv" in names
    assert "tdc_engine_cosim.sv" not in names


def test_a_wide_mismatch_die_is_listed():
    assert any(parameters for _, parameters, _ in engine_run.DIES)
    for _, parameters, _ in engine_run.DIES:
        assert parameters is None or Path(parameters).is_file()

"""Known answers for the crossing table."""
import pytest

from scripts.crossings_table import BENCHES, misses, read_logs, render

CORNERS = ["ss_hot", "ff_hot_low"]

GOOD = {
    "stage": "tau_s_ps=90, tau_f_ps=65, lsb_ps=15",
    "cell": "tau_s_ps=90, tau_f_ps=65, lsb_ps=15, iref_sensitivity=-0.9, sat_margin_slow_mv=80, "
            "sat_margin_fast_mv=70",
    "cond": "seen_0p10=1, seen_0p15=1, seen_0p20=1, seen_0p25=1, seen_0p30=1, seen_0p40=1, seen_0p50=1, "
            "delay_ps_0p50=300, extra_ps_0p20=0.2, seen_held=0, out_held=0",
    "arb": "op_settled=21, offset_ps=-1.5, hysteresis_ps=0.1, ck_q_ps=200, ck_done_ps=250, hold_ok=1",
    "startup": "settle_ns=440, vbn_v=0.7, vbp_v=0.2",
    "line": "lsb_ps=15.5, tau_f_ps=64, inl_lsb=0.3, window_ns=4.3",
    "cycle": "start_after_clk_ns=1, conversion_ns=4.1, d_ns=1.2, window_need_ns=5.2, reset_need_ns=1.6, "
             "reset_taps_ns=1.1, reset_outputs_ns=1.6, reset_detectors_ns=0.9, window_margin_ns=1, "
             "reset_margin_ns=2.2, arm_ns=0.12, clr_end_ns=0.6, held=1, cycle_ns=8",
}


def write_log(path, replace=None, drop=(), commit="0000000", benches=BENCHES):
    lines = ["command: signoff sim benches/crossings/kurri_vernier.toml cell --corner ss_hot,ff_hot_low",
             f"commit: {commit}"]
    for bench in benches:
        for corner in CORNERS:
            if (bench, corner) in drop:
                continue
            text = (replace or {}).get((bench, corner), GOOD[bench])
            lines.append(f"{bench} {corner}: {text}")
    lines.append("Not a sign-off. Schematic of tdc_stage; runs in build/crossings/blocks/spec")
    path.write_text("\n".join(lines) + "\n")
    return path


def found_for(tmp_path, **options):
    _, results, _ = read_logs([write_log(tmp_path / "run.log", **options)])
    return misses(results, CORNERS)


def test_good_runs_miss_nothing(tmp_path):
    assert found_for(tmp_path) == []


def test_slow_fast_line_is_caught_with_its_figure(tmp_path):
    slow = GOOD["stage"].replace("tau_f_ps=65", "tau_f_ps=82.5")
    found = found_for(tmp_path, replace={("stage", "ss_hot"): slow})
    assert found == [("stage", "ss_hot", "tau_f_ps = 82.5 (tau_f budget: at most 70)")]


def test_lsb_outside_the_budget_is_caught_at_both_ends(tmp_path):
    low = GOOD["line"].replace("lsb_ps=15.5", "lsb_ps=10.4")
    high = GOOD["cell"].replace("lsb_ps=15", "lsb_ps=26.2")
    found = found_for(tmp_path, replace={("line", "ss_hot"): low, ("cell", "ff_hot_low"): high})
    assert ("line", "ss_hot", "lsb_ps = 10.4 (LSB budget: 10.5 to 26)") in found
    assert ("cell", "ff_hot_low", "lsb_ps = 26.2 (LSB budget: 10.5 to 26)") in found
    assert len(found) == 2


def test_late_arming_and_a_held_start_are_caught(tmp_path):
    late = GOOD["cond"].replace("seen_0p20=1", "seen_0p20=0")
    held = GOOD["cond"].replace("out_held=0", "out_held=1")
    found = found_for(tmp_path, replace={("cond", "ss_hot"): late, ("cond", "ff_hot_low"): held})
    assert [(bench, corner) for bench, corner, _ in found] == [("cond", "ss_hot"), ("cond", "ff_hot_low")]
    assert "armed within 0.2 ns" in found[0][2]


def test_failed_and_missing_benches_are_listed(tmp_path):
    failed = "ngspice: exit code 1; see build/crossings/blocks/spec/arb/ss_hot/run.log"
    found = found_for(tmp_path, replace={("arb", "ss_hot"): failed}, drop={("startup", "ff_hot_low")})
    assert ("arb", "ss_hot", f"bench failed ({failed})") in found
    assert ("startup", "ff_hot_low", "no result in the log") in found
    assert len(found) == 2


def test_missing_figure_is_a_miss(tmp_path):
    found = found_for(tmp_path, replace={("arb", "ff_hot_low"): "op_settled=21, offset_ps=-1.5"})
    assert found == [("arb", "ff_hot_low", "hold_ok not printed (arbiter holds and resets its decision)")]


def test_garbled_figure_counts_as_a_failed_bench(tmp_path):
    found = found_for(tmp_path, replace={("startup", "ss_hot"): "settle_ns=4x0, vbn_v=0.7"})
    assert found == [("startup", "ss_hot", "bench failed (settle_ns=4x0, vbn_v=0.7)")]


def test_empty_and_absent_logs_fail(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("Not a sign-off.\n")
    with pytest.raises(ValueError):
        read_logs([empty])
    with pytest.raises(FileNotFoundError):
        read_logs([tmp_path / "absent.log"])


def table_corners():
    return [{"name": name, "process": name[:2], "vdd": 1.08, "temp": 70, "res": "wcs"} for name in CORNERS]


def test_table_quotes_the_command_and_the_misses(tmp_path):
    slow = GOOD["line"].replace("tau_f_ps=64", "tau_f_ps=91")
    runs, results, commits = read_logs([write_log(tmp_path / "run.log", replace={("line", "ff_hot_low"): slow})])
    text, found = render(runs, results, commits, table_corners())
    assert f"| 0000000 | `{runs[0]['command']}` | 14 |" in text
    assert "collected at commit 0000000." in text
    assert "| `line` | ff_hot_low | 0000000 | tau_f_ps = 91 (tau_f budget: at most 70) |" in text
    assert "| ff_hot_low | 0000000 | 15.5 | 91 | 0.3 | 4.3 |" in text
    assert len(found) == 1


def test_starving_device_out_of_saturation_is_caught(tmp_path):
    triode = GOOD["cell"].replace("sat_margin_fast_mv=70", "sat_margin_fast_mv=-12")
    found = found_for(tmp_path, replace={("cell", "ss_hot"): triode})
    assert found == [("cell", "ss_hot", "sat_margin_fast_mv = -12 (starving device saturated through the edge: at least 0)")]


def test_repeated_figure_is_held_at_both_ends(tmp_path):
    repeated = GOOD["line"] + ", t_start=1.8e-09..5.09e-09"
    spread = GOOD["stage"].replace("tau_f_ps=65", "tau_f_ps=60..72")
    found = found_for(tmp_path, replace={("line", "ss_hot"): repeated, ("stage", "ff_hot_low"): spread})
    assert found == [("stage", "ff_hot_low", "tau_f_ps = 72 (tau_f budget: at most 70)")]


def test_good_cycle_is_tabled(tmp_path):
    runs, results, commits = read_logs([write_log(tmp_path / "run.log")])
    assert results["cycle", "ss_hot"]["cycle_ns"] == 8
    text, found = render(runs, results, commits, table_corners())
    assert "| ss_hot | 0000000 | 1.2 | 5.2 | 1.6 | 1 | 2.2 | 8 |" in text
    assert found == []


def test_long_cycle_is_caught(tmp_path):
    long = GOOD["cycle"].replace("cycle_ns=8", "cycle_ns=10.4")
    found = found_for(tmp_path, replace={("cycle", "ff_hot_low"): long})
    assert found == [("cycle", "ff_hot_low", "cycle_ns = 10.4 (cycle budget: at most 10)")]


def test_thin_margins_are_caught(tmp_path):
    window = GOOD["cycle"].replace("window_margin_ns=1", "window_margin_ns=0.42")
    reset = GOOD["cycle"].replace("reset_margin_ns=2.2", "reset_margin_ns=-0.3")
    found = found_for(tmp_path, replace={("cycle", "ss_hot"): window, ("cycle", "ff_hot_low"): reset})
    assert found == [("cycle", "ss_hot", "window_margin_ns = 0.42 (window margin: at least 0.5)"),
                     ("cycle", "ff_hot_low", "reset_margin_ns = -0.3 (reset margin: at least 0.5)")]


def test_line_window_has_no_limit_of_its_own(tmp_path):
    late = GOOD["line"].replace("window_ns=4.3", "window_ns=5.66")
    assert found_for(tmp_path, replace={("line", "ss_hot"): late}) == []


def test_missing_or_garbled_cycle_figures_fail(tmp_path):
    without = GOOD["cycle"].replace(", cycle_ns=8", "")
    unmeasured = GOOD["cycle"].replace("cycle_ns=8", "cycle_ns=none")
    found = found_for(tmp_path, replace={("cycle", "ss_hot"): without, ("cycle", "ff_hot_low"): unmeasured})
    assert found == [("cycle", "ff_hot_low", f"bench failed ({unmeasured})"),
                     ("cycle", "ss_hot", "cycle_ns not printed (cycle budget)")]
    silent = "no line 'name = number' was printed"
    found = found_for(tmp_path, replace={("cycle", "ss_hot"): silent}, drop={("cycle", "ff_hot_low")})
    assert found == [("cycle", "ss_hot", f"bench failed ({silent})"),
                     ("cycle", "ff_hot_low", "no result in the log")]


def test_rerun_names_both_commits(tmp_path):
    first = write_log(tmp_path / "first.log", commit="1111111")
    again = write_log(tmp_path / "again.log", commit="2222222", benches=("line", "cycle"),
                      replace={("cycle", "ss_hot"): GOOD["cycle"].replace("cycle_ns=8", "cycle_ns=8.5")})
    runs, results, commits = read_logs([first, again])
    assert [run["commit"] for run in runs] == ["1111111", "2222222"]
    assert commits["cycle", "ss_hot"] == "2222222" and commits["arb", "ss_hot"] == "1111111"
    text, _ = render(runs, results, commits, table_corners())
    assert "from runs on two commits. The `stage`, `cell`, `cond`, `arb` and `startup` runs were made on " \
           "commit 1111111, and the `line` and `cycle` runs on commit 2222222." in text
    assert "| ss_hot | 2222222 | 1.2 | 5.2 | 1.6 | 1 | 2.2 | 8.5 |" in text
    assert "the table shows the later one" in text


def test_run_without_results_is_shown(tmp_path):
    stopped = tmp_path / "cond.log"
    stopped.write_text("command: signoff sim benches/crossings/kurri_vernier.toml cond\ncommit: 0000000\n")
    runs, results, commits = read_logs([write_log(tmp_path / "run.log", benches=("stage",)), stopped])
    text, found = render(runs, results, commits, table_corners())
    assert "| 0000000 | `signoff sim benches/crossings/kurri_vernier.toml cond` | none |" in text
    assert ("cond", "ss_hot", "no result in the log") in found
    assert "The `cond` run gave no results" in text


def test_figures_left_off_the_summary_are_read_from_the_run(tmp_path):
    folder = tmp_path / "spec"
    (folder / "arb" / "ss_hot").mkdir(parents=True)
    (folder / "arb" / "ss_hot" / "run.log").write_text("op_settled = 21\nck_done_ps = 250\nhold_ok = 1\n")
    short = GOOD["arb"].replace(", ck_done_ps=250, hold_ok=1", " and 2 more")
    log = write_log(tmp_path / "run.log", replace={("arb", "ss_hot"): short, ("arb", "ff_hot_low"): short})
    log.write_text(log.read_text().replace("runs in build/crossings/blocks/spec", f"runs in {folder}"))
    _, results, _ = read_logs([log])
    assert results["arb", "ss_hot"]["hold_ok"] == 1
    assert results["arb", "ss_hot"]["ck_done_ps"] == 250
    assert isinstance(results["arb", "ff_hot_low"], str)
    assert misses(results, CORNERS) == [("arb", "ff_hot_low", f"bench failed ({results['arb', 'ff_hot_low']})")]

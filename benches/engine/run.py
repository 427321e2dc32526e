#!/usr/bin/env python3
"""Calibration engine bench run"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TOP = "tdc_engine"
BUILD_JOBS = 2

# Model dies, as (die seed, parameters file or None for nominal, repeats or None for
# the model's R)
# At 40 repeats many codes pass 255 triples, so the saturated count is compared too.
WIDE = "tests/cases/engine_wide_mismatch.json"
DIES = [
    (1, None, None),
    (2, None, None),
    (3, None, None),
    (7, WIDE, None),
    (11, WIDE, 40),
]


class BenchError(Exception):
    pass


def rtl_sources():
    """Every RTL file except the d_cosim wrapper."""
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv")
                     if path.name != "tdc_engine_cosim.sv")
    if not sources:
        raise BenchError("no RTL under rtl/")
    return sources


def run(command, log_path=None, cwd=ROOT):
    """Run a command, echoing its output, and return that output."""
    print("+ " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    if log_path is not None:
        Path(log_path).write_text(result.stdout)
    print(result.stdout, end="", flush=True)
    return result.returncode, result.stdout


def check_tools():
    missing = [tool for tool in ("verilator", "iverilog", "vvp", "make") if not shutil.which(tool)]
    if missing:
        raise BenchError("missing tools: " + ", ".join(missing))
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error


# Trim patterns of the model dies
def write_patterns(out):
    folder = out / "patterns"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for seed, parameters, repeats in DIES:
        path = folder / f"die_{seed}.json"
        command = [sys.executable, "-m", "scripts.trim_pattern", "--seed", seed,
                   "--output", path]
        if parameters:
            command += ["--parameters", ROOT / parameters]
        if repeats:
            command += ["--repeats", repeats]
        status, _ = run(command)
        if status != 0:
            raise BenchError(f"trim pattern of die seed {seed} failed")
        paths.append(path)
    return paths


# cocotb on Verilator
def run_cocotb(out, patterns):
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    # Drop the caller's compiler flags so that host tuning such as -march=native
    # cannot reach the model build.
    for name in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "MAKEFLAGS"):
        os.environ.pop(name, None)
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    build = out / "verilator"
    results = out / "cocotb_results.json"
    results.unlink(missing_ok=True)
    simulator = cocotb_runner.get_runner("verilator")
    print(f"building {TOP} with Verilator in {build}", flush=True)
    try:
        # The bits of rank feed one another within the vector, which Verilator reports
        # as a combinational loop although there is none bit by bit.
        simulator.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build,
                        build_args=["-Wno-UNOPTFLAT"], always=True)
        print("running the cocotb test", flush=True)
        xml = simulator.test(test_module="engine_cocotb", hdl_toplevel=TOP, build_dir=build, seed=1,
                             test_dir=out, results_xml=str(out / "cocotb_results.xml"),
                             extra_env={"ENGINE_PATTERNS": os.pathsep.join(map(str, patterns)),
                                        "ENGINE_RESULTS": str(results)})
        tests, failed = cocotb_runner.get_results(xml)
    except (SystemExit, RuntimeError, subprocess.CalledProcessError) as error:
        raise BenchError(f"Verilator build or cocotb run failed ({error})") from error

    if tests != 1 or failed:
        raise BenchError(f"the cocotb test did not complete ({failed} of {tests} failed)")
    if not results.is_file():
        raise BenchError("the cocotb test wrote no results")
    return json.loads(results.read_text())


# Table readback check by the trim pattern script
def check_readbacks(dies):
    failures = 0
    for die in dies:
        status, _ = run([sys.executable, "-m", "scripts.trim_pattern", "--check",
                         die["pattern"], die["readback"]])
        if status == 1:
            failures += 1
        elif status != 0:
            raise BenchError(f"readback check of {die['pattern']} could not run")
    return failures


# Reset test in Icarus
def run_reset_test(out):
    folder = out / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_engine_reset.vvp"
    status, _ = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                     *rtl_sources(), BENCH / "tb_engine_reset.sv"],
                    log_path=folder / "compile.log")
    if status != 0 or not image.is_file():
        raise BenchError("Icarus compile of the reset testbench failed")
    status, log = run(["vvp", "-n", image], log_path=folder / "tb_engine_reset.log")
    if status != 0:
        raise BenchError(f"the reset testbench exited with {status}")
    return parse_reset_log(log)


def parse_reset_log(log):
    """Unknown output bits and failed checks from the reset testbench log."""
    unknown = re.findall(r"^unknown output bits after reset: (\d+)$", log, re.MULTILINE)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if len(unknown) != 1 or len(summary) != 1:
        raise BenchError("the reset testbench printed no single summary")
    if int(summary[0][0]) == 0:
        raise BenchError("the reset testbench passed no check")
    return int(unknown[0]), int(summary[0][1])


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "engine-bench").resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)
    print(f"engine bench in {out}", flush=True)
    try:
        check_tools()

        print(f"writing the trim patterns of {len(DIES)} model dies", flush=True)
        patterns = write_patterns(out)
        tables = [json.loads(path.read_text())["table"] for path in patterns]
        shown = sum(1 for table in tables if any(table))

        dies = run_cocotb(out, patterns)
        model_failures = sum(die["failures"] for die in dies)
        for die in dies:
            print(f"{Path(die['pattern']).name}: {die['windows']} windows, "
                  f"{die['failures']} mismatches")

        print("checking the tables read back through the shift port", flush=True)
        readback_failures = check_readbacks(dies)

        print("running the reset testbench in Icarus", flush=True)
        unknown, reset_failures = run_reset_test(out)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = model_failures + readback_failures + reset_failures
    if not shown:
        print("no die has a non-zero expected table, so the readback check shows nothing")
        failures += 1
    print(f"{shown} of {len(DIES)} dies with a non-zero expected table")
    print(f"mismatches against the model {model_failures}, readbacks failed "
          f"{readback_failures}, reset testbench failures {reset_failures}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

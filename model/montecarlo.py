"""INL before and after trim over many dies."""
import argparse
import dataclasses
import sys

import numpy as np

from model.die import MAIN, REPLICA_A, REPLICA_B, Parameters, convert, draw_dies
from model.inl import code_density, corrected_widths, missing_codes, raw_widths, span
from model.trim import sweep, trim_tables

DIES = 1000
SEED = 1
REPEATS = 1
PERCENTILE = 99


@dataclasses.dataclass
class Result:
    lsb_ps: float
    dies: int
    inl_raw_lsb: np.ndarray
    inl_trimmed_lsb: np.ndarray
    missing_raw: np.ndarray
    missing_trimmed: np.ndarray
    widths_raw_lsb: np.ndarray
    widths_trimmed_lsb: np.ndarray
    tables: np.ndarray

    @property
    def inl_raw_p99_lsb(self):
        return float(np.percentile(self.inl_raw_lsb, PERCENTILE))

    @property
    def inl_trimmed_p99_lsb(self):
        return float(np.percentile(self.inl_trimmed_lsb, PERCENTILE))

    @property
    def inl_reduction_pct(self):
        return 100 * (1 - self.inl_trimmed_p99_lsb / self.inl_raw_p99_lsb)

    def summary(self):
        return {
            "lsb_ps": self.lsb_ps,
            "dies": self.dies,
            "inl_raw_p99_lsb": self.inl_raw_p99_lsb,
            "inl_trimmed_p99_lsb": self.inl_trimmed_p99_lsb,
            "inl_reduction_pct": self.inl_reduction_pct,
            "missing_raw_mean": float(np.mean(self.missing_raw)),
            "missing_trimmed_mean": float(np.mean(self.missing_trimmed)),
            "dies_missing_raw_pct": 100 * float(np.mean(self.missing_raw > 0)),
            "dies_missing_trimmed_pct": 100 * float(np.mean(self.missing_trimmed > 0)),
        }

    def code_hits(self):
        """Width of each code in LSB over the dies: mean and 1st and 99th percentiles."""
        rows = []
        for code in range(self.widths_raw_lsb.shape[1]):
            row = {"code": code}
            for name, widths in (("raw", self.widths_raw_lsb), ("trimmed", self.widths_trimmed_lsb)):
                column = widths[:, code]
                row[f"{name}_mean"] = float(np.mean(column))
                row[f"{name}_p1"] = float(np.percentile(column, 1))
                row[f"{name}_p99"] = float(np.percentile(column, 99))
                row[f"{name}_missing_pct"] = 100 * float(np.mean(column <= 0))
            rows.append(row)
        return rows


def run(parameters, dies=DIES, seed=SEED, repeats=REPEATS, step_lsb=1 / 8, replica_scale=1.0, aligned=True):
    """Draw the dies, trim each as the engine does, and take code-density INL.

    The sweep and the spread of the INL sit on the main line's nominal levels,
    offset included, unless aligned is False.
    """
    lsb = parameters.lsb_ps
    offset = parameters.offset_ps if aligned else 0.0
    levels = draw_dies(parameters, dies, seed, replica_scale=replica_scale)

    # trim sweep on main, A and B
    intervals = np.array(sweep(lsb, repeats, step_lsb, offset))
    main = convert(levels[:, MAIN], intervals)
    a = convert(levels[:, REPLICA_A], intervals)
    b = convert(levels[:, REPLICA_B], intervals)
    tables = trim_tables(main, a, b)

    # code density before and after trim
    low, high = span(lsb, offset)
    widths = raw_widths(levels[:, MAIN], low, high)
    trimmed = corrected_widths(widths, tables)
    return Result(
        lsb_ps=lsb,
        dies=dies,
        inl_raw_lsb=np.max(np.abs(code_density(widths)[1]), axis=1),
        inl_trimmed_lsb=np.max(np.abs(code_density(trimmed)[1]), axis=1),
        missing_raw=missing_codes(widths),
        missing_trimmed=missing_codes(trimmed),
        widths_raw_lsb=widths / lsb,
        widths_trimmed_lsb=trimmed / lsb,
        tables=tables,
    )


def main():
    parser = argparse.ArgumentParser(description="INL before and after trim over many dies")
    parser.add_argument("parameters", help="parameter file written by the model testbench")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--step", type=float, default=1 / 8, help="sweep step in LSB")
    parser.add_argument("--replica-scale", type=float, default=1.0, help="factor on the replicas' cell sigmas")
    parser.add_argument("--matched-replicas", action="store_true", help="give A and B the main line's means")
    parser.add_argument("--from-zero", action="store_true",
                        help="sweep from 2 LSB below a zero interval, whatever the offset")
    arguments = parser.parse_args()

    parameters = Parameters.from_json(arguments.parameters)
    if arguments.matched_replicas:
        parameters = parameters.replace(
            line_delta_s_ps=(parameters.line_delta_s_ps[MAIN],) * 3,
            line_delta_f_ps=(parameters.line_delta_f_ps[MAIN],) * 3,
            line_delta_select_ps=(parameters.line_delta_select_ps[MAIN],) * 3)
    print(f"model: {arguments.dies} dies, seed {arguments.seed}, {arguments.repeats} repeats, "
          f"step {arguments.step:g} LSB, replica scale {arguments.replica_scale:g}", file=sys.stderr)
    result = run(parameters, arguments.dies, arguments.seed, arguments.repeats, arguments.step,
                 arguments.replica_scale, aligned=not arguments.from_zero)
    for name, value in result.summary().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

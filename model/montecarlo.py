"""INL before and after trim over many dies."""
import dataclasses

import numpy as np

from model.die import MAIN, REPLICA_A, REPLICA_B, convert, draw_dies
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


def run(parameters, dies=DIES, seed=SEED, repeats=REPEATS, step_lsb=1 / 8, replica_scale=1.0):
    """Draw the dies, trim each as the engine does, and take code-density INL."""
    lsb = parameters.lsb_ps
    levels = draw_dies(parameters, dies, seed, replica_scale=replica_scale)

    # trim sweep on main, A and B
    intervals = np.array(sweep(lsb, repeats, step_lsb))
    main = convert(levels[:, MAIN], intervals)
    a = convert(levels[:, REPLICA_A], intervals)
    b = convert(levels[:, REPLICA_B], intervals)
    tables = trim_tables(main, a, b)

    # code density before and after trim
    low, high = span(lsb)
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

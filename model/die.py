"""Dies of the vernier line."""
import dataclasses
import json
import math

import numpy as np

STAGES = 31
LINES = 3
MAIN, REPLICA_A, REPLICA_B = range(LINES)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Cell delays and mismatch of one corner, in ps.

    The sigmas are per cell or per stage. The select and arbiter offsets are
    their means, which shift every level alike.
    """

    tau_s_ps: float
    tau_f_ps: float
    sigma_s_ps: float
    sigma_f_ps: float
    sigma_select_ps: float
    sigma_arbiter_ps: float
    select_offset_ps: float = 0.0
    arbiter_offset_ps: float = 0.0
    source: str = ""

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is str or field.type == "str":
                if not isinstance(value, str):
                    raise ValueError(f"{field.name} must be text, not {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} must be a finite number, not {value!r}")
            if field.name.startswith("sigma_") and value < 0:
                raise ValueError(f"{field.name} must not be negative")
        if not self.tau_s_ps > self.tau_f_ps > 0:
            raise ValueError(f"need tau_s > tau_f > 0, got {self.tau_s_ps} and {self.tau_f_ps} ps")

    @property
    def lsb_ps(self):
        return self.tau_s_ps - self.tau_f_ps

    @property
    def stage_sigma_ps(self):
        return math.hypot(self.sigma_s_ps, self.sigma_f_ps)

    @classmethod
    def from_json(cls, path):
        with open(path) as source:
            try:
                values = json.load(source)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}: not a parameter file ({error})") from error
        if not isinstance(values, dict):
            raise ValueError(f"{path}: not a parameter file")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ValueError(f"{path}: unknown parameters {unknown}")
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING}
        missing = sorted(required - set(values))
        if missing:
            raise ValueError(f"{path}: missing parameters {missing}")
        return cls(**values)

    def to_json(self, path):
        with open(path, "w") as output:
            json.dump(dataclasses.asdict(self), output, indent=2)
            output.write("\n")

    @classmethod
    def nominal(cls):
        return cls(**NOMINAL)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


# Typical corner
# tau from the line testbench on the extracted stage (signoff sim line --corner tt at
# commit 2e0992e). The sigmas are provisional: the stage sigma of 1.3 ps from the cell
# testbench with two seeds, the select sigma of 2.7 ps from the 31-stage chain deck in
# the stage mismatch note, and the mean of the two arb seeds at tt.
NOMINAL = {
    "tau_s_ps": 69.50,
    "tau_f_ps": 57.54,
    "sigma_s_ps": 0.92,
    "sigma_f_ps": 0.92,
    "sigma_select_ps": 2.7,
    "sigma_arbiter_ps": 1.06,
    "select_offset_ps": 0.0,
    "arbiter_offset_ps": 0.0,
    "source": "line, cell and arb testbenches at tt, commit 2e0992e",
}


def draw_dies(parameters, dies, seed, replica_scale=1.0):
    """Transition levels in ps, shape (dies, 3, 31), line 0 main, 1 A, 2 B.

    A stage reads 1 when the interval (Stop minus Start) exceeds its level.
    replica_scale multiplies the cell sigmas of A and B.
    """
    p = parameters
    rng = np.random.default_rng(seed)
    shape = (dies, LINES, STAGES)
    scale = np.array([1.0, replica_scale, replica_scale])[:, None]

    # cells, selects, then the shared arbiters
    tau_s = p.tau_s_ps + scale * p.sigma_s_ps * rng.standard_normal(shape)
    tau_f = p.tau_f_ps + scale * p.sigma_f_ps * rng.standard_normal(shape)
    select = p.select_offset_ps + p.sigma_select_ps * rng.standard_normal(shape)
    arbiter = p.arbiter_offset_ps + p.sigma_arbiter_ps * rng.standard_normal((dies, 1, STAGES))

    return np.cumsum(tau_s - tau_f, axis=2) + select + arbiter


def convert(levels, interval_ps):
    """Raw code, the number of stages whose level the interval exceeds.

    Levels of shape (..., 31) and intervals of any shape give codes of shape
    levels.shape[:-1] + interval.shape. Scalars give an int.
    """
    levels = np.asarray(levels, float)
    if levels.shape[-1:] != (STAGES,):
        raise ValueError(f"need {STAGES} levels on the last axis, got shape {levels.shape}")
    interval = np.asarray(interval_ps, float)
    ordered = np.sort(levels, axis=-1)
    flat = ordered.reshape(-1, STAGES)
    codes = np.stack([np.searchsorted(row, interval, side="left") for row in flat])
    codes = codes.reshape(levels.shape[:-1] + interval.shape)
    if codes.ndim == 0:
        return int(codes)
    return codes

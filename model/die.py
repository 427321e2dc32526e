"""Dies of the vernier line."""
import dataclasses
import json
import math

import numpy as np

STAGES = 31
LINES = 3
MAIN, REPLICA_A, REPLICA_B = range(LINES)


def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Cell delays and mismatch of one corner, in ps.

    The sigmas are per cell or per stage. tau and the select offset are means
    over the three lines, and the line deltas give each line's own mean less
    that (main, A, B). The arbiter offset is the mean aperture.
    """

    tau_s_ps: float
    tau_f_ps: float
    sigma_s_ps: float
    sigma_f_ps: float
    sigma_select_ps: float
    sigma_arbiter_ps: float
    select_offset_ps: float = 0.0
    arbiter_offset_ps: float = 0.0
    line_delta_s_ps: tuple = (0.0, 0.0, 0.0)
    line_delta_f_ps: tuple = (0.0, 0.0, 0.0)
    line_delta_select_ps: tuple = (0.0, 0.0, 0.0)
    source: str = ""

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is str:
                if not isinstance(value, str):
                    raise ValueError(f"{field.name} must be text, not {value!r}")
            elif field.type is tuple:
                if not isinstance(value, (list, tuple)) or len(value) != LINES:
                    raise ValueError(f"{field.name} needs one value for each of the {LINES} lines")
                for item in value:
                    check_number(field.name, item)
                object.__setattr__(self, field.name, tuple(float(item) for item in value))
            else:
                check_number(field.name, value)
                if field.name.startswith("sigma_") and value < 0:
                    raise ValueError(f"{field.name} must not be negative")
        for line in range(LINES):
            tau_s = self.tau_s_ps + self.line_delta_s_ps[line]
            tau_f = self.tau_f_ps + self.line_delta_f_ps[line]
            if not tau_s > tau_f > 0:
                raise ValueError(f"need tau_s > tau_f > 0 on line {line}, got {tau_s} and {tau_f} ps")

    @property
    def lsb_ps(self):
        """LSB of the main line."""
        return (self.tau_s_ps + self.line_delta_s_ps[MAIN]) - (self.tau_f_ps + self.line_delta_f_ps[MAIN])

    @property
    def offset_ps(self):
        """Shift of the main line's nominal levels from k LSB, select and arbiter means."""
        return self.select_offset_ps + self.line_delta_select_ps[MAIN] + self.arbiter_offset_ps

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
# From the model testbench at tt, mismatch seed 1 (signoff sim signoff/kurri_vernier.toml
# model --corner tt --samples 2).
NOMINAL = {
    "tau_s_ps": 68.889,
    "tau_f_ps": 58.099,
    "sigma_s_ps": 0.865,
    "sigma_f_ps": 0.707,
    "sigma_select_ps": 4.476,
    "sigma_arbiter_ps": 1.629,
    "select_offset_ps": -30.907,
    "arbiter_offset_ps": -42.588,
    "line_delta_s_ps": (0.409, -0.469, 0.060),
    "line_delta_f_ps": (-1.127, -1.146, 2.273),
    "line_delta_select_ps": (4.251, 4.455, -8.705),
    "source": "model testbench at tt, mismatch seed 1",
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
    delta_s = np.array(p.line_delta_s_ps)[:, None]
    delta_f = np.array(p.line_delta_f_ps)[:, None]
    delta_select = np.array(p.line_delta_select_ps)[:, None]
    tau_s = p.tau_s_ps + delta_s + scale * p.sigma_s_ps * rng.standard_normal(shape)
    tau_f = p.tau_f_ps + delta_f + scale * p.sigma_f_ps * rng.standard_normal(shape)
    select = p.select_offset_ps + delta_select + p.sigma_select_ps * rng.standard_normal(shape)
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

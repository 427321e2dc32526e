"""Model parameters from the block simulations."""
import numpy as np

from model.die import LINES


def read_records(text, keyword, fields):
    """Lines 'keyword name value...' of a log, by name, as floats.

    A garbled line or a name given twice fails.
    """
    records = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != fields + 2:
            raise ValueError(f"garbled {keyword} line: {line.strip()}")
        if words[1] in records:
            raise ValueError(f"{keyword} {words[1]} given twice")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise ValueError(f"garbled {keyword} line: {line.strip()}") from error
        records[words[1]] = values[0] if fields == 1 else values
    return records


def read_count(text, keyword):
    """The one 'keyword N' line of a log."""
    counts = [line.split() for line in text.splitlines() if line.split()[:1] == [keyword]]
    if len(counts) != 1 or len(counts[0]) != 2:
        raise ValueError(f"need one '{keyword} N' line, found {len(counts)}")
    return int(float(counts[0][1]))


def arrival(arrivals, node):
    if node not in arrivals:
        raise ValueError(f"no arrival for {node}")
    value = arrivals[node]
    if not value > 0:
        raise ValueError(f"{node} never rose")
    return value


def chain_arrivals(arrivals, stages):
    """Cell outputs (kind, line, stage) and taps (tap, line, stage) in ps, stage 1 first."""
    cells = np.array([[[arrival(arrivals, f"{kind}{line}_{k}") for k in range(1, stages + 1)]
                       for line in range(LINES)] for kind in "sf"])
    taps = np.array([[[arrival(arrivals, f"xst{k}.{tap}@{line}") for k in range(1, stages + 1)]
                      for line in range(LINES)] for tap in ("start_tap", "stop_tap")])
    return cells, taps


def measured_stages(stages):
    """Stages whose cells are driven and loaded by cells of their own kind (1-based)."""
    return np.arange(2, stages)


TREND_DEGREE = 2


def pooled_sigma(groups, degree=0):
    """Sigma about each group's own polynomial in stage of the given degree."""
    residuals = []
    for group in groups:
        group = np.asarray(group, float)
        stage = np.arange(group.size)
        residuals.append(group - np.polyval(np.polyfit(stage, group, degree), stage))
    residuals = np.concatenate(residuals)
    return float(np.sqrt(np.sum(residuals ** 2) / (residuals.size - len(groups) * (degree + 1))))


def cell_figures(cells):
    """Delays of the cells of the measured stages, in ps.

    tau is the mean over the lines, and each line's delta its own mean less
    that. The sigma is taken about a quadratic in stage for each line, because
    a run without mismatch shows the delays settling along the chain after the
    launch (0.74 ps of sigma_f at tt about the line means, 0.25 ps about the
    quadratics), and that settling is no mismatch.
    """
    delays = np.diff(cells, axis=2)
    if np.any(delays <= 0):
        raise ValueError("cell arrivals do not rise along the chain")
    stages = measured_stages(cells.shape[2])
    delays = delays[:, :, stages - 2]
    figures = {"cell_count": int(delays[0].size)}
    for kind, name in ((0, "s"), (1, "f")):
        means = np.mean(delays[kind], axis=1)
        figures[f"tau_{name}_ps"] = float(np.mean(means))
        figures[f"line_delta_{name}_ps"] = [float(value) for value in means - np.mean(means)]
        figures[f"sigma_{name}_ps"] = pooled_sigma(delays[kind], TREND_DEGREE)
    figures["stage_sigma_ps"] = pooled_sigma(delays[0] - delays[1], TREND_DEGREE)
    return figures


def select_offsets(cells, taps):
    """Start select delay less Stop select delay of the measured stages, in ps, by line."""
    stages = measured_stages(cells.shape[2]) - 1
    start = taps[0][:, stages] - cells[0][:, stages]
    stop = taps[1][:, stages] - cells[1][:, stages]
    if np.any(start <= 0) or np.any(stop <= 0):
        raise ValueError("a tap rose before its cell output")
    return list(start - stop)


def select_figures(offsets):
    """Mean of the select offsets, each line's delta, and the sigma about each line's quadratic."""
    if any(len(values) < 2 for values in offsets):
        raise ValueError("need two select offsets of each line at least")
    means = np.array([np.mean(values) for values in offsets])
    return {
        "select_offset_ps": float(np.mean(means)),
        "line_delta_select_ps": [float(value) for value in means - np.mean(means)],
        "sigma_select_ps": pooled_sigma(offsets, TREND_DEGREE),
        "select_count": int(sum(len(values) for values in offsets)),
    }


def arbiter_figures(apertures, low, high):
    """Mean and sigma of the apertures; one at an end of its bracket fails."""
    apertures = np.asarray(apertures, float)
    margin = (high - low) / 100
    if np.any(apertures < low + margin) or np.any(apertures > high - margin):
        raise ValueError("an arbiter aperture lies at the end of the bisection range")
    return {
        "arbiter_offset_ps": float(np.mean(apertures)),
        "sigma_arbiter_ps": float(np.std(apertures, ddof=1)),
        "arbiter_count": int(apertures.size),
    }

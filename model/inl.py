"""INL by code density."""
import numpy as np

from model.die import STAGES
from model.trim import CODES, SWEEP_MARGIN_LSB, TOP_CODE

FIRST_CODE = 1
LAST_CODE = TOP_CODE - 1


def span(lsb_ps, offset_ps=0.0):
    """Interval range of the uniform spread, that of the trim sweep, in ps."""
    return -SWEEP_MARGIN_LSB * lsb_ps + offset_ps, (TOP_CODE + SWEEP_MARGIN_LSB) * lsb_ps + offset_ps


def raw_widths(levels, low, high):
    """Width in ps of each raw code 0..31 over a uniform spread from low to high.

    Code k covers the intervals above exactly k levels, which lie between the
    k-th and (k+1)-th smallest level, so bubbles in the levels are allowed.
    Levels of shape (..., 31) give widths of shape (..., 32).
    """
    levels = np.asarray(levels, float)
    if levels.shape[-1:] != (STAGES,):
        raise ValueError(f"need {STAGES} levels on the last axis, got shape {levels.shape}")
    if not high > low:
        raise ValueError("the spread must have a positive width")
    ordered = np.clip(np.sort(levels, axis=-1), low, high)
    shape = levels.shape[:-1] + (1,)
    edges = np.concatenate([np.full(shape, float(low)), ordered, np.full(shape, float(high))], axis=-1)
    return np.diff(edges, axis=-1)


def corrected_widths(widths, tables):
    """Widths of the run-mode codes, each raw code's width moved to its corrected code.

    widths (..., 32) and tables (..., 32) of the same leading shape.
    """
    widths = np.asarray(widths, float)
    tables = np.asarray(tables, dtype=np.int64)
    if widths.shape[-1] != CODES or tables.shape != widths.shape:
        raise ValueError("need one 32-entry table for each set of widths")
    target = np.clip(np.arange(CODES) + tables, 0, TOP_CODE)
    moved = np.zeros_like(widths)
    flat_widths = widths.reshape(-1, CODES)
    flat_target = target.reshape(-1, CODES)
    flat_moved = moved.reshape(-1, CODES)
    rows = np.broadcast_to(np.arange(flat_widths.shape[0])[:, None], flat_widths.shape)
    np.add.at(flat_moved, (rows, flat_target), flat_widths)
    return moved


def code_density(widths):
    """DNL of codes 1..30 and INL at their 31 edges, in LSB of the best-fit line.

    The INL is the running sum of the widths, less its best-fit line, so a
    missing code (width 0) has a DNL of -1. Widths of shape (..., 32).
    """
    widths = np.asarray(widths, float)
    if widths.shape[-1] != CODES:
        raise ValueError(f"need {CODES} code widths, got shape {widths.shape}")
    inner = widths[..., FIRST_CODE:LAST_CODE + 1]
    edges = np.concatenate([np.zeros(inner.shape[:-1] + (1,)), np.cumsum(inner, axis=-1)], axis=-1)

    # best-fit line through the edges
    index = np.arange(edges.shape[-1], dtype=float)
    centred = index - index.mean()
    slope = (edges * centred).sum(axis=-1) / (centred ** 2).sum()
    offset = edges.mean(axis=-1) - slope * index.mean()
    if np.any(slope <= 0):
        raise ValueError("the codes 1 to 30 have no width, so there is no LSB")
    fit = offset[..., None] + slope[..., None] * index
    inl = (edges - fit) / slope[..., None]
    dnl = inner / slope[..., None] - 1
    return dnl, inl


def max_inl(widths):
    return np.max(np.abs(code_density(widths)[1]), axis=-1)


def missing_codes(widths):
    """Codes 1..30 that no interval reaches."""
    widths = np.asarray(widths, float)
    return np.sum(widths[..., FIRST_CODE:LAST_CODE + 1] <= 0, axis=-1)

"""Measurement code of the sizing tables: it turns ngspice's printed sweeps into gm/ID figures.

Everything here is product code with known-answer tests in tests/test_measure.py. A sweep that is
missing, short or garbled raises MeasureError; nothing is ever read as zero.
"""
import math
import re

import numpy as np


class MeasureError(RuntimeError):
    pass


_ROW = re.compile(r"^(?P<tag>[A-Z][A-Z0-9_]*)\s+(?P<rest>.*)$")


def parse_rows(text, tag, ncols, labelled=False):
    """Rows 'TAG v1 v2 ...' that a deck echoed, as a float array of shape (n, ncols).

    With labelled=True each row is 'TAG label v1 ... vn' and the result is a dict from label to
    its array. A line that starts with TAG but does not hold exactly ncols numbers (after the
    label) is garbled and raises; so does a run that printed no such row at all.
    """
    rows = []
    labels = []
    for line in text.splitlines():
        m = _ROW.match(line.strip())
        if not m or m.group("tag") != tag:
            continue
        parts = m.group("rest").split()
        if labelled:
            if not parts:
                raise MeasureError(f"garbled {tag} row: {line!r}")
            labels.append(parts[0])
            parts = parts[1:]
        if len(parts) != ncols:
            raise MeasureError(f"garbled {tag} row ({len(parts)} fields, want {ncols}): {line!r}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"garbled {tag} row: {line!r}") from e
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"non-finite value in {tag} row: {line!r}")
        rows.append(vals)
    if not rows:
        raise MeasureError(f"no {tag} rows in the simulator's output")
    if labelled:
        out = {}
        for lab, r in zip(labels, rows):
            out.setdefault(lab, []).append(r)
        return {k: np.array(v) for k, v in out.items()}
    return np.array(rows)


def gm_over_id(vgs, ids):
    """gm/ID (1/V) of a drain-current sweep, by central differences of ln(|ID|).

    d ln(ID)/dVgs equals gm/ID exactly; the sign of the current (PMOS) does not matter, but the
    sweep must run in increasing |Vgs|. Raises on fewer than 3 points, a non-monotonic gate
    sweep, or a current that is zero or changes sign.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or vgs.size < 3:
        raise MeasureError("gm/ID needs at least 3 matching points")
    if not np.all(np.diff(vgs) > 0):
        raise MeasureError("gate sweep must increase")
    a = np.abs(ids)
    if np.any(a <= 0) or not (np.all(ids > 0) or np.all(ids < 0)):
        raise MeasureError("drain current is zero or changes sign")
    return np.gradient(np.log(a), vgs)


def vth_constant_current(vgs, ids, w, l, i_per_square=1e-7):
    """Gate voltage where |ID| = i_per_square * W/L (constant-current threshold), interpolated
    in ln|ID|. Raises if the sweep never crosses that current."""
    vgs = np.asarray(vgs, dtype=float)
    a = np.abs(np.asarray(ids, dtype=float))
    target = i_per_square * w / l
    above = np.nonzero(a >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"sweep does not cross {target:.3g} A")
    k = above[0]
    y0, y1 = math.log(a[k - 1]), math.log(a[k])
    return float(vgs[k - 1] + (math.log(target) - y0) * (vgs[k] - vgs[k - 1]) / (y1 - y0))


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg), in Hz. Cgg must be positive."""
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise MeasureError("Cgg must be positive")
    return gm / (2 * math.pi * cgg)


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    d = v - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def worst(values, sense):
    """The worst of several figures: sense 'max' means a higher value is worse (a delay), 'min'
    that a lower one is (a margin). Raises on an empty or non-finite set."""
    vals = [float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise MeasureError("no finite values to pick a worst from")
    if sense == "max":
        return max(vals)
    if sense == "min":
        return min(vals)
    raise MeasureError(f"sense must be max or min, not {sense!r}")

"""Waveform measurements shared by the benches: edges, swings, averaged frequency, settling, phase error."""
import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def hysteresis_edges(t, v, low, high, rising=True):
    """Edge times with hysteresis: v must swing from below low to above high (or back).

    Each edge is timed where v last crosses the mid level on that swing, so a
    slow or noisy signal inside the band gives no edge at all.
    """
    t, v = _check(t, v)
    if not high > low:
        raise MeasureError("the high threshold must lie above the low one")
    mid = 0.5 * (low + high)
    state = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    marked = np.nonzero(state)[0]
    if marked.size < 2:
        return np.empty(0)
    held = state[marked]
    start, stop = (-1, 1) if rising else (1, -1)
    flips = np.nonzero((held[:-1] == start) & (held[1:] == stop))[0]
    times = []
    for k in flips:
        first, last = marked[k], marked[k + 1]
        part = v[first:last + 1] >= mid if rising else v[first:last + 1] <= mid
        # last sample on the start side of mid before the swing completes
        before = first + np.nonzero(~part[:-1] & part[1:])[0][-1]
        v0, v1 = v[before], v[before + 1]
        times.append(t[before] + (mid - v0) / (v1 - v0) * (t[before + 1] - t[before]))
    return np.array(times)


def cycle_swings(t, v, marks):
    """Half the peak-to-peak of v between each pair of successive marks."""
    t, v = _check(t, v)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("need two or more increasing marks")
    index = np.searchsorted(t, marks)
    spans = []
    for a, b in zip(index[:-1], index[1:]):
        part = v[a:b + 1]
        if part.size < 2:
            raise MeasureError("a cycle holds fewer than two samples")
        spans.append(0.5 * (part.max() - part.min()))
    return np.array(spans)


def phase_counts(edges, marks):
    """Cycles of edges between successive marks, from the edge phase interpolated at each mark.

    A mark that lags its edge by a slowly changing delay still gives whole counts.
    Returns the counts, rounded, and the largest distance of a count from its whole number.
    """
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("need two or more increasing marks")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two or more increasing edges")
    if marks[0] < edges[0] or marks[-1] > edges[-1]:
        raise MeasureError("marks lie outside the edges")
    phase = np.interp(marks, edges, np.arange(edges.size, dtype=float))
    spans = np.diff(phase)
    counts = np.rint(spans).astype(int)
    return counts, float(np.abs(spans - counts).max())


def preceding(edges, marks):
    """Index of the last edge at or before each mark."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need increasing edges")
    index = np.searchsorted(edges, marks, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a mark comes before the first edge")
    return index


def window_frequency(edges, start, stop):
    """Mean frequency over [start, stop] from rising-edge times, counting fractional cycles."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasureError("window must have positive length")
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise MeasureError("edges do not span the window")
    cycles = np.arange(edges.size, dtype=float)
    phase = np.interp([start, stop], edges, cycles)
    return (phase[1] - phase[0]) / (stop - start)


def period_frequencies(edges, ref_edges):
    """Output frequency averaged over each reference period, as (period start, frequency) arrays."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("need two or more reference edges")
    starts, freqs = [], []
    for a, b in zip(ref_edges[:-1], ref_edges[1:]):
        if edges.size < 2 or a < edges[0] or b > edges[-1]:
            continue
        starts.append(a)
        freqs.append(window_frequency(edges, a, b))
    if not freqs:
        raise MeasureError("no reference period is spanned by output edges")
    return np.array(starts), np.array(freqs)


def settle_time(starts, freqs, target, tolerance, origin):
    """Time from origin until the period-averaged frequency enters target +- tolerance (relative) for good.

    The period that starts at starts[k] counts as settled once it and every later
    period lie inside the band; the settle time is the end of the last period outside
    it, or origin if none was outside. Raises if the last period is outside the band.
    """
    starts = np.asarray(starts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if starts.size == 0 or starts.size != freqs.size:
        raise MeasureError("period starts and frequencies must be non-empty and of equal length")
    outside = np.abs(freqs / target - 1.0) > tolerance
    if outside[-1]:
        raise MeasureError("the last reference period is still outside the band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return starts[last + 1] - origin


def edge_offsets(fb_edges, ref_edges, start, stop):
    """fb minus nearest ref edge, for each fb edge in [start, stop]."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edges")
    chosen = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if chosen.size == 0:
        raise MeasureError("no feedback edge in the window")
    nearest = ref_edges[np.abs(ref_edges[None, :] - chosen[:, None]).argmin(axis=1)]
    return chosen - nearest


def worst(values):
    """The value of largest magnitude; on a tie, the first given."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst of an empty or non-finite list")
    return float(values[np.argmax(np.abs(values))])


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors sharing one time axis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def counts_between(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("need two or more increasing marks")
    index = np.searchsorted(edges, marks, side="left")
    return np.diff(index)

"""Measurements on simulated waveforms: crossings, phase error, ratio, duty, mean power, pulse counts.

Every function takes the simulator's own time points, which are not evenly spaced, and raises
MeasureError on an input it can't measure (too short, not finite, time not increasing, too few
edges), so that a bench never prints a figure that was not measured.
"""

import re

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must be finite and increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"a signal of {signal.size} points against {t.size} time points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a value that is not finite")
        out.append(signal)
    return (t, *out)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level (edge 'rise' or 'fall'), by linear interpolation between points."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def cycle_count(edges, times):
    """The oscillator's phase in cycles at the given times: the index of the last edge plus the
    fraction of the interval to the next one. Times must lie between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two oscillator edges")
    if np.any(times < edges[0]) or np.any(times >= edges[-1]):
        raise MeasureError("a time lies outside the oscillator's edges")
    k = np.searchsorted(edges, times, side="right") - 1
    return k + (times - edges[k]) / (edges[k + 1] - edges[k])


def phase_error(ref_edges, osc_edges):
    """The time from each reference edge to the nearest oscillator edge (positive when the
    oscillator's edge comes after the reference's), for each reference edge that has oscillator
    edges on both sides. Returns (reference edge times, errors in seconds)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    osc_edges = np.asarray(osc_edges, dtype=float)
    if osc_edges.size < 2:
        raise MeasureError("fewer than two oscillator edges")
    usable = ref_edges[(ref_edges > osc_edges[0]) & (ref_edges < osc_edges[-1])]
    if usable.size == 0:
        raise MeasureError("no reference edge lies among the oscillator's edges")
    k = np.searchsorted(osc_edges, usable)
    before, after = osc_edges[k - 1], osc_edges[k]
    nearest = np.where(after - usable <= usable - before, after, before)
    return usable, nearest - usable


def lock_figures(t, vref, vosc, ref_level, settle_cycles=16, first_after=0.0):
    """The loop bench's figures from the reference's waveform (rising edges at ref_level) and the
    oscillator's differential voltage (rising zero crossings).

    start_error_s: the phase error at the first reference edge after first_after, less the
      settled error (the lock point), wrapped into one oscillator period;
    settled_pp_s: peak-to-peak phase error over the last settle_cycles reference edges;
    ratio: oscillator cycles per reference cycle over those same cycles;
    errors: (edge times, error less the lock point) for every usable reference edge.
    """
    t, vref, vosc = _check(t, vref, vosc)
    ref = crossings(t, vref, ref_level, "rise")
    osc = crossings(t, vosc, 0.0, "rise")
    ref = ref[ref >= first_after]
    times, error = phase_error(ref, osc)
    if times.size < settle_cycles + 2:
        raise MeasureError(f"{times.size} usable reference edges, {settle_cycles + 2} needed")
    last = error[-settle_cycles:]
    lock_point = float(np.mean(last))
    period = float(np.median(np.diff(osc)))
    start = (error[0] - lock_point + period / 2) % period - period / 2
    window = times[-settle_cycles - 1:]
    cycles = cycle_count(osc, window[[0, -1]])
    return {
        "start_error_s": abs(float(start)),
        "settled_pp_s": peak_to_peak(last),
        "ratio": float(cycles[1] - cycles[0]) / settle_cycles,
        "lock_point_s": lock_point,
        "osc_period_s": period,
        "errors": (times, error - lock_point),
    }


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("peak-to-peak of nothing")
    return float(np.max(values) - np.min(values))


def duty(t, vdiff, start=0.0):
    """Duty cycle (share of the period above zero) of a differential signal, from whole cycles
    between rising zero crossings after start: mean over the cycles."""
    t, vdiff = _check(t, vdiff)
    rise = crossings(t, vdiff, 0.0, "rise")
    fall = crossings(t, vdiff, 0.0, "fall")
    rise = rise[rise >= start]
    if rise.size < 3:
        raise MeasureError("fewer than two whole cycles")
    shares = []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling crossing")
        shares.append((inside[0] - a) / (b - a))
    return float(np.mean(shares))


def mean_value(t, v, start, stop):
    """Time average of v between start and stop, by trapezoids over the uneven time points."""
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the averaging window lies outside the run")
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw))) / (stop - start)


def mean_power(t, vdd, current, start, stop):
    """Mean power drawn from a supply between start and stop: vdd times the time average of the
    current into the circuit."""
    return vdd * mean_value(t, current, start, stop)


def count_pulses(t, v, level, start, stop):
    """Rising crossings of level between start and stop, and whether v was already above it."""
    t, v = _check(t, v)
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges <= stop))) + int(np.interp(start, t, v) >= level)


def trajectory_error_pct(reference, other, period):
    """The largest difference between two phase-error trajectories, edge by edge, as a
    percentage of the reference's first error; each difference and that first error are taken
    within one oscillator period (+-period/2), since errors a period apart are the same lock
    point of a sub-sampling detector."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.ndim != 1 or reference.shape != other.shape or reference.size < 2:
        raise MeasureError("the trajectories differ in length or hold fewer than two edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))) or not period > 0:
        raise MeasureError("a trajectory or the period is not finite and positive")
    wrap = lambda x: (x + period / 2) % period - period / 2  # noqa: E731
    start = abs(float(wrap(reference[0])))
    if start == 0:
        raise MeasureError("the reference trajectory starts from no error")
    return 100.0 * float(np.max(np.abs(wrap(reference - other)))) / start


def flag_held(t, v, level):
    """A digital flag that rose during a run and holds to its end: the time of its last rising
    crossing of level, or None when it ends low or was high from the start without a rise."""
    t, v = _check(t, v)
    rises = crossings(t, v, level, "rise")
    if v[-1] < level or rises.size == 0:
        return None
    return float(rises[-1])


LOGIC_LINE = re.compile(r"^lockrun: ([-+0-9.eE]+) ns STATE (\d+)\s*$", re.M)


def logic_trace(text):
    """The logic's states from a run's log (bench/cosim/lockrun.sv prints `lockrun: T ns STATE S`
    at each change): a list of (time in s, state), in time order; raises when the log holds none,
    since then the logic did not run."""
    trace = [(float(t) * 1e-9, int(s)) for t, s in LOGIC_LINE.findall(text)]
    if not trace:
        raise MeasureError("the log holds no state of the logic (no `lockrun:` line)")
    times = [t for t, _ in trace]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("the logic's states are not in time order")
    return trace


def state_entry(trace, state):
    """When the logic first entered state, from logic_trace(); None when it never did."""
    for t, s in trace:
        if s == state:
            return t
    return None

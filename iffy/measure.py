# ------------------------------------------------------------------------------
#  measure.py    threshold crossings, delays, slews and charge
# ------------------------------------------------------------------------------

import numpy as np

SETTLE_SHARE     = 0.01
DRIVER_LEVELS    = (0.1, 0.2, 0.5, 0.8, 0.9)
CONVERGENCE_PCT  = 0.25
CONVERGENCE_PS   = 0.25


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------

def crossings(time, signal, level, start, stop):
    """Every crossing of level in [start, stop] as (time, rising) pairs."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or hold under two samples")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds a value that is not finite")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a value that is not finite")

    # Samples exactly on the level are set aside, and a crossing is a change of
    # side between the samples around them. A run on the level is crossed at its
    # first sample, and a touch that turns back is no crossing. The whole trace
    # is searched, so a crossing on the window's start or stop is kept.
    side = (signal > level).astype(int) - (signal < level).astype(int)
    off = np.flatnonzero(side)
    found = []
    for k in np.flatnonzero(side[off[1:]] != side[off[:-1]]):
        before, after = off[k], off[k + 1]
        if after - before > 1:
            when = time[before + 1]
        else:
            t0, t1 = time[before], time[after]
            v0, v1 = signal[before], signal[after]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            found.append((float(when), bool(side[after] > 0)))
    return found


def crossing(time, signal, level, rising, start, stop):
    """The one crossing of level in [start, stop], which must go the given way."""
    found = crossings(time, signal, level, start, stop)
    way = "rising" if rising else "falling"
    if len(found) != 1:
        raise MeasureError(f"{len(found)} crossings of {level:.4g} V in {start:.4g} to {stop:.4g} s, "
                           f"where exactly one {way} crossing belongs")
    when, direction = found[0]
    if direction != rising:
        raise MeasureError(f"crossing of {level:.4g} V at {when:.4g} s is not {way}")
    return when


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def edge_times(time, signal, rising, vdd, spans, shares):
    """The one edge reader: times at which one edge of a pulse crosses each share of its swing.

    spans maps the way of each edge of the pulse (True for the rising edge,
    False for the falling one) to the (start, stop) in which it lies. A share
    is counted from the rail that the edge leaves, so 0.2 of a falling edge
    is 0.8 of VDD. Every bench and the characteriser read output edges here.
    """
    if rising not in spans:
        raise MeasureError(f"no span is given for the {'rising' if rising else 'falling'} edge")
    start, stop = spans[rising]
    return [crossing(time, signal, (share if rising else 1.0 - share) * vdd, rising, start, stop)
            for share in shares]


def threshold_shares(rising, thresholds):
    """Delay and slew thresholds of one edge as shares of its swing: middle, start and end of the slew."""
    if rising:
        return thresholds.output_rise, thresholds.slew_low_rise, thresholds.slew_high_rise
    return tuple(round(1.0 - value, 12) for value in
                 (thresholds.output_fall, thresholds.slew_high_fall, thresholds.slew_low_fall))


def edge(time, signal, rising, vdd, thresholds, spans, shares=()):
    """Delay-threshold crossing and table slew of one output edge, and its crossings at the
    given shares of the swing, all from one reading of the edge."""
    middle, first, last = threshold_shares(rising, thresholds)
    wanted = sorted({middle, first, last, *shares})
    times = dict(zip(wanted, edge_times(time, signal, rising, vdd, spans, wanted)))
    span = times[last] - times[first]
    if span <= 0.0:
        raise MeasureError(f"slew thresholds crossed out of order at {times[first]:.4g} and {times[last]:.4g} s")
    return times[middle], thresholds.table_slew(span), [times[share] for share in shares]


def levels(time, signal, rising, vdd, spans, shares=DRIVER_LEVELS):
    """Crossing times of an edge at each share of its swing, counted in its own direction."""
    return edge_times(time, signal, rising, vdd, spans, shares)


def settled(time, signal, rail, vdd, at):
    """Whether the signal lies within 1 % of VDD of its rail at the given time."""
    value = float(np.interp(at, time, signal))
    return abs(value - rail) <= SETTLE_SHARE * vdd, value


def charge(time, current, start, stop):
    """Integral of a current over [start, stop], interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current differ in length or hold under two samples")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds a value that is not finite")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current holds a value that is not finite")
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasureError(f"charge window {start} to {stop} s is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))


# ------------------------------------------------------------------------------
#  Time-step convergence
# ------------------------------------------------------------------------------

def convergence_limit(value):
    return max(CONVERGENCE_PCT / 100.0 * abs(value), CONVERGENCE_PS * 1e-12)


def converged(coarse, fine):
    """Whether a time measured at tmax agrees with the one at tmax / 4."""
    return abs(coarse - fine) <= convergence_limit(fine)

import math

import numpy as np
from scipy.optimize import brentq

from measure.waveform import MeasureError, crossings, sample

# the hold opens at c6, six clock cycles after PON rises
HOLD_DELAY = 60e-9


def first_edge(time, signal, level, direction, after=0.0):
    edges = crossings(time, signal, level, direction)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge through {level:.3g} V after {after * 1e9:.1f} ns")
    return edges[0]


def rectifier(time, pon, traces, logic_high, after=0.0):
    """Idle level and gain in V per Vppd squared at the hold, time constant and off level, from ENV at several amplitudes.

    traces maps the burst amplitude in Vppd to ENV; one of them must be the quiet one (0).
    The wake is the first rising edge of PON after the given time.
    """
    if 0.0 not in traces or len(traces) < 2:
        raise MeasureError("the rectifier fit needs the quiet trace and at least one burst")
    for env in traces.values():
        if not np.all(np.isfinite(env)):
            raise MeasureError("a rectifier trace holds a sample that is not a finite number")
    on = first_edge(time, pon, logic_high / 2, 1, after)
    hold = on + HOLD_DELAY
    amplitudes = np.array(sorted(traces))
    squares = amplitudes**2
    levels = np.array([sample(time, traces[amplitude], hold)[0] for amplitude in amplitudes])
    gain, idle = np.polyfit(squares, levels, 1)
    residual = np.max(np.abs(levels - (idle + gain * squares)))

    # ENV does not settle as one pole, so the time constant is taken where the largest burst's
    # trace first covers 63% of its way from the off level to its level at the hold. ENV leaves
    # its off level early in the PON edge, so the time counts from 10% of that edge.
    start = first_edge(time, pon, 0.1 * logic_high, 1, after)
    largest = amplitudes[-1]
    off = sample(time, traces[0.0], start - 1e-9)[0]
    target = off + (1 - math.exp(-1)) * (levels[-1] - off)
    direction = 1 if levels[-1] > off else -1
    reached = first_edge(time, traces[largest], target, direction, start)
    return {
        "rect_idle_v": idle,
        "rect_gain_v_per_v2": gain,
        "rect_tau_ns": (reached - start) * 1e9,
        "rect_off_v": off,
        "rect_fit_residual_mv": residual * 1e3,
        "rect_step_mv": (levels[-1] - levels[0]) * 1e3,
    }


def ladder(time, pon, quiet, thr, codes, logic_high):
    """Threshold above the quiet envelope at the hold of each wake, as a line over the trim code.

    codes lists the trim code of each wake in order, one wake a rising edge of PON.
    """
    edges = crossings(time, pon, logic_high / 2, 1)
    if edges.size < len(codes):
        raise MeasureError(f"{len(codes)} trim codes but {edges.size} wakes")
    if len(set(codes)) < 2:
        raise MeasureError("the ladder line needs at least two different trim codes")
    holds = edges[-len(codes):] + HOLD_DELAY
    thresholds = sample(time, thr, holds) - sample(time, quiet, holds)
    slope, offset = np.polyfit(np.asarray(codes, dtype=float), thresholds, 1)
    return {"ladder_offset_v": offset, "ladder_slope_v": slope}


def follower(time, source, held, steps):
    """Slew rate, settling time constant and offset of the follower from input steps at the given times.

    Each step runs until the next one or the end of the record. The slower edge sets the slew.
    """
    bounds = list(steps) + [time[-1]]
    slews = []
    taus = []
    offsets = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        before = sample(time, held, start)[0]
        settled = (time > stop - 2.5e-9) & (time < stop - 0.5e-9)
        if np.count_nonzero(settled) < 2:
            raise MeasureError("no settled samples before the next step")
        final = np.mean(held[settled])
        offsets.append(final - np.mean(source[settled]))
        size = final - before
        if abs(size) < 0.1:
            raise MeasureError(f"the follower moved only {size * 1e3:.1f} mV after the step at {start * 1e9:.1f} ns")

        inside = (time >= start) & (time <= stop)
        t = time[inside]
        y = held[inside]
        rate = np.gradient(y, t) * np.sign(size)
        slews.append(np.max(rate))

        # exponential tail between 30% and 3% of the step
        error = np.abs(y - final) / abs(size)
        reach = np.flatnonzero(error < 0.3)
        if reach.size == 0:
            raise MeasureError("the follower never comes within 30% of its step")
        tail = np.arange(reach[0], len(t))
        tail = tail[(error[tail] < 0.3) & (error[tail] > 0.03)]
        if tail.size < 5:
            raise MeasureError("too few samples on the follower's settling tail")
        slope = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
        if slope >= 0:
            raise MeasureError("the follower's error does not decay")
        taus.append(-1 / slope)
    return {
        "follower_slew_v_per_ns": min(slews) * 1e-9,
        "follower_tau_ns": max(taus) * 1e9,
        "follower_offset_v": float(np.mean(offsets)),
    }


def latch(times):
    """Offset, decision time at 1 mV and regeneration time constant from decision times.

    times maps the held difference in volts (+1 mV, -1 mV, +10 mV, -10 mV) to the delay from STROBE to the output.
    """
    try:
        plus1, minus1, plus10, minus10 = (times[key] for key in (1e-3, -1e-3, 10e-3, -10e-3))
    except KeyError as error:
        raise MeasureError(f"no decision time at {error.args[0] * 1e3:+g} mV") from None
    values = np.array([plus1, minus1, plus10, minus10])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a decision time is not a positive number")
    # In mV and ns, t(v) = t0 + tau ln(1 / |v - x|) + skew sign(v). The skew between the output's two edges
    # shows at 10 mV as well as at 1 mV, so the offset x comes from the change in asymmetry.
    total = (plus1 + minus1) - (plus10 + minus10)
    excess = (plus1 - minus1) - (plus10 - minus10)
    if total <= 0:
        raise MeasureError("the latch decides 1 mV no slower than 10 mV")
    limit = 0.999
    ratio = 0.0
    for _ in range(30):
        tau = total / math.log((100 - ratio**2) / (1 - ratio**2))

        def mismatch(x):
            return tau * (math.log((1 + x) / (1 - x)) - math.log((10 + x) / (10 - x))) - excess

        if mismatch(-limit) > 0 or mismatch(limit) < 0:
            raise MeasureError("the latch offset is beyond 1 mV, outside what the 1 mV cases can resolve")
        ratio = brentq(mismatch, -limit, limit, xtol=1e-12)
    offset = 1e-3 * ratio
    decide = ((plus1 + minus1) + tau * math.log(1 - ratio**2)) / 2
    return {"latch_offset_v": offset, "latch_decide_ns": decide * 1e9, "latch_tau_ns": tau * 1e9}


def delay(time, before, after, before_level, after_level, direction, start=0.0):
    """Time from an edge of one signal to the same edge of another, each through its own level."""
    first = first_edge(time, before, before_level, direction, start)
    return first_edge(time, after, after_level, direction, first) - first

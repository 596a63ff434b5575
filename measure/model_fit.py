import math

import numpy as np
from scipy.optimize import brentq

from measure.waveform import MeasureError, crossings, sample

# wake instants after PON rises: the clamps open at c4, the short at c5 and the hold at c11
CLAMP_DELAY = 40e-9
RELEASE_DELAY = 50e-9
HOLD_DELAY = 110e-9

# the zero phase's level is read this long before the short opens, clear of the ZERO edge
SETTLED_BEFORE = 1e-9


def first_edge(time, signal, level, direction, after=0.0):
    edges = crossings(time, signal, level, direction)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge through {level:.3g} V after {after * 1e9:.1f} ns")
    return edges[0]


def finite(traces, what):
    for trace in traces:
        if not np.all(np.isfinite(trace)):
            raise MeasureError(f"{what} holds a sample that is not a finite number")


def wake_steps(time, on, trace):
    """A trace's level at the end of the zero phase of the wake that starts at on, and its change from there to the hold."""
    zeroed, held = sample(time, trace, [on + RELEASE_DELAY - SETTLED_BEFORE, on + HOLD_DELAY])
    return zeroed, held - zeroed


def rise_time(time, start, trace, initial, final):
    """Time from start to where a trace first covers 63% of its way from initial to final."""
    target = initial + (1 - math.exp(-1)) * (final - initial)
    return first_edge(time, trace, target, 1 if final > initial else -1, start) - start


def rectifier(time, pon, traces, logic_high, after=0.0):
    """Zero-phase level, step per Vppd squared, residue, leak through the short, time constants and off level from ENV.

    traces maps the burst amplitude in Vppd to ENV; one of them must be the quiet one (0).
    The wake is the first rising edge of PON after the given time.
    """
    if 0.0 not in traces or len(traces) < 2:
        raise MeasureError("the rectifier fit needs the quiet trace and at least one burst")
    finite(traces.values(), "a rectifier trace")
    on = first_edge(time, pon, logic_high / 2, 1, after)
    amplitudes = np.array(sorted(traces))
    squares = amplitudes**2
    zeroed, steps = np.array([wake_steps(time, on, traces[amplitude]) for amplitude in amplitudes]).T

    # The step's square law is fitted through the quiet wake's own step, which is the residue that
    # both sides share. What the short lets through shows as the zero-phase level's own square law.
    bursts = squares > 0
    gain = np.sum((steps[bursts] - steps[0]) * squares[bursts]) / np.sum(squares[bursts] ** 2)
    residual = np.max(np.abs(steps - (steps[0] + gain * squares)))
    through = np.sum((zeroed[bursts] - zeroed[0]) * squares[bursts]) / np.sum(squares[bursts] ** 2)
    share = through / (gain + through) if gain + through != 0 else 0.0
    if share < 0 or share >= 1:
        raise MeasureError(f"the zero-phase level moves {share:.2f} of the full square law, outside 0 to 1")

    # Opening the short kicks both gate pairs' common mode, so the time constant is read on the
    # largest burst against the quiet trace.
    release = on + RELEASE_DELAY
    burst = traces[amplitudes[-1]] - traces[0.0]
    tau = rise_time(time, release, burst, zeroed[-1] - zeroed[0], zeroed[-1] - zeroed[0] + steps[-1] - steps[0])

    # the model approaches the step with the same pole, so the step's final value is fitted
    reached = 1 - math.exp(-(HOLD_DELAY - RELEASE_DELAY) / tau)
    gain /= reached

    # power-up onto the zero-phase level, counted from 10% of the PON edge because ENV leaves early in it
    start = first_edge(time, pon, 0.1 * logic_high, 1, after)
    off = sample(time, traces[0.0], start - 1e-9)[0]
    rise = rise_time(time, start, traces[0.0], off, zeroed[0])
    return {
        "rect_idle_v": zeroed[0],
        "rect_residue_v": steps[0] / reached,
        "rect_gain_v_per_v2": gain + through,
        "rect_leak": math.sqrt(share),
        "rect_tau_ns": tau * 1e9,
        "rect_start_ns": rise * 1e9,
        "rect_off_v": off,
        "rect_fit_residual_mv": residual * 1e3,
        "rect_step_mv": (steps[-1] - steps[0]) * 1e3,
    }


def gate_response(duration, gate_tau, rect_tau, step=0.05e-9):
    """THR's share of its final step a duration after the short opens, with the model's own integration:
    the gates approach the ladder's differential with one pole, THR's target is its square, and ENV's pole follows."""
    gates = 0.0
    level = 0.0
    for _ in range(int(round(duration / step))):
        gates += (1 - gates) * (1 - math.exp(-step / gate_tau))
        level += (gates**2 - level) * (1 - math.exp(-step / rect_tau))
    return level


def replica(time, pon, quiet, thr, codes, logic_high, rect_tau):
    """Zero-phase level, step line over the trim code and gate time constant of the replica, from THR and the quiet ENV.

    codes lists the trim code of each wake in order, one wake a rising edge of PON, the last wakes of the record.
    The step is THR's own, over the quiet ENV's drift that both sides share. The line is the final step, which a
    model that approaches it as gate_response does meets at the hold. The gate time constant is taken at the first
    code, the one that the chain runs at.
    """
    finite([quiet, thr], "the replica trace")
    edges = crossings(time, pon, logic_high / 2, 1)
    if edges.size < len(codes):
        raise MeasureError(f"{len(codes)} trim codes but {edges.size} wakes")
    if len(set(codes)) < 2:
        raise MeasureError("the replica line needs at least two different trim codes")
    ons = edges[-len(codes):]
    own = thr - quiet
    zeroed = np.array([wake_steps(time, on, thr)[0] for on in ons])
    start, steps = np.array([wake_steps(time, on, own) for on in ons]).T
    if abs(steps[0]) < 1e-3:
        raise MeasureError(f"THR moves {steps[0] * 1e3:.2f} mV against the quiet ENV at code {codes[0]}, too little for its time constant")

    # the step at the hold over the step halfway there sets the gate time constant
    interval = HOLD_DELAY - RELEASE_DELAY
    halfway = sample(time, own, ons[0] + RELEASE_DELAY + interval / 2)[0] - start[0]
    ratio = steps[0] / halfway if halfway != 0 else math.inf

    def mismatch(gate_tau):
        return gate_response(interval, gate_tau, rect_tau) / gate_response(interval / 2, gate_tau, rect_tau) - ratio

    low, high = 0.2e-9, 2 * interval
    if not mismatch(low) < 0 < mismatch(high):
        raise MeasureError(f"THR's step at the hold is {ratio:.3g} times its step halfway, outside what gate settling gives")
    tau = brentq(mismatch, low, high, xtol=1e-12)
    reached = gate_response(interval, tau, rect_tau)
    slope, offset = np.polyfit(np.asarray(codes, dtype=float), steps / reached, 1)
    return {
        "replica_idle_v": float(np.mean(zeroed)),
        "replica_tau_ns": tau * 1e9,
        "ladder_offset_v": offset,
        "ladder_slope_v": slope,
    }


def store(time, pon, source, stored, logic_high, after=0.0):
    """Mid level and division of the storage capacitor, from a rectifier output and its follower input."""
    finite([source, stored], "a storage trace")
    on = first_edge(time, pon, logic_high / 2, 1, after)
    mid = sample(time, stored, on + CLAMP_DELAY - SETTLED_BEFORE)[0]
    _, moved = wake_steps(time, on, source)
    _, passed = wake_steps(time, on, stored)
    if abs(moved) < 10e-3:
        raise MeasureError(f"the storage fit needs a step at its input, and it moved {moved * 1e3:.1f} mV")
    return {"store_mid_v": mid, "store_gain": passed / moved}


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

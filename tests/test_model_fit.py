import math

import numpy as np
import pytest

from measure import model_fit
from measure.waveform import MeasureError

HIGH = 3.3
STEP = 0.1e-9


def logic(time, edges, high=HIGH):
    """A logic signal that starts low and toggles at each edge, with 0.2 ns linear edges."""
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
        level += high * ramp * (1 if number % 2 == 0 else -1)
    return level


def settled(time, on, initial, final, tau):
    after = np.clip(time - on, 0, None)
    return np.where(time < on, initial, final + (initial - final) * np.exp(-after / tau))


def zeroed_wake(time, on, off, zeroed, final, tau, rise):
    """A trace that settles onto its zero-phase level when PON rises and onto its final level when the short opens."""
    release = on + model_fit.RELEASE_DELAY
    level = settled(time, on, off, zeroed, rise)
    return np.where(time < release, level, settled(time, release, zeroed, final, tau))


def rectifier_record(idle=1.62, gain=22.0, residue=0.004, leak=0.2, tau=0.5e-9, off=0.05):
    time = np.arange(0, 250e-9, STEP)
    on = 50e-9
    pon = logic(time, [on])
    traces = {
        amplitude: zeroed_wake(time, on, off, idle + gain * (leak * amplitude) ** 2, idle + residue + gain * amplitude**2, tau, 2e-9)
        for amplitude in (0.0, 0.03, 0.1)
    }
    return time, pon, traces


def test_rectifier_known_answer():
    time, pon, traces = rectifier_record()
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_idle_v"] == pytest.approx(1.62, abs=1e-4)
    assert result["rect_residue_v"] == pytest.approx(0.004, abs=1e-5)
    assert result["rect_gain_v_per_v2"] == pytest.approx(22.0, rel=1e-3)
    assert result["rect_leak"] == pytest.approx(0.2, abs=1e-3)
    assert result["rect_tau_ns"] == pytest.approx(0.5, abs=0.02)
    assert result["rect_start_ns"] == pytest.approx(2.0 + 0.1, abs=0.05)
    assert result["rect_off_v"] == pytest.approx(0.05, abs=1e-3)
    assert result["rect_step_mv"] == pytest.approx(220 * (1 - 0.04), rel=1e-3)
    assert result["rect_fit_residual_mv"] < 0.01


def test_rectifier_gain_doubled_and_inverted():
    time, pon, traces = rectifier_record(gain=44.0)
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_gain_v_per_v2"] == pytest.approx(44.0, rel=1e-3)
    assert result["rect_leak"] == pytest.approx(0.2, abs=1e-3)
    time, pon, traces = rectifier_record(gain=-22.0, residue=-0.004)
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_gain_v_per_v2"] == pytest.approx(-22.0, rel=1e-3)
    assert result["rect_residue_v"] == pytest.approx(-0.004, abs=1e-5)
    assert result["rect_step_mv"] < 0


def test_rectifier_slow_pole_keeps_the_final_step():
    time, pon, traces = rectifier_record(tau=12e-9)
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_tau_ns"] == pytest.approx(12.0, rel=0.02)
    assert result["rect_gain_v_per_v2"] == pytest.approx(22.0, rel=1e-3)
    assert result["rect_residue_v"] == pytest.approx(0.004, abs=1e-5)


def test_rectifier_without_leak():
    time, pon, traces = rectifier_record(leak=0.0)
    assert model_fit.rectifier(time, pon, traces, HIGH)["rect_leak"] == pytest.approx(0.0, abs=1e-3)


def test_rectifier_needs_quiet_trace():
    time, pon, traces = rectifier_record()
    del traces[0.0]
    with pytest.raises(MeasureError):
        model_fit.rectifier(time, pon, traces, HIGH)


def test_rectifier_without_power_up_fails():
    time, _, traces = rectifier_record()
    with pytest.raises(MeasureError):
        model_fit.rectifier(time, np.zeros_like(time), traces, HIGH)


def test_rectifier_garbled_trace_fails():
    time, pon, traces = rectifier_record()
    traces[0.1] = traces[0.1].copy()
    traces[0.1][900] = np.nan
    with pytest.raises(MeasureError):
        model_fit.rectifier(time, pon, traces, HIGH)


def test_rectifier_zero_phase_above_the_full_level_fails():
    time, pon, traces = rectifier_record(leak=1.2)
    with pytest.raises(MeasureError):
        model_fit.rectifier(time, pon, traces, HIGH)


WAKE = 250e-9


RECT_TAU = 12e-9


def replica_record(offset, slope, tau=13e-9, idle=1.7, residue=0.004, codes=(8, 0, 15)):
    """Wakes every 250 ns from 100 ns. After the short opens, the gates approach the ladder's differential with
    one pole, and THR follows its square through the rectifier's pole."""
    time = np.arange(0, 100e-9 + WAKE * len(codes), STEP)
    edges = []
    quiet = np.full_like(time, 0.05)
    thr = quiet.copy()
    for number, code in enumerate(codes):
        on = 100e-9 + WAKE * number
        edges += [on, on + 130e-9]
        window = (time >= on) & (time < on + WAKE)
        quiet[window] = zeroed_wake(time[window], on, 0.05, 1.6, 1.6 + residue, 0.5e-9, 1e-9)
        after = time[window] - on - model_fit.RELEASE_DELAY
        gates = 1 - np.exp(-np.clip(after, 0, None) / tau)
        level = np.zeros_like(after)
        for index in range(1, after.size):
            level[index] = level[index - 1] + (gates[index] ** 2 - level[index - 1]) * (1 - math.exp(-STEP / RECT_TAU))
        thr[window] = quiet[window] + idle - 1.6 + (offset + slope * code) * level
    return time, logic(time, edges), quiet, thr


def test_replica_known_answer():
    time, pon, quiet, thr = replica_record(0.03, 0.005)
    result = model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)
    assert result["ladder_offset_v"] == pytest.approx(0.03, abs=2e-5)
    assert result["ladder_slope_v"] == pytest.approx(0.005, abs=2e-6)
    assert result["replica_tau_ns"] == pytest.approx(13.0, rel=0.02)
    assert result["replica_idle_v"] == pytest.approx(1.7, abs=1e-4)


def test_replica_slow_gates_and_inverted_slope():
    time, pon, quiet, thr = replica_record(0.1, -0.005, tau=26e-9)
    result = model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)
    assert result["ladder_slope_v"] == pytest.approx(-0.005, rel=2e-3)
    assert result["ladder_offset_v"] == pytest.approx(0.1, rel=2e-3)
    assert result["replica_tau_ns"] == pytest.approx(26.0, rel=0.02)


def test_replica_drift_shared_with_env_is_left_out():
    time, pon, quiet, thr = replica_record(0.03, 0.005, residue=-0.02)
    result = model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)
    assert result["ladder_offset_v"] == pytest.approx(0.03, abs=2e-5)


def test_replica_missing_wake_fails():
    time, pon, quiet, thr = replica_record(0.03, 0.005, codes=(8, 0))
    with pytest.raises(MeasureError):
        model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)


def test_replica_that_never_moves_fails():
    time, pon, quiet, thr = replica_record(0.0, 0.0)
    with pytest.raises(MeasureError):
        model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)


def test_replica_garbled_trace_fails():
    time, pon, quiet, thr = replica_record(0.03, 0.005)
    thr[3000] = np.nan
    with pytest.raises(MeasureError):
        model_fit.replica(time, pon, quiet, thr, (8, 0, 15), HIGH, RECT_TAU)


def store_record(gain, mid=1.8, step=0.2):
    time = np.arange(0, 250e-9, STEP)
    on = 50e-9
    source = zeroed_wake(time, on, 0.05, 1.6, 1.6 + step, 0.5e-9, 2e-9)
    clamp_open = on + model_fit.CLAMP_DELAY
    reference = np.interp(clamp_open, time, source)
    stored = np.where(time < clamp_open, mid, mid + gain * (source - reference))
    return time, logic(time, [on]), source, stored


def test_store_known_answer():
    time, pon, source, stored = store_record(0.8)
    result = model_fit.store(time, pon, source, stored, HIGH)
    assert result["store_gain"] == pytest.approx(0.8, rel=1e-6)
    assert result["store_mid_v"] == pytest.approx(1.8, abs=1e-6)


def test_store_halved_and_inverted():
    time, pon, source, stored = store_record(0.4)
    assert model_fit.store(time, pon, source, stored, HIGH)["store_gain"] == pytest.approx(0.4, rel=1e-6)
    time, pon, source, stored = store_record(0.8, step=-0.2)
    assert model_fit.store(time, pon, source, stored, HIGH)["store_gain"] == pytest.approx(0.8, rel=1e-6)
    time, pon, source, stored = store_record(-0.8)
    assert model_fit.store(time, pon, source, stored, HIGH)["store_gain"] == pytest.approx(-0.8, rel=1e-6)


def test_store_without_a_step_fails():
    time, pon, source, stored = store_record(0.8, step=0.0)
    with pytest.raises(MeasureError):
        model_fit.store(time, pon, source, stored, HIGH)


def test_store_garbled_trace_fails():
    time, pon, source, stored = store_record(0.8)
    stored[1200] = np.inf
    with pytest.raises(MeasureError):
        model_fit.store(time, pon, source, stored, HIGH)


def follower_record(slew, tau, offset, falling=None):
    """Steps from 1.4 to 2.2 V at 20 ns and back at 80 ns, slew-limited, then settling with tau.

    falling gives the second edge its own slew and tau.
    """
    time = np.arange(0, 140e-9, 20e-12)
    source = np.where((time >= 20e-9) & (time < 80e-9), 2.2, 1.4)
    held = np.empty_like(time)
    held[0] = 1.4 + offset
    for index in range(1, time.size):
        dt = time[index] - time[index - 1]
        rate, constant = falling if falling and time[index] >= 80e-9 else (slew, tau)
        target = source[index] + offset
        step = (target - held[index - 1]) * (1 - math.exp(-dt / constant))
        held[index] = held[index - 1] + float(np.clip(step, -rate * dt, rate * dt))
    return time, source, held


def test_follower_known_answer():
    time, source, held = follower_record(slew=50e6, tau=4e-9, offset=-0.5e-3)
    result = model_fit.follower(time, source, held, (20e-9, 80e-9))
    assert result["follower_slew_v_per_ns"] == pytest.approx(0.05, rel=0.02)
    assert result["follower_tau_ns"] == pytest.approx(4.0, rel=0.05)
    assert result["follower_offset_v"] == pytest.approx(-0.5e-3, abs=0.05e-3)


def test_follower_slower_edge_and_sign():
    time, source, held = follower_record(slew=100e6, tau=2e-9, offset=1e-3)
    result = model_fit.follower(time, source, held, (20e-9, 80e-9))
    assert result["follower_slew_v_per_ns"] == pytest.approx(0.1, rel=0.02)
    assert result["follower_tau_ns"] == pytest.approx(2.0, rel=0.05)
    assert result["follower_offset_v"] == pytest.approx(1e-3, abs=0.05e-3)


def test_follower_worse_edge_in_either_order():
    for rising, falling in (((50e6, 2e-9), (100e6, 4e-9)), ((100e6, 4e-9), (50e6, 2e-9))):
        time, source, held = follower_record(*rising, offset=0.0, falling=falling)
        result = model_fit.follower(time, source, held, (20e-9, 80e-9))
        assert result["follower_slew_v_per_ns"] == pytest.approx(0.05, rel=0.02)
        assert result["follower_tau_ns"] == pytest.approx(4.0, rel=0.05)


def test_follower_that_never_moves_fails():
    time, source, _ = follower_record(slew=50e6, tau=4e-9, offset=0)
    with pytest.raises(MeasureError):
        model_fit.follower(time, source, np.full_like(time, 1.4), (20e-9, 80e-9))


def latch_times(offset, decide=1.8e-9, tau=0.15e-9, skew=0.0):
    return {
        difference: decide + tau * math.log(1e-3 / abs(difference - offset)) + skew * math.copysign(1, difference)
        for difference in (1e-3, -1e-3, 10e-3, -10e-3)
    }


def test_latch_known_answer():
    result = model_fit.latch(latch_times(0.3e-3))
    assert result["latch_offset_v"] == pytest.approx(0.3e-3, abs=1e-6)
    assert result["latch_decide_ns"] == pytest.approx(1.8, abs=1e-3)
    assert result["latch_tau_ns"] == pytest.approx(0.15, rel=0.01)


def test_latch_offset_sign_and_edge_skew():
    result = model_fit.latch(latch_times(-0.3e-3, skew=0.08e-9))
    assert result["latch_offset_v"] == pytest.approx(-0.3e-3, abs=1e-6)
    result = model_fit.latch(latch_times(0.0, skew=0.08e-9))
    assert result["latch_offset_v"] == pytest.approx(0.0, abs=1e-6)


def test_latch_missing_case_fails():
    times = latch_times(0.0)
    del times[-10e-3]
    with pytest.raises(MeasureError):
        model_fit.latch(times)


def test_latch_garbled_times_fail():
    times = latch_times(0.0)
    times[1e-3] = float("nan")
    with pytest.raises(MeasureError):
        model_fit.latch(times)
    times = latch_times(0.0)
    times[1e-3], times[10e-3] = times[10e-3], times[1e-3]
    with pytest.raises(MeasureError):
        model_fit.latch(times)


def test_delay_known_answer_and_order():
    time = np.arange(0, 50e-9, 10e-12)
    first = logic(time, [10e-9], high=1.2)
    second = logic(time, [11.7e-9])
    assert model_fit.delay(time, first, second, 0.6, 1.65, 1) == pytest.approx(1.7e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        model_fit.delay(time, second, first, 1.65, 0.6, 1, 5e-9)

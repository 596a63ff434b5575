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


def rectifier_record(idle=1.62, gain=22.0, tau=5e-9, off=0.05):
    time = np.arange(0, 200e-9, STEP)
    on = 50e-9
    pon = logic(time, [on])
    traces = {amplitude: settled(time, on, off, idle + gain * amplitude**2, tau) for amplitude in (0.0, 0.03, 0.1)}
    return time, pon, traces


def test_rectifier_known_answer():
    time, pon, traces = rectifier_record()
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_idle_v"] == pytest.approx(1.62, abs=1e-3)
    assert result["rect_gain_v_per_v2"] == pytest.approx(22.0, rel=0.01)
    assert result["rect_tau_ns"] == pytest.approx(5.0, abs=0.2)
    assert result["rect_off_v"] == pytest.approx(0.05, abs=1e-3)
    assert result["rect_step_mv"] == pytest.approx(220, rel=0.01)
    assert result["rect_fit_residual_mv"] < 1


def test_rectifier_gain_doubled_and_inverted():
    time, pon, traces = rectifier_record(gain=44.0)
    assert model_fit.rectifier(time, pon, traces, HIGH)["rect_gain_v_per_v2"] == pytest.approx(44.0, rel=0.01)
    time, pon, traces = rectifier_record(gain=-22.0)
    result = model_fit.rectifier(time, pon, traces, HIGH)
    assert result["rect_gain_v_per_v2"] == pytest.approx(-22.0, rel=0.01)
    assert result["rect_step_mv"] < 0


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


def ladder_record(offset, slope, codes=(8, 0, 15)):
    time = np.arange(0, 700e-9, STEP)
    edges = []
    for number in range(len(codes)):
        edges += [100e-9 + 200e-9 * number, 180e-9 + 200e-9 * number]
    pon = logic(time, edges)
    quiet = np.full_like(time, 1.6)
    thr = quiet.copy()
    for number, code in enumerate(codes):
        window = (time > 100e-9 + 200e-9 * number) & (time < 200e-9 + 200e-9 * number)
        thr[window] += offset + slope * code
    return time, pon, quiet, thr


def test_ladder_known_answer():
    time, pon, quiet, thr = ladder_record(0.03, 0.005)
    result = model_fit.ladder(time, pon, quiet, thr, (8, 0, 15), HIGH)
    assert result["ladder_offset_v"] == pytest.approx(0.03, abs=1e-5)
    assert result["ladder_slope_v"] == pytest.approx(0.005, abs=1e-6)


def test_ladder_inverted_slope():
    time, pon, quiet, thr = ladder_record(0.1, -0.005)
    assert model_fit.ladder(time, pon, quiet, thr, (8, 0, 15), HIGH)["ladder_slope_v"] == pytest.approx(-0.005, abs=1e-6)


def test_ladder_missing_wake_fails():
    time, pon, quiet, thr = ladder_record(0.03, 0.005, codes=(8, 0))
    with pytest.raises(MeasureError):
        model_fit.ladder(time, pon, quiet, thr, (8, 0, 15), HIGH)


def follower_record(slew, tau, offset):
    """Steps from 1.4 to 2.2 V at 20 ns and back at 80 ns, slew-limited, then settling with tau."""
    time = np.arange(0, 140e-9, 20e-12)
    source = np.where((time >= 20e-9) & (time < 80e-9), 2.2, 1.4)
    held = np.empty_like(time)
    held[0] = 1.4 + offset
    for index in range(1, time.size):
        dt = time[index] - time[index - 1]
        target = source[index] + offset
        step = (target - held[index - 1]) * (1 - math.exp(-dt / tau))
        held[index] = held[index - 1] + float(np.clip(step, -slew * dt, slew * dt))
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

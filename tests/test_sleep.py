import numpy as np
import pytest

from measure import sleep
from measure.waveform import MeasureError
from tests.test_wakeup import HIGH, STEP, pulse


def record(decisions=(1, 0), margins=(0.07, -0.02), enables=(1008e-9,)):
    """Both copies' columns for one wake per enable time, each deciding as given."""
    time = np.arange(0, enables[-1] + 200e-9, STEP)
    table = {name: np.zeros_like(time) for name in sleep.COLUMNS}
    table["time"] = time
    for enable in enables:
        valid = enable + 130e-9
        hold = valid - 25e-9
        table["en"] += pulse(time, enable, valid + 30e-9)
        table["valid"] += pulse(time, valid, valid + 31e-9)
        table["track"] += pulse(time, enable + 8e-9, hold)
        table["zero"] += pulse(time, enable + 8e-9, enable + 50e-9)
        window = (time > enable - 30e-9) & (time < enable + 125e-9)
        table["amp_100"][window] = 0.1
        table["amp_30"][window] = 0.03
        for amplitude, decision, margin in zip(("100", "30"), decisions, margins):
            table[f"det_{amplitude}"] += pulse(time, valid - 3e-9, valid + 60e-9, HIGH * decision)
            table[f"margin_{amplitude}"][(time > hold) & (time < valid)] = margin
    return table


def test_each_copy_judged_on_its_own():
    result = sleep.figures(record(), HIGH)
    assert result["det_100"] == 1
    assert result["det_30"] == 0
    assert result["margin_100_mv"] == pytest.approx(70.0)
    assert result["margin_30_mv"] == pytest.approx(-20.0)


def test_failing_decisions_are_reported():
    result = sleep.figures(record(decisions=(0, 1), margins=(-0.002, 0.001)), HIGH)
    assert result["det_100"] == 0
    assert result["det_30"] == 1


def test_more_than_one_wake_fails():
    with pytest.raises(MeasureError):
        sleep.figures(record(enables=(1008e-9, 1400e-9)), HIGH)


def test_transient_op_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        sleep.steady_start(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        sleep.steady_start(tmp_path / "run.log")


def test_newton_operating_point_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    sleep.steady_start(log)

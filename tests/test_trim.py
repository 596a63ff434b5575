import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches/trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HIGH = 1.2
STEP = 0.1e-9
EDGE = 0.2e-9


def pulse(time, start, stop, high=HIGH):
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((time - stop) / EDGE + 0.5, 0, 1)
    return high * (rise - fall)


def record(decisions, codes, margins=None):
    """A record of the deck's schedule, one (detect, quiet) pair of decisions a step."""
    times = bench.wake_times()[:1 + 2 * len(decisions)]
    levels = [0] + [level for pair in decisions for level in pair]
    margins = [-0.03] + (margins or [0.02 if level else -0.02 for level in levels[1:]])
    time = np.arange(0, times[-1] + bench.READ + 10e-9, STEP)
    table = {name: np.zeros_like(time) for name in bench.COLUMNS}
    table["time"] = time
    amplitudes = [0] + [bench.DETECT, bench.QUIET] * len(decisions)
    for enable, level, amplitude, margin in zip(times, levels, amplitudes, margins):
        valid = enable + 137e-9
        hold = enable + 117e-9
        table["en"] += pulse(time, enable, enable + bench.ENABLE)
        table["valid"] += pulse(time, valid, enable + bench.ENABLE + 7e-9)
        table["det"] += pulse(time, valid, enable + bench.ENABLE + 7e-9, HIGH * level)
        table["track"] += pulse(time, enable + 7e-9, hold)
        table["zero"] += pulse(time, enable + 7e-9, enable + 57e-9)
        if amplitude:
            table["amp"][(time > enable - bench.LEAD) & (time < enable + bench.TAIL)] = amplitude
        table["margin"][(time > hold) & (time < enable + bench.ENABLE)] = margin
    return pins(table, codes)


def pins(table, codes):
    """TRIM pin levels for the given codes, set 200 ns after each step's 30 mVppd wake."""
    time = table["time"]
    changes = [0.0] + [bench.FIRST + bench.PAIR * step + 2 * bench.SLEEP + bench.CHANGE for step in range(len(codes) - 1)]
    for start, code in zip(changes, codes):
        for bit in (3, 2, 1, 0):
            table[f"trim{bit}"][time >= start] = HIGH * (code >> bit & 1)
    return table


def trail(decisions, codes):
    lines = [f"trim step {step} code {code} detect {detect} quiet {quiet}"
             for step, (code, (detect, quiet)) in enumerate(zip(codes, decisions))]
    return "\n".join(lines + ["trim search done"]) + "\n"


def test_bisection_walks_down_to_code_zero():
    codes, found = bench.bisect([(0, 0)] * 5)
    assert codes == [8, 4, 2, 1, 0]
    assert not found


def test_bisection_walks_up_to_code_fifteen():
    codes, found = bench.bisect([(1, 1)] * 5)
    assert codes == [8, 12, 14, 15]
    assert not found


def test_bisection_stops_at_the_first_code_that_works():
    assert bench.bisect([(0, 0), (1, 0), (1, 1)]) == ([8, 4], True)
    assert bench.bisect([(1, 1), (0, 0), (1, 0)]) == ([8, 12, 10], True)


def test_both_decisions_wrong_ends_the_search():
    assert bench.bisect([(0, 1), (1, 0)]) == ([8], False)


def test_figures_of_a_found_code():
    decisions = [(1, 1), (0, 0), (1, 0)]
    table = record(decisions, [8, 12, 10], margins=[0.05, 0.01, -0.004, -0.04, 0.012, -0.031])
    values, steps, _ = bench.figures(table, trail(decisions, [8, 12, 10]), HIGH)
    assert values["det_60"] == 1
    assert values["code"] == 10
    assert values["steps"] == 3
    assert values["margin_60_mv"] == pytest.approx(12, abs=0.1)
    assert values["margin_30_mv"] == pytest.approx(-31, abs=0.1)


def test_a_search_that_finds_nothing_gives_zero():
    decisions = [(0, 0)] * 5
    values, _, _ = bench.figures(record(decisions, [8, 4, 2, 1, 0]), trail(decisions, [8, 4, 2, 1, 0]), HIGH)
    assert values["det_60"] == 0
    assert values["code"] == 0


def test_an_unfinished_trail_fails():
    decisions = [(0, 0), (1, 0)]
    log = trail(decisions, [8, 4]).replace("trim search done\n", "")
    with pytest.raises(MeasureError):
        bench.figures(record(decisions, [8, 4]), log, HIGH)


def test_a_decision_that_differs_from_the_record_fails():
    decisions = [(0, 0), (1, 0)]
    with pytest.raises(MeasureError):
        bench.figures(record(decisions, [8, 4]), trail([(0, 0), (1, 1)], [8, 4]), HIGH)


def test_codes_off_the_bisection_fail():
    decisions = [(0, 0), (1, 0)]
    with pytest.raises(MeasureError):
        bench.figures(record(decisions, [8, 5]), trail(decisions, [8, 5]), HIGH)


def test_a_missing_wake_fails():
    decisions = [(0, 0), (1, 0)]
    with pytest.raises(MeasureError):
        bench.figures(record(decisions[:1], [8]), trail(decisions, [8, 4]), HIGH)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "trim.txt", bench.COLUMNS)


def test_the_deck_holds_every_wake_and_stop():
    text = bench.deck_text("header.spice", "cells.spice", "sequencer.inc", "trim.txt", HIGH)
    assert text.count("stop when time") == bench.STEPS - 1
    assert text.count("PULSE(") == 1 + 2 * bench.STEPS
    assert "0.06 " in text and "0.03 " in text


def test_a_burst_in_the_settling_wake_fails():
    decisions = [(0, 0), (1, 0)]
    table = record(decisions, [8, 4])
    table["amp"][table["time"] < bench.FIRST + 50e-9] = bench.QUIET
    with pytest.raises(MeasureError):
        bench.figures(table, trail(decisions, [8, 4]), HIGH)


def test_pins_that_do_not_hold_the_code_fail():
    decisions = [(0, 0), (1, 0)]
    with pytest.raises(MeasureError):
        bench.figures(record(decisions, [8, 5]), trail(decisions, [8, 4]), HIGH)

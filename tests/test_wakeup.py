import numpy as np
import pytest

from measure import wakeup
from measure.waveform import MeasureError, read_table

HIGH = 1.2
STEP = 0.05e-9
EDGE = 0.2e-9


def pulse(time, start, stop, high=HIGH):
    """A logic pulse with linear edges of EDGE, rising at start and falling at stop."""
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((time - stop) / EDGE + 0.5, 0, 1)
    return high * (rise - fall)


def record(cases, length=None):
    """cases: (enable time, wake delay, decision, amplitude, vg at the hold, gate common-mode difference[, held margin])."""
    length = length or cases[-1][0] + 400e-9
    time = np.arange(0, length, STEP)
    table = {name: np.zeros_like(time) for name in wakeup.COLUMNS}
    table["time"] = time
    table["vg"] = np.full_like(time, 2.5)
    for enable, delay, decision, amplitude, vg, cm, *held in cases:
        valid = enable + delay
        hold = enable + delay - 25e-9
        table["en"] += pulse(time, enable, valid + 30e-9)
        table["valid"] += pulse(time, valid, valid + 31e-9)
        table["det"] += pulse(time, valid, valid + 31e-9, HIGH * decision)
        table["track"] += pulse(time, enable + 8e-9, hold)
        table["zero"] += pulse(time, enable + 8e-9, enable + 30e-9)
        window = (time > enable - 50e-9) & (time < valid + 60e-9)
        table["amp"][window] = amplitude
        near = np.abs(time - hold) < 3e-9
        table["vg"][near] = vg
        table["gate_cm_diff"][near] = cm
        table["margin"][(time > hold) & (time < valid)] = held[0] if held else (0.1 if decision else -0.05)
    return table


def write(path, table, columns=wakeup.COLUMNS):
    rows = np.column_stack([table[name] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_known_delays_and_decisions():
    table = record([(100e-9, 92e-9, 1, 0.1, 2.5, 0), (500e-9, 87.5e-9, 0, 0.03, 2.5, 0)])
    result = wakeup.figures(table, HIGH)
    assert result["wake_ns"] == pytest.approx(92.0, abs=0.05)
    assert result["det_100"] == 1
    assert result["det_30"] == 0
    assert result["wakes"] == 2


@pytest.mark.parametrize("delays", [(90e-9, 120e-9), (120e-9, 90e-9)])
def test_worst_delay_in_both_orders(delays):
    table = record([(100e-9, delays[0], 1, 0.1, 2.5, 0), (600e-9, delays[1], 0, 0.03, 2.5, 0)])
    assert wakeup.figures(table, HIGH)["wake_ns"] == pytest.approx(120.0, abs=0.05)


@pytest.mark.parametrize("decisions", [(1, 0), (0, 1)])
def test_a_missed_strong_wake_is_found_in_both_orders(decisions):
    table = record([(100e-9, 90e-9, decisions[0], 0.1, 2.5, 0), (500e-9, 90e-9, decisions[1], 0.1, 2.5, 0),
                    (900e-9, 90e-9, 0, 0.03, 2.5, 0)])
    assert wakeup.figures(table, HIGH)["det_100"] == 0


@pytest.mark.parametrize("decisions", [(1, 0), (0, 1)])
def test_a_false_weak_wake_is_found_in_both_orders(decisions):
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, decisions[0], 0.03, 2.5, 0),
                    (900e-9, 90e-9, decisions[1], 0.03, 2.5, 0)])
    assert wakeup.figures(table, HIGH)["det_30"] == 1


@pytest.mark.parametrize("order", [(0.05e-3, -0.2e-3), (-0.2e-3, 0.05e-3)])
def test_hold_time_figures_take_the_largest_magnitude(order):
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5 + 0.3e-3, order[0]), (500e-9, 90e-9, 0, 0.03, 2.5 - 0.1e-3, order[1])])
    result = wakeup.figures(table, HIGH)
    assert result["gate_cm_move_mv"] == pytest.approx(0.2, abs=1e-6)
    assert result["vg_move_mv"] == pytest.approx(0.3, abs=1e-6)
    assert result["vg_spread_mv"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("margins", [(0.12, 0.15), (0.15, 0.12)])
def test_margins_take_the_worst_wake_in_both_orders(margins):
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0, margins[0]), (500e-9, 90e-9, 1, 0.1, 2.5, 0, margins[1]),
                    (900e-9, 90e-9, 0, 0.03, 2.5, 0, -0.07 + margins[0] / 10), (1300e-9, 90e-9, 0, 0.03, 2.5, 0, -0.07 + margins[1] / 10)])
    result = wakeup.figures(table, HIGH)
    assert result["margin_100_mv"] == pytest.approx(120.0, abs=1e-6)
    assert result["margin_30_mv"] == pytest.approx(-55.0, abs=1e-6)


def test_movement_is_counted_from_the_end_of_the_zero_phase():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5 + 0.3e-3, 0.2e-3), (500e-9, 90e-9, 0, 0.03, 2.5, 0)])
    time = table["time"]
    zero_phase = (time > 100e-9) & (time < 131e-9)
    table["vg"][zero_phase] = 2.5 + 0.3e-3
    table["gate_cm_diff"][zero_phase] = 0.25e-3
    result = wakeup.figures(table, HIGH)
    assert result["vg_move_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["gate_cm_move_mv"] == pytest.approx(0.05, abs=1e-6)


def test_a_wake_without_a_zero_phase_fails():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0)])
    table["zero"][table["time"] > 400e-9] = 0
    with pytest.raises(MeasureError, match="zero phase"):
        wakeup.figures(table, HIGH)


def test_margin_is_read_after_the_hold_opens():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0, 0.2), (500e-9, 90e-9, 0, 0.03, 2.5, 0, -0.06)])
    table["margin"][table["time"] < 166e-9] = -1.0
    assert wakeup.figures(table, HIGH)["margin_100_mv"] == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("decision", [0, 1])
def test_a_weak_wake_after_an_overload_is_judged_apart(decision):
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0),
                    (900e-9, 90e-9, 1, 1.0, 2.5, 0, 0.9), (1300e-9, 90e-9, decision, 0.03, 2.5, 0, 0.02 if decision else -0.03)])
    result = wakeup.figures(table, HIGH)
    assert result["det_30"] == 0
    assert result["det_overload"] == 1
    assert result["det_30_after_overload"] == decision
    assert result["margin_30_after_overload_mv"] == pytest.approx(20.0 if decision else -30.0, abs=1e-6)


def test_an_overload_record_needs_no_plain_weak_wake():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 1, 1.0, 2.5, 0, 0.9), (900e-9, 90e-9, 1, 0.03, 2.5, 0, 0.01)])
    result = wakeup.figures(table, HIGH)
    assert "det_30" not in result
    assert result["det_30_after_overload"] == 1


def test_a_missed_overload_wake_is_found():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 0, 1.0, 2.5, 0, -0.01), (900e-9, 90e-9, 0, 0.03, 2.5, 0)])
    assert wakeup.figures(table, HIGH)["det_overload"] == 0


def test_an_overload_without_a_weak_wake_after_it_fails():
    table = record([(100e-9, 90e-9, 1, 1.0, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0), (900e-9, 90e-9, 1, 1.0, 2.5, 0),
                    (1300e-9, 90e-9, 1, 0.1, 2.5, 0)])
    with pytest.raises(MeasureError, match="overload"):
        wakeup.figures(table, HIGH)


def test_valid_already_high_at_enable_fails():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0)])
    table["valid"] = np.maximum(table["valid"], pulse(table["time"], 80e-9, 150e-9))
    with pytest.raises(MeasureError, match="already high"):
        wakeup.figures(table, HIGH)


def test_a_wake_without_valid_fails():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0)])
    table["valid"][table["time"] > 400e-9] = 0
    with pytest.raises(MeasureError, match="no VALID"):
        wakeup.figures(table, HIGH)


def test_record_with_one_amplitude_only_fails():
    table = record([(100e-9, 90e-9, 1, 0.1, 2.5, 0), (500e-9, 90e-9, 1, 0.1, 2.5, 0)])
    with pytest.raises(MeasureError, match="both burst amplitudes"):
        wakeup.figures(table, HIGH)


def test_an_amplitude_between_the_classes_fails():
    table = record([(100e-9, 90e-9, 1, 0.055, 2.5, 0), (500e-9, 90e-9, 0, 0.03, 2.5, 0)])
    with pytest.raises(MeasureError, match="neither"):
        wakeup.figures(table, HIGH)


def test_file_round_trip(tmp_path):
    table = record([(100e-9, 92e-9, 1, 0.1, 2.5, 0), (500e-9, 87.5e-9, 0, 0.03, 2.5, 0)])
    write(tmp_path / "chain.txt", table)
    back = read_table(tmp_path / "chain.txt", wakeup.COLUMNS)
    assert wakeup.figures(back, HIGH)["wake_ns"] == pytest.approx(92.0, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "nan", "column"])
def test_broken_records_fail(tmp_path, monkeypatch, capsys, damage):
    table = record([(100e-9, 92e-9, 1, 0.1, 2.5, 0), (500e-9, 87.5e-9, 0, 0.03, 2.5, 0)])
    path = tmp_path / "chain.txt"
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        write(path, table)
        text = path.read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        path.write_text("\n".join(text))
    elif damage == "nan":
        table["valid"][30] = np.nan
        write(path, table)
    elif damage == "column":
        write(path, table, columns=[name for name in wakeup.COLUMNS if name != "det"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert wakeup.main() == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "chain.txt", record([(100e-9, 92e-9, 1, 0.1, 2.5, 0), (500e-9, 87.5e-9, 0, 0.03, 2.5, 0)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert wakeup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_ns"]) == pytest.approx(92.0, abs=0.05)
    assert printed["det_100"] == "1" and printed["det_30"] == "0"


def test_main_without_supply_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert wakeup.main() == 1

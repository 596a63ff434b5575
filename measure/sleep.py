"""Figures of benches/sleep.sp: one wake of each copy of the IP from the steady power-down state."""
import sys

from measure.waveform import MeasureError, post
from measure.wakeup import wakes

COLUMNS = ("time", "en", "valid", "track", "zero", "amp_100", "amp_30", "det_100", "det_30", "margin_100", "margin_30")


def figures(table, logic_high):
    result = {}
    for amplitude in ("100", "30"):
        copy = {name: table[name] for name in ("time", "en", "valid", "track", "zero")}
        copy.update(amp=table[f"amp_{amplitude}"], det=table[f"det_{amplitude}"], margin=table[f"margin_{amplitude}"])
        found = wakes(copy, logic_high)
        if len(found) != 1:
            raise MeasureError(f"the record holds {len(found)} wakes, not one")
        result[f"det_{amplitude}"] = found[0].decision
        result[f"margin_{amplitude}_mv"] = found[0].margin * 1e3
        result["wake_ns"] = found[0].delay * 1e9
    return result


def steady_start(log):
    """The record starts from the DC operating point only where Newton found it; ngspice's fallback, a
    transient op, stops long before the 20 pF VG node and the leaky floating nodes settle."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("the operating point was found by a transient op, which is not the steady power-down state")


def main(record="sleep.txt"):
    return post(record, COLUMNS, figures, lambda folder: steady_start(folder / "run.log"))


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

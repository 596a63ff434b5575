import sys
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings, post, sample

COLUMNS = ("time", "en", "valid", "det", "track", "zero", "amp", "vg", "gate_cm_diff", "margin")

# burst amplitude classes in volts peak-to-peak differential
STRONG = (0.065, 0.2)
WEAK = (0.0, 0.045)
OVERLOAD = (0.5, 2.5)

# the held difference is read after the hold switches' charge has landed and before STROBE fires
MARGIN_DELAY = 4e-9


@dataclass
class Wake:
    enable: float
    valid: float
    release: float
    hold: float
    amplitude: float
    decision: int
    margin: float

    @property
    def delay(self):
        return self.valid - self.enable


def wakes(table, logic_high):
    """Each rising edge of EN, paired with the VALID edge that ends it, the ZERO edge that ends its zero phase
    and the TRACK edge that opens the hold."""
    time = table["time"]
    level = logic_high / 2
    enables = crossings(time, table["en"], level, 1)
    if enables.size == 0:
        raise MeasureError("EN never rises")
    valids = crossings(time, table["valid"], level, 1)
    valid_falls = crossings(time, table["valid"], level, -1)
    holds = crossings(time, table["track"], level, -1)
    releases = crossings(time, table["zero"], level, -1)
    found = []
    for number, enable in enumerate(enables):
        end = enables[number + 1] if number + 1 < enables.size else time[-1]
        if sample(time, table["valid"], enable)[0] > level:
            raise MeasureError(f"VALID is already high when EN rises at {enable * 1e9:.1f} ns")
        valid = valids[(valids > enable) & (valids < end)]
        if valid.size == 0:
            raise MeasureError(f"no VALID after EN rises at {enable * 1e9:.1f} ns")
        hold = holds[(holds > enable) & (holds < valid[0])]
        if hold.size == 0:
            raise MeasureError(f"the hold never opens in the wake at {enable * 1e9:.1f} ns")
        release = releases[(releases > enable) & (releases < hold[0])]
        if release.size == 0:
            raise MeasureError(f"the zero phase never ends before the hold in the wake at {enable * 1e9:.1f} ns")
        fall = valid_falls[valid_falls > valid[0]]
        settled = (valid[0] + (fall[0] if fall.size else time[-1])) / 2
        decision = sample(time, table["det"], settled)[0]
        margin = sample(time, table["margin"], hold[0] + MARGIN_DELAY)[0]
        found.append(Wake(enable, valid[0], release[0], hold[0], sample(time, table["amp"], enable)[0], int(decision > level), margin))
    return found


def classify(amplitude):
    if STRONG[0] <= amplitude <= STRONG[1]:
        return "strong"
    if WEAK[0] <= amplitude <= WEAK[1]:
        return "weak"
    if OVERLOAD[0] <= amplitude <= OVERLOAD[1]:
        return "overload"
    raise MeasureError(f"a burst of {amplitude * 1e3:.1f} mVppd is neither the strong, the weak nor the overload case")


def figures(table, logic_high):
    found = wakes(table, logic_high)
    kinds = [classify(wake.amplitude) for wake in found]

    # a weak wake right after an overload is judged on its own
    recovering = [number for number in range(1, len(found)) if kinds[number - 1] == "overload" and kinds[number] == "weak"]
    strong = [wake for wake, kind in zip(found, kinds) if kind == "strong"]
    weak = [wake for number, (wake, kind) in enumerate(zip(found, kinds)) if kind == "weak" and number not in recovering]
    if not strong or not (weak or recovering):
        raise MeasureError("the record needs wakes at both burst amplitudes")
    if kinds.count("overload") > len(recovering):
        raise MeasureError("an overload wake is not followed by a weak wake")

    time = table["time"]
    holds = np.array([wake.hold for wake in found])
    releases = np.array([wake.release for wake in found])
    vg_at_hold = sample(time, table["vg"], holds)

    # what moves between the end of the zero phase and the hold reaches the decision
    def moved(column):
        return np.max(np.abs(sample(time, table[column], holds) - sample(time, table[column], releases))) * 1e3

    result = {
        "det_100": min(wake.decision for wake in strong),
        "margin_100_mv": min(wake.margin for wake in strong) * 1e3,
        "wake_ns": max(wake.delay for wake in found) * 1e9,
        "wakes": len(found),
        "gate_cm_move_mv": moved("gate_cm_diff"),
        "vg_move_mv": moved("vg"),
        "vg_spread_mv": (vg_at_hold.max() - vg_at_hold.min()) * 1e3,
    }
    if weak:
        result["det_30"] = max(wake.decision for wake in weak)
        result["margin_30_mv"] = max(wake.margin for wake in weak) * 1e3
    if recovering:
        result["det_overload"] = min(wake.decision for wake, kind in zip(found, kinds) if kind == "overload")
        result["det_30_after_overload"] = max(found[number].decision for number in recovering)
        result["margin_30_after_overload_mv"] = max(found[number].margin for number in recovering) * 1e3
    return result


def main(record="chain.txt"):
    return post(record, COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

# Icarus cannot be started twice in one process. After `reset` it reports "This VVP simulation has
# already run", and a renamed copy of libvvp runs on the first copy's globals, so the codes are not
# tried in runs of their own after alterparam and reset. The transient pauses after each pair of
# wakes, TRIM is moved in the sleep with alter, and the run resumes on the same sample.

import os
import re
import subprocess
import sys
from pathlib import Path

from benches.cosim import link_sequencer
from measure.wakeup import wakes
from measure.waveform import MeasureError, emit, read_table, sample

ROOT = Path.cwd()
CODES = 16
MIDSCALE = 8
# bisection reaches every one of the 16 codes in five steps
STEPS = 5
DETECT = 0.06
QUIET = 0.03
COLUMNS = ("time", "en", "valid", "det", "track", "zero", "amp", "margin", "trim3", "trim2", "trim1", "trim0")

# wake timing in seconds. The first wake is asked for inside the park and starts on its last cycle.
# It carries no burst and only settles the chain, because the first wake after the park held 15 mV
# more than the next one at 60 mVppd (code 1000, typical), and every code is judged after a sleep.
FIRST = 1168e-9
SLEEP = 470e-9
PAIR = 2 * SLEEP
READ = 155e-9
LEAD = 30e-9
TAIL = 130e-9
ENABLE = 170e-9
CHANGE = 230e-9

DECK = """Wacten trim search at 60 and 30 mVppd, one pair of wakes a code after a settling wake
.include {header}
.include {netlist}
.include {root}/spice/wacten.spice
.include {sequencer}
.include {root}/benches/fixture.inc

VEN en_src 0 PWL(0 0
{enable})

VAMP amp 0 PWL(0 0
{burst})

* clock through reset and the park, then around each later wake only
VCLK0 clk_0 0 PULSE(0 {{vddd}} 4.5n 1n 1n 4n 10n 133)
{clocks}

.control
save v(en) v(valid) v(det) v(track) v(zero) v(amp) v(xdut.env_held) v(xdut.thr_held) v(trim3) v(trim2) v(trim1) v(trim0)
{stops}
let logic = {logic}
let half = logic/2
let code = {midscale}
let low = 0
let high = {top}
let step = 0
while step < {steps}

  * trim pins for this code
  let level3 = floor(code/8)*logic
  let level2 = (floor(code/4) - 2*floor(code/8))*logic
  let level1 = (floor(code/2) - 2*floor(code/4))*logic
  let level0 = (code - 2*floor(code/2))*logic
{levels}
{alters}
  if step = 0
    tran 0.1n {stop} 0 20n uic
  else
    resume
  end

  * decisions while VALID is high
  let at_detect = {first_read} + {pair}*step
  let at_quiet = at_detect + {sleep}
  let reached = time[length(time) - 1]
  if reached < at_quiet
    echo "error: the transient stopped at $&reached s before the wakes of code $&code"
    quit 1
  end
  unlet det_detect det_quiet valid_detect valid_quiet
  meas tran det_detect find v(det) at=$&at_detect
  meas tran det_quiet find v(det) at=$&at_quiet
  meas tran valid_detect find v(valid) at=$&at_detect
  meas tran valid_quiet find v(valid) at=$&at_quiet
  if valid_detect < half
    echo "error: VALID is low when the 60 mVppd decision of code $&code is read"
    quit 1
  end
  if valid_quiet < half
    echo "error: VALID is low when the 30 mVppd decision of code $&code is read"
    quit 1
  end
  let detect = 0
  let quiet = 0
  if det_detect > half
    let detect = 1
  end
  if det_quiet > half
    let quiet = 1
  end
  echo "trim step $&step code $&code detect $&detect quiet $&quiet"
  let step = step + 1

  * a 60 mVppd miss lowers the code, a 30 mVppd detection raises it
  * (no ! in these tests, because the control language takes it for history)
  if detect - quiet > 0.5
    break
  end
  if detect < 0.5
    let high = code - 1
  end
  if quiet > 0.5
    let low = code + 1
  end
  if low > high
    break
  end
  let code = floor((low + high + 1)/2)
end

let en = v(en)
let valid = v(valid)
let det = v(det)
let track = v(track)
let zero = v(zero)
let amp = v(amp)
let margin = v(xdut.env_held) - v(xdut.thr_held)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata {record} en valid det track zero amp margin trim3 trim2 trim1 trim0
echo "trim search done"
quit 0
.endc
.end
"""

STEP_LINE = re.compile(r"^trim step (\d+) code (\d+) detect (\d+) quiet (\d+)\s*$", re.M)


def wake_times():
    """Enable times of the settling wake, then a 60 mVppd and a 30 mVppd wake for each step."""
    return [FIRST] + [FIRST + PAIR * step + SLEEP * (1 + second) for step in range(STEPS) for second in (0, 1)]


def points(pairs):
    return "\n".join("+ " + " ".join(f"{time * 1e9:.1f}n {value:.6g}" for time, value in group) for group in pairs)


def deck_text(header, netlist, sequencer, record, logic_high):
    times = wake_times()
    enable = points([((time, 0), (time + 0.1e-9, logic_high), (time + ENABLE, logic_high), (time + ENABLE + 0.1e-9, 0))
                     for time in times])
    burst = points([((time - LEAD, 0), (time - LEAD + 1e-9, amplitude), (time + TAIL, amplitude), (time + TAIL + 1e-9, 0))
                    for time, amplitude in zip(times[1:], [DETECT, QUIET] * STEPS)])
    clocks = []
    for number, time in enumerate(times[1:], start=1):
        node = "clk_src" if number == len(times) - 1 else f"clk_{number}"
        clocks.append(f"VCLK{number} {node} clk_{number - 1} PULSE(0 {{vddd}} {(time - 13.5e-9) * 1e9:.1f}n 1n 1n 4n 10n 22)")
    pauses = [FIRST + PAIR * step + 2 * SLEEP + CHANGE for step in range(STEPS - 1)]
    stops = [f"stop when time = {pause * 1e9:.1f}n" for pause in pauses]

    # Every pin source is one PWL with an edge after each pause, laid out before the run, and each
    # pause only rewrites the levels still to come. Edges added at a pause stopped the transient with
    # a timestep too small on the second change of code.
    levels, alters = [], []
    for bit in (3, 2, 1, 0):
        for later in range(STEPS):
            levels.append(f"  if step <= {later}\n    let level{bit}_{later} = level{bit}\n  end")
        corners = [f"0 $&level{bit}_0"]
        for number, pause in enumerate(pauses, start=1):
            edge = pause + 10e-9
            corners.append(f"{edge:.6g} $&level{bit}_{number - 1} {edge + 1e-9:.6g} $&level{bit}_{number}")
        alters.append(f"  alter @vt{bit}[pwl] = [ {' '.join(corners)} ]")
    return DECK.format(
        header=header, netlist=netlist, root=ROOT, sequencer=sequencer, enable=enable, burst=burst,
        clocks="\n".join(clocks), stops="\n".join(stops), levels="\n".join(levels), alters="\n".join(alters),
        logic=logic_high, midscale=MIDSCALE, top=CODES - 1, steps=STEPS, stop=f"{(times[-1] + READ + 10e-9) * 1e9:.1f}n", first_read=f"{FIRST + SLEEP + READ:.6g}",
        pair=f"{PAIR:.6g}", sleep=f"{SLEEP:.6g}", record=record)


def bisect(decisions):
    """Codes that the search tries for the given (detect, quiet) decisions, and whether it found one."""
    low, high, code = 0, CODES - 1, MIDSCALE
    codes = []
    for detect, quiet in decisions:
        codes.append(code)
        if detect and not quiet:
            return codes, True
        if not detect:
            high = code - 1
        if quiet:
            low = code + 1
        if low > high or len(codes) == STEPS:
            break
        code = (low + high + 1) // 2
    return codes, False


def pin_code(table, time, logic_high):
    levels = [sample(table["time"], table[f"trim{bit}"], time)[0] for bit in (3, 2, 1, 0)]
    return sum(8 >> number for number, level in enumerate(levels) if level > logic_high / 2)


def figures(table, log, logic_high):
    """det_60, the code and the held margins of its two wakes, checked against the deck's own trail."""
    steps = [tuple(int(word) for word in match) for match in STEP_LINE.findall(log)]
    if not steps or "trim search done" not in log:
        raise MeasureError("the search left no complete trail in the log")
    found = wakes(table, logic_high)
    if len(found) != 1 + 2 * len(steps):
        raise MeasureError(f"{len(found)} wakes in the record for {len(steps)} steps and the settling wake")
    if found[0].amplitude > 1e-3:
        raise MeasureError("the settling wake carries a burst")
    pairs = [(found[1 + 2 * number], found[2 + 2 * number]) for number in range(len(steps))]
    for (number, code, detect, quiet), (wake_detect, wake_quiet) in zip(steps, pairs):
        if abs(wake_detect.amplitude - DETECT) > 1e-3 or abs(wake_quiet.amplitude - QUIET) > 1e-3:
            raise MeasureError(f"step {number}: the wakes are not at 60 and 30 mVppd")
        if (wake_detect.decision, wake_quiet.decision) != (detect, quiet):
            raise MeasureError(f"step {number}: DET in the record differs from the deck's reading")
        for wake in (wake_detect, wake_quiet):
            if pin_code(table, wake.enable, logic_high) != code:
                raise MeasureError(f"step {number}: the TRIM pins do not hold code {code:04b} at {wake.enable * 1e9:.1f} ns")
    codes, success = bisect([(detect, quiet) for _, _, detect, quiet in steps])
    if codes != [code for _, code, _, _ in steps]:
        raise MeasureError(f"the deck tried codes {[code for _, code, _, _ in steps]}, bisection gives {codes}")
    detect, quiet = pairs[-1]
    return {
        "det_60": 1 if success else 0,
        "code": codes[-1],
        "margin_60_mv": detect.margin * 1e3,
        "margin_30_mv": quiet.margin * 1e3,
        "steps": len(steps),
    }, steps, pairs


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        logic_high = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDDD is not set to a number", file=sys.stderr)
        return 1

    sequencer = run_dir / "sequencer.inc"
    sequencer.write_text(link_sequencer(run_dir, (ROOT / "benches/sequencer.inc").read_text()))
    record = run_dir / "trim.txt"
    record.unlink(missing_ok=True)
    deck = run_dir / "trim.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sequencer, record.name, logic_high))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "trim.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|failed!|timestep too small|aborted|not available|in the past|time reversal", log, re.I | re.M):
        sys.stderr.write(log[-3000:])
        return 1

    try:
        values, steps, pairs = figures(read_table(record, COLUMNS), log, logic_high)
        for (_, code, _, _), (detect, quiet) in zip(steps, pairs):
            print(f"code {code:04b}: 60 mVppd {detect.decision} at {detect.margin * 1e3:+.1f} mV, "
                  f"30 mVppd {quiet.decision} at {quiet.margin * 1e3:+.1f} mV")
        for name, value in values.items():
            emit(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

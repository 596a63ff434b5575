import re
import subprocess
import sys
from pathlib import Path

from benches.model_bench import verilate

ROOT = Path.cwd()
CONFIG = "signoff/wacten.toml"
CORNERS = ("typical", "slow", "fast")
FOLDER = ROOT / "build/model_sweeps"
DOCUMENT = ROOT / "doc/model.md"
COMMAND = "make model-sweeps"


AMPLITUDE = re.compile(r"^amplitude_mvppd = (\S+) det = (\d) margin_mv = (\S+)$", re.M)
TRIM = re.compile(r"^trim = (\d+) thr_mv = (\S+)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

INTRODUCTION = """# Chain model

The chain model is a real-number SystemVerilog description of the Wacten signal path (model/), run with the sequencer RTL (rtl/wk_seq.sv) under Verilator. Each analog block is a module that follows its equation, and every value that sets a figure is a plusarg fitted from transistor runs of the blocks at the same corner, so the model carries no numbers of its own.

Every wake zeroes the chain before it measures. From c0, ZERO shorts both gate pairs and CLAMP holds both follower inputs at the mid level. CLAMP falls at c4, ZERO at c5 and TRACK at c11, so the hold opens 60 ns after the short. Each follower input then sits at the mid level plus k times the change of its rectifier output since the clamp edge, and the held difference is

```
env_held - thr_held = k (gain (1 - leak^2) A^2 - (offset + slope code) r)
```

less the followers' lag, where A is the burst in Vppd, k the storage division and r the share of the replica's step that has arrived at the hold. Levels and drifts that both sides share cancel.

| Module | Behaviour | Parameters |
|---|---|---|
| wk_rect_model | ENV settles onto the off level while PON is low and onto idle + gain (leak A)^2 while ZERO is high, both with the start time constant. Once ZERO falls, it settles onto idle + residue + gain A^2 with the rectifier's time constant. | rect_off_v, rect_start_ns, rect_idle_v, rect_leak, rect_gain_v_per_v2, rect_residue_v, rect_tau_ns |
| wk_replica_model | THR settles onto its own zero-phase level while ZERO is high. Once ZERO falls, the gates' share g of the ladder's differential approaches 1 with the gate time constant, and THR settles onto the zero-phase level + residue + (offset + slope code) g^2 with the rectifier's time constant. | replica_idle_v, replica_tau_ns, ladder_offset_v, ladder_slope_v, and the rectifier's residue and time constants |
| wk_store_model | the output is the mid level while CLAMP is high, and the mid level + k (input - input at the clamp edge) once CLAMP falls | store_mid_v, store_gain |
| wk_follower_model | the held node moves toward its input plus the offset with a time constant, limited to the slew rate, while TRACK and PON are high, and holds while TRACK is low | follower_slew_v_per_ns, follower_tau_ns, follower_offset_v, follower_start_v |
| wk_latch_model | on STROBE rising, the sign of ENV minus THR minus the offset appears after the decision time at 1 mV plus tau ln(1 mV / overdrive) | latch_offset_v, latch_decide_ns, latch_tau_ns |
| wk_shift_model | transport delay of each level shifter, PON, TRACK, STROBE, ZERO and CLAMP up and the decision down | lsup_delay_ns, lsdn_delay_ns |
| wacten_model | the top, with the IP's logic pins and the input amplitude in mVppd | |

## Fits

The command bench `model` simulates short block decks at each corner (benches/model_rect.sp, model_follower.sp and model_latch.sp) with the drawn blocks extracted and the others from their schematics, and fits the parameters with measure/model_fit.py. The rectifier deck parks the blocks for 2.5 us and then runs three wakes at trim 1000, 0000 and 1111 with the sequencer's timing. Its levels are read at the end of the zero phase (1 ns before the short opens, 50 ns after PON rises) and at the hold (110 ns after PON rises), in the first wake after the park.

| Parameter | Taken from |
|---|---|
| rect_idle_v, rect_residue_v | the quiet ENV at the end of the zero phase, and its change from there to the hold |
| rect_gain_v_per_v2 | the change of ENV at 30 and 100 mVppd over the residue, against A^2, with the zero-phase level's own square law added back |
| rect_leak | the square root of the zero-phase level's square law over the whole one |
| rect_tau_ns | the 63% point of the 100 mVppd ENV minus the quiet ENV after the short opens |
| rect_start_ns | the 63% point of the quiet ENV from its off level to its zero-phase level, from 10% of the PON edge |
| replica_idle_v | THR at the end of the zero phase, averaged over the three wakes |
| replica_tau_ns | the ratio of THR minus the quiet ENV at the hold to the same halfway there, at trim 1000, matched to the model's own gate and rectifier response |
| ladder_offset_v, ladder_slope_v | a line through the change of THR minus the quiet ENV at the three codes |
| store_mid_v | ENVZ 1 ns before the clamps open, 40 ns after PON rises |
| store_gain | the change of ENVZ over the change of ENV at 100 mVppd, from the end of the zero phase to the hold |

The gain, residue and ladder line are the final values of steps that are still settling at the hold, so that the model, which approaches them with the fitted time constants, meets the deck's levels at the hold. The follower's slew, time constant and offset come from 0.8 V steps up and down, and the latch's offset, decision time and regeneration time constant from its decision times at +1, -1, +10 and -10 mV.

The bench then runs the model and one transistor wake deck (benches/model_wake.sp, the power-up, the park and two wakes of the chain deck at 100 and then 30 mVppd) and compares them. wake_err_pct is the larger difference in the time from EN rising to VALID rising, in percent of the transistors' time. margin_err_pct is the larger difference in held ENV minus THR, 4 ns after TRACK falls, in percent of step_100_env_mv, the transistors' 100 mVppd step of ENV in the rectifier deck (its change from the end of the zero phase to the hold against the quiet one). step_100_envz_mv is that step times k, as the follower inputs see it.

## Sweeps

The sweeps below are written by `{command}`, which runs the model bench at each corner and then the model alone (model/tb/sweep_tb.sv) with that corner's fitted parameters. Every wake starts after the park, with the trim at 1000 for the amplitude sweep and with no input for the trim sweep. The figures are model figures, fitted from the extracted drawn blocks and the schematics of the others.
"""


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def build():
    result = verilate("sweep_tb", FOLDER / "obj", ROOT)
    (FOLDER / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"the sweep model did not build, see {FOLDER / 'build.log'}")
    return FOLDER / "obj/sweep_tb"


def corner_sweep(corner, binary):
    """Runs the model bench at one corner, then the model's sweeps with the parameters it fitted."""
    run(["signoff", "sim", CONFIG, "model", "--corner", corner], FOLDER / f"{corner}.bench.log")
    folder = ROOT / f"build/signoff/wacten.sim.model/spec/model/{corner}"
    plusargs = folder / "model.plusargs"

    # signoff's summary line shortens a long list of figures, and the bench's own log holds them all
    (FOLDER / f"{corner}.figures.log").unlink(missing_ok=True)
    if (folder / "command.log").is_file():
        (FOLDER / f"{corner}.figures.log").write_text((folder / "command.log").read_text())
    sweep_log = FOLDER / f"{corner}.sweep.log"
    (FOLDER / f"{corner}.plusargs").unlink(missing_ok=True)
    sweep_log.unlink(missing_ok=True)
    if plusargs.is_file():
        (FOLDER / f"{corner}.plusargs").write_text(plusargs.read_text())
        arguments = [line for line in plusargs.read_text().splitlines() if line.startswith("+")]
        result = run([str(binary)] + arguments, sweep_log)
        if result.returncode != 0:
            sweep_log.write_text(sweep_log.read_text() + f"\nexit {result.returncode}\n")


def collect(corner):
    """The bench's figures, its missed rows and the sweeps at one corner from the logs, or the reason that they are missing."""
    bench_log = FOLDER / f"{corner}.bench.log"
    sweep_log = FOLDER / f"{corner}.sweep.log"
    if not bench_log.is_file():
        return {"figures": {}, "missed": [], "failure": "the model bench did not run"}
    text = bench_log.read_text()
    header = re.search(rf"^model {corner}: (.*)$", text, re.M)
    figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", header.group(1))) if header else {}
    if figures and (FOLDER / f"{corner}.figures.log").is_file():
        figures.update(FIGURE.findall((FOLDER / f"{corner}.figures.log").read_text()))
    missed = re.findall(r"^row (\w+), missed.*$", text, re.M)
    result = {"figures": figures, "missed": missed, "failure": None}
    if "wake_err_pct" not in figures:
        result["failure"] = f"the model bench gave no figures, see {bench_log.relative_to(ROOT)}"
        return result
    if not sweep_log.is_file():
        result["failure"] = "the model bench wrote no parameters, so the sweeps did not run"
        return result
    output = sweep_log.read_text()
    result["amplitudes"] = [(float(a), int(d), float(m)) for a, d, m in AMPLITUDE.findall(output)]
    result["trims"] = [(int(code), float(thr)) for code, thr in TRIM.findall(output)]
    if re.search(r"^exit \d+$", output, re.M) or not result["amplitudes"] or len(result["trims"]) != 16:
        result["failure"] = f"the sweep run failed, see {sweep_log.relative_to(ROOT)}"
    return result


def detection_edge(amplitudes):
    """Lowest amplitude above which every wake asserts DET, and whether the decisions are monotonic."""
    asserted = [amplitude for amplitude, decision, _ in amplitudes if decision]
    if not asserted:
        return None, True
    edge = min(asserted)
    monotonic = all(decision for amplitude, decision, _ in amplitudes if amplitude >= edge)
    return edge, monotonic


def document(results):
    lines = [INTRODUCTION.format(command=COMMAND)]

    lines.append("### Model bench at each corner\n")
    names = ["wake_err_pct", "margin_err_pct", "margin_100_model_mv", "margin_100_tran_mv", "margin_30_model_mv",
             "margin_30_tran_mv", "step_100_env_mv", "step_100_envz_mv", "rect_idle_v", "rect_residue_mv",
             "rect_gain_mv_per_mvppd2", "rect_leak", "rect_tau_ns", "rect_start_ns", "replica_idle_v", "replica_tau_ns", "ladder_offset_mv",
             "ladder_slope_mv", "thr_mid_model_pct", "store_mid_v", "store_gain", "follower_slew_v_per_us",
             "follower_tau_ns", "follower_offset_mv", "latch_offset_mv", "latch_decide_ns", "latch_tau_ns", "lsup_delay_ns",
             "lsdn_delay_ns"]
    lines.append("| Figure | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for name in names:
        row = [results[corner]["figures"].get(name, "none") for corner in CORNERS]
        lines.append(f"| {name} | " + " | ".join(row) + " |")
    lines.append("")
    lines.append("Margins and the step are in mV. The transistor margins come from the transistor wake deck and the step from the rectifier deck, and every other figure comes from the fits or the model.\n")

    for corner in CORNERS:
        if results[corner]["missed"]:
            lines.append(f"At {corner}, the bench missed these rows: {', '.join(results[corner]['missed'])}.")
    lines.append("")
    failures = [f"- {corner}: {results[corner]['failure']}" for corner in CORNERS if results[corner].get("failure")]
    if failures:
        lines.append("### Failures\n")
        lines += failures
        lines.append("")

    lines.append("### Detection against amplitude\n")
    lines.append("Held ENV minus THR in mV and the decision (1 is DET asserted) at trim 1000.\n")
    lines.append("| Amplitude (mVppd) | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    table = {corner: {a: (d, m) for a, d, m in results[corner].get("amplitudes", [])} for corner in CORNERS}
    amplitudes = sorted({a for corner in CORNERS for a in table[corner]})
    for amplitude in amplitudes:
        cells = []
        for corner in CORNERS:
            if amplitude in table[corner]:
                decision, margin = table[corner][amplitude]
                cells.append(f"{margin:+.1f}, {decision}")
            else:
                cells.append("none")
        lines.append(f"| {amplitude:.0f} | " + " | ".join(cells) + " |")
    lines.append("")
    for corner in CORNERS:
        edge, monotonic = detection_edge(results[corner].get("amplitudes", []))
        if not results[corner].get("amplitudes"):
            lines.append(f"- {corner}: no sweep.")
        elif edge is None:
            lines.append(f"- {corner}: DET is never asserted up to 200 mVppd.")
        else:
            lines.append(f"- {corner}: DET is asserted from {edge:.0f} mVppd" + ("" if monotonic else ", but not at every amplitude above it") + ".")
    lines.append("")

    lines.append("### Threshold against trim code\n")
    lines.append("Held THR minus the held quiet ENV in mV, and as a share of the 100 mVppd step at the follower inputs.\n")
    lines.append("| Trim | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for code in range(16):
        cells = []
        for corner in CORNERS:
            trims = dict(results[corner].get("trims", []))
            step = results[corner]["figures"].get("step_100_envz_mv")
            if code in trims and step is not None:
                share = 100 * trims[code] / float(step)
                cells.append(f"{trims[code]:.1f} ({share:.1f}%)")
            else:
                cells.append("none")
        lines.append(f"| {code:04b} | " + " | ".join(cells) + " |")
    lines.append("")
    DOCUMENT.write_text("\n".join(lines))


def main(arguments):
    # --document writes doc/model.md again from the logs of the last sweep
    if "--document" not in arguments:
        FOLDER.mkdir(parents=True, exist_ok=True)
        binary = build()
        for corner in CORNERS:
            corner_sweep(corner, binary)
    results = {corner: collect(corner) for corner in CORNERS}
    document(results)
    failed = [corner for corner in CORNERS if results[corner].get("failure")]
    if failed:
        print(f"model sweeps failed at {', '.join(failed)}; written to {DOCUMENT.relative_to(ROOT)}", file=sys.stderr)
        return 1
    print(f"model sweeps written to {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

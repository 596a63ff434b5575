import os
import re
import subprocess
import sys
from pathlib import Path

from benches.cosim import link_sequencer
from measure import model_fit, wakeup
from measure.waveform import MeasureError, emit, read_table

ROOT = Path.cwd()

AMPLITUDES = {0.0: "v(env0)", 0.03: "v(env30)", 0.1: "v(env100)"}
TRIM_CODES = (8, 0, 15)
BIAS_SETTLED = 2.5e-6
MIDSCALE = 8
FOLLOWER_STEPS = (20e-9, 80e-9)
LATCH_CASES = {1e-3: ("q1", "y1", 1), -1e-3: ("q2", "y2", -1), 10e-3: ("q3", "y3", 1), -10e-3: ("q4", "y4", -1)}
LATCH_STROBE = 60e-9

MODEL_FILES = ROOT / "model/model.f"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FAILED = re.compile(r"^\s*error|transient op started|timestep too small", re.I | re.M)


def expand(path, environment):
    """The deck's text with the project's own includes written in, and $NAME taken from the environment."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and (ROOT / match.group(1)).is_file() and not match.group(1).startswith("$"):
            lines.append(expand(ROOT / match.group(1), environment))
        else:
            lines.append(re.sub(r"\$(\w+)", lambda word: environment.get(word.group(1), word.group(0)), line))
    return "\n".join(lines)


def simulate(name, folder, environment, record):
    deck = folder / f"{name}.sp"
    deck.write_text(link_sequencer(folder, expand(ROOT / "benches" / f"{name}.sp", environment)) + "\n")
    (folder / record).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or FAILED.search(output):
        raise MeasureError(f"ngspice failed on {name} (see {name}.log): {output[-1500:]}")
    if not (folder / record).is_file():
        raise MeasureError(f"{name} wrote no {record}")


def block_parameters(folder, environment, logic_high, supply):
    simulate("model_rect", folder, environment, "model_rect.txt")
    columns = ("time", "v(pon)", "v(env0)", "v(env30)", "v(env100)", "v(thr)", "v(envz100)")
    table = read_table(folder / "model_rect.txt", columns)
    time = table["time"]
    traces = {amplitude: table[column] for amplitude, column in AMPLITUDES.items()}
    parameters = model_fit.rectifier(time, table["v(pon)"], traces, supply, BIAS_SETTLED)
    parameters.update(model_fit.replica(time, table["v(pon)"], table["v(env0)"], table["v(thr)"], TRIM_CODES, supply,
                                        parameters["rect_tau_ns"] * 1e-9))
    parameters.update(model_fit.store(time, table["v(pon)"], table["v(env100)"], table["v(envz100)"], supply, BIAS_SETTLED))

    simulate("model_follower", folder, environment, "model_follower.txt")
    table = read_table(folder / "model_follower.txt", ("time", "v(src)", "v(held)"))
    parameters.update(model_fit.follower(table["time"], table["v(src)"], table["v(held)"], FOLLOWER_STEPS))

    simulate("model_latch", folder, environment, "model_latch.txt")
    columns = ["time", "v(stba)", "v(strobe)"] + [f"v({name})" for case in LATCH_CASES.values() for name in case[:2]]
    table = read_table(folder / "model_latch.txt", columns)
    time = table["time"]
    strobe = model_fit.first_edge(time, table["v(strobe)"], supply / 2, 1, LATCH_STROBE)
    decisions = {}
    down_delays = []
    for difference, (output, shifted, direction) in LATCH_CASES.items():
        decided = model_fit.first_edge(time, table[f"v({output})"], supply / 2, direction, strobe)
        decisions[difference] = decided - strobe
        down_delays.append(model_fit.delay(time, table[f"v({output})"], table[f"v({shifted})"], supply / 2, logic_high / 2, direction, strobe))
    parameters.update(model_fit.latch(decisions))
    parameters["lsup_delay_ns"] = model_fit.delay(time, table["v(stba)"], table["v(strobe)"], logic_high / 2, supply / 2, 1, LATCH_STROBE) * 1e9
    parameters["lsdn_delay_ns"] = sum(down_delays) / len(down_delays) * 1e9
    return parameters


def verilate(top, build, folder):
    """Builds the model with the sequencer RTL and one testbench of model/tb into build."""
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "--top-module", top,
               "--Mdir", str(build), "-o", top, "-F", str(MODEL_FILES), str(ROOT / f"model/tb/{top}.sv")]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def run_model(folder, parameters):
    build = folder / "model_obj"
    result = verilate("wake_tb", build, folder)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model did not build (see model_build.log): {result.stderr[-1500:]}")

    # the hold nodes start discharged, as the transistor deck's supplies rise from zero
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()] + ["+follower_start_v=0"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (folder / "model.plusargs").write_text(f"# typed out by benches/model_bench.py at {corner}\n" + "\n".join(arguments) + "\n")
    result = subprocess.run([str(build / "wake_tb")] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run failed (see model_run.log): {result.stdout[-1500:]}{result.stderr[-1500:]}")


def wake_figures(path, logic_high):
    found = wakeup.wakes(read_table(path, ("time", "en", "valid", "det", "track", "zero", "amp", "margin")), logic_high)
    kinds = [wakeup.classify(wake.amplitude) for wake in found]
    if kinds != ["strong", "weak"]:
        raise MeasureError(f"{path.name}: expected a 100 then a 30 mVppd wake, found {', '.join(kinds)}")
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        logic_high = float(os.environ["SIGNOFF_VDDD"])
        environment = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": str(ROOT)}
    except (KeyError, ValueError) as error:
        print(f"error: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        parameters = block_parameters(folder, environment, logic_high, supply)
        model_parameters = {name: value for name, value in parameters.items() if name not in ("rect_fit_residual_mv", "rect_step_mv")}
        run_model(folder, model_parameters)
        model = wake_figures(folder / "model_wake.txt", logic_high)
        simulate("model_wake", folder, environment, "tran_wake.txt")
        transistors = wake_figures(folder / "tran_wake.txt", logic_high)

        # the step at ENV, as the rectifier deck gives it, scales the margins' difference
        step = parameters["rect_step_mv"] * 1e-3
        if step <= 0:
            raise MeasureError(f"the transistors' 100 mVppd step is {step * 1e3:.1f} mV")
        wake_error = max(abs(ours.delay - theirs.delay) / theirs.delay for ours, theirs in zip(model, transistors))
        margin_error = max(abs(ours.margin - theirs.margin) for ours, theirs in zip(model, transistors)) / step

        emit("wake_err_pct", wake_error * 100)
        emit("margin_err_pct", margin_error * 100)
        for label, ours, theirs in zip(("100", "30"), model, transistors):
            emit(f"margin_{label}_model_mv", ours.margin * 1e3)
            emit(f"margin_{label}_tran_mv", theirs.margin * 1e3)
            emit(f"det_{label}_model", ours.decision)
            emit(f"det_{label}_tran", theirs.decision)
        emit("wake_model_ns", max(wake.delay for wake in model) * 1e9)
        emit("wake_tran_ns", max(wake.delay for wake in transistors) * 1e9)
        emit("step_100_env_mv", parameters["rect_step_mv"])
        emit("step_100_envz_mv", parameters["rect_step_mv"] * parameters["store_gain"])

        # fitted parameters in the units of the figures
        emit("rect_idle_v", parameters["rect_idle_v"])
        emit("rect_residue_mv", parameters["rect_residue_v"] * 1e3)
        emit("rect_gain_mv_per_mvppd2", parameters["rect_gain_v_per_v2"] * 1e-3)
        emit("rect_leak", parameters["rect_leak"])
        emit("rect_tau_ns", parameters["rect_tau_ns"])
        emit("rect_start_ns", parameters["rect_start_ns"])
        emit("rect_off_v", parameters["rect_off_v"])
        emit("rect_fit_residual_mv", parameters["rect_fit_residual_mv"])
        emit("replica_idle_v", parameters["replica_idle_v"])
        emit("replica_tau_ns", parameters["replica_tau_ns"])
        emit("ladder_offset_mv", parameters["ladder_offset_v"] * 1e3)
        emit("ladder_slope_mv", parameters["ladder_slope_v"] * 1e3)
        midscale = parameters["ladder_offset_v"] + MIDSCALE * parameters["ladder_slope_v"]
        emit("thr_mid_model_pct", 100 * midscale / step)
        emit("store_mid_v", parameters["store_mid_v"])
        emit("store_gain", parameters["store_gain"])
        emit("follower_slew_v_per_us", parameters["follower_slew_v_per_ns"] * 1e3)
        emit("follower_tau_ns", parameters["follower_tau_ns"])
        emit("follower_offset_mv", parameters["follower_offset_v"] * 1e3)
        emit("latch_offset_mv", parameters["latch_offset_v"] * 1e3)
        emit("latch_decide_ns", parameters["latch_decide_ns"])
        emit("latch_tau_ns", parameters["latch_tau_ns"])
        emit("lsup_delay_ns", parameters["lsup_delay_ns"])
        emit("lsdn_delay_ns", parameters["lsdn_delay_ns"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

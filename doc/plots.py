"""Datasheet curves, drawn from the run folders that `make plots` fills."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import follower

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"
IMAGES = ROOT / "doc/images"
CONFIG = "wacten_datasheet"

# the third wake of the chain deck, 100 mVppd after a 300 ns sleep
WAKE_START = 3628e-9


def run_file(bench, corner, name):
    path = RUNS / f"{CONFIG}.sim.{bench}/spec/{bench}/{corner}/{name}"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make plots`")
    return path


def table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} does not match the header {names}")
    return dict(zip(names, data.T))


def figure(width=6.0, height=3.4):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(IMAGES / name)
    plt.close(fig)


def follower_error():
    sweep = table(run_file("ota_dc", "slow", "follower.dat"))
    vin, vout = sweep["v(inp)"], sweep["v(held)"]
    inside = (vout >= follower.OUT_LOW) & (vout <= follower.OUT_HIGH)
    error = 1e3 * (vout - vin)
    error -= np.interp(follower.OUT_REF, vout, error)
    fig, axis = figure()
    axis.plot(vout[inside], error[inside])
    axis.set_xlabel("held output (V)")
    axis.set_ylabel("error from unity, offset removed (mV)")
    axis.set_title("Follower error, slow corner, extracted follower and hold")
    save(fig, "follower_error.png")


def loop_gain():
    loop = table(run_file("ota_loop", "typical", "loop.dat"))
    frequency = loop["frequency"]
    fig, gain_axis = figure()
    gain_axis.semilogx(frequency, loop["loop_db"], color="tab:blue")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylabel("loop gain (dB)", color="tab:blue")
    phase_axis = gain_axis.twinx()
    phase_axis.semilogx(frequency, loop["loop_phase"], color="tab:red")
    phase_axis.set_ylabel("phase plus 180 (deg)", color="tab:red")
    gain_axis.set_title("Follower loop at 1.8 V, tracking, typical, extracted")
    save(fig, "loop_gain.png")


def one_wake():
    path = run_file("chain", "typical", "chain.txt")
    wake = table(path)
    nodes = table(path.with_name("chain_nodes.txt"))
    time = wake["time"]
    window = (time > WAKE_START - 20e-9) & (time < WAKE_START + 130e-9)
    t_ns = 1e9 * (time[window] - WAKE_START)
    fig, (analog, logic) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True,
                                        gridspec_kw={"height_ratios": [2, 1]})
    for name, label in (("v(xdut.env)", "ENV"), ("v(xdut.thr)", "THR"),
                        ("v(xdut.env_held)", "ENV held"), ("v(xdut.thr_held)", "THR held")):
        analog.plot(t_ns, nodes[name][window], label=label)
    analog.set_ylabel("V")
    analog.legend(loc="lower right", fontsize=8)
    analog.grid(True, alpha=0.3)
    analog.set_title("One wake at 100 mVppd, typical, drawn core")
    offsets = {"en": 0.0, "track": 1.5, "det": 3.0, "valid": 4.5}
    for name, offset in offsets.items():
        logic.plot(t_ns, wake[name][window] + offset, label=name.upper())
    logic.set_yticks(list(offsets.values()))
    logic.set_yticklabels([name.upper() for name in offsets])
    logic.set_xlabel("time from EN (ns)")
    logic.grid(True, alpha=0.3)
    save(fig, "one_wake.png")


def noise():
    spectrum = table(run_file("noise", "typical", "noise.dat"))
    fig, axis = figure()
    axis.loglog(spectrum["frequency"], 1e9 * spectrum["onoise_spectrum"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.set_title("Held ENV minus THR noise while tracking, .noise estimate")
    save(fig, "noise.png")


def detection():
    fig, axis = figure()
    for corner in ("typical", "slow", "fast"):
        path = ROOT / f"build/model_sweeps/{corner}.sweep.log"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run `make model-sweeps`")
        rows = re.findall(r"^amplitude_mvppd = (\S+) det = ([01]) margin_mv = (\S+)$", path.read_text(), re.M)
        if len(rows) < 2:
            raise ValueError(f"{path}: no amplitude sweep found")
        amplitude, _, margin = np.array(rows, dtype=float).T
        axis.plot(amplitude, margin, label=corner)
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("input amplitude (mVppd)")
    axis.set_ylabel("held ENV minus THR (mV)")
    axis.set_title("Detection against amplitude, trim 1000, model")
    axis.legend(fontsize=8)
    save(fig, "detection_model.png")


def rectifier_step():
    log = run_file("rect_sweep", "typical", "run.log").read_text()
    points = np.array(re.findall(r"^sweep point (\S+) (\S+)$", log, re.M), dtype=float)
    if len(points) < 2:
        raise ValueError("rect_sweep: no sweep points in its run.log")
    amplitude, step = 1e3 * points[:, 0], points[:, 1]
    fig, axis = figure()
    axis.plot(amplitude, step, "o-")
    axis.set_xlabel("input amplitude (mVppd)")
    axis.set_ylabel("ENV step at c6 (mV)")
    axis.set_title("Rectifier step against amplitude, typical, drawn core")
    save(fig, "rectifier_step.png")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    for plot in (rectifier_step, follower_error, loop_gain, one_wake, noise, detection):
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.follower import follower_error_mv, read_sweep

ROOT = Path(__file__).resolve().parents[1]


def linear_transfer(gain, offset, rising=True):
    vin = np.linspace(1.2, 2.4, 241)
    if not rising:
        vin = vin[::-1]
    return vin, gain * vin + offset


def shaped_transfer(low_mv, high_mv, rising=True):
    # deviation from unity is zero at 1.8 V output, low_mv at 1.4 V and high_mv at 2.2 V, 50 mV offset
    vout = np.linspace(1.3, 2.3, 201)
    shape = np.where(vout < 1.8, (1.8 - vout) / 0.4 * low_mv, (vout - 1.8) / 0.4 * high_mv) * 1e-3
    vin = vout - 0.05 - shape
    if not rising:
        vin, vout = vin[::-1], vout[::-1]
    return vin, vout


def write_sweep(path, vin, vout):
    lines = [" v-sweep  v(inp)  v(held)"]
    lines += [f" {a:.10e} {a:.10e} {b:.10e}" for a, b in zip(vin, vout)]
    path.write_text("\n".join(lines) + "\n")


def test_gain_error_known_answer():
    # out = 0.99 in + 0.05: the deviation at either end is 0.01 * 0.4 / 0.99 V
    vin, vout = linear_transfer(0.99, 0.05)
    assert follower_error_mv(vin, vout) == pytest.approx(4.0404, abs=1e-3)


def test_offset_alone_gives_zero():
    vin, vout = linear_transfer(1.0, -0.03)
    assert follower_error_mv(vin, vout) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_sweep_order_does_not_matter(rising):
    vin, vout = linear_transfer(1.02, -0.1, rising)
    assert follower_error_mv(vin, vout) == pytest.approx(0.4 * 0.02 / 1.02 * 1e3, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_end_is_high(rising):
    vin, vout = shaped_transfer(3.0, -7.0, rising)
    assert follower_error_mv(vin, vout) == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_end_is_low(rising):
    vin, vout = shaped_transfer(-6.0, 2.5, rising)
    assert follower_error_mv(vin, vout) == pytest.approx(6.0, abs=1e-6)


def test_outside_range_is_ignored():
    vin, vout = shaped_transfer(1.0, 2.0)
    vin = np.where(vout > 2.25, vin + 0.02, vin)
    vin = np.where(vout < 1.35, vin - 0.02, vin)
    assert follower_error_mv(vin, vout) == pytest.approx(2.0, abs=1e-6)


def test_short_sweep_fails():
    vin, vout = linear_transfer(1.0, 0.0)
    keep = vout < 2.1
    with pytest.raises(ValueError):
        follower_error_mv(vin[keep], vout[keep])


def test_nan_fails():
    vin, vout = linear_transfer(1.0, 0.0)
    vout[100] = np.nan
    with pytest.raises(ValueError):
        follower_error_mv(vin, vout)


def test_file_round_trip(tmp_path):
    vin, vout = shaped_transfer(3.0, -7.0)
    write_sweep(tmp_path / "follower.dat", vin, vout)
    got_in, got_out = read_sweep(tmp_path / "follower.dat")
    assert follower_error_mv(got_in, got_out) == pytest.approx(7.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "follower.dat")


def test_empty_file_fails(tmp_path):
    (tmp_path / "follower.dat").write_text("")
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "follower.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "follower.dat").write_text(" v-sweep v(inp) v(held)\n 1.2 1.2 1.19\n 1.3 oops 1.29\n 1.4 1.4 1.39\n")
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "follower.dat")


def run_main(run_dir):
    env = {"SIGNOFF_DIR": str(run_dir), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.follower"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_main_prints_figure(tmp_path):
    vin, vout = linear_transfer(0.99, 0.05)
    write_sweep(tmp_path / "follower.dat", vin, vout)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "follower_err_mv"
    assert float(value) == pytest.approx(4.0404, abs=1e-3)


def test_main_fails_without_file(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "follower_err_mv" not in result.stdout

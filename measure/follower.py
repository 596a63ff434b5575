"""Follower error from a DC sweep of the envelope follower."""

import os
import sys
from pathlib import Path

import numpy as np

DATA_FILE = "follower.dat"
OUT_LOW = 1.4
OUT_HIGH = 2.2
OUT_REF = 1.8


def follower_error_mv(vin, vout, low=OUT_LOW, high=OUT_HIGH, ref=OUT_REF):
    """Largest deviation of (vout - vin) from its value at vout = ref, over low <= vout <= high, in mV."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 2:
        raise ValueError("sweep must be two 1-d arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("sweep holds NaN or infinite values")

    order = np.argsort(vin)
    vin = vin[order]
    vout = vout[order]
    if np.any(np.diff(vin) <= 0):
        raise ValueError("input sweep repeats a point")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("follower output is not monotonic over the sweep")
    if vout[0] > low or vout[-1] < high:
        raise ValueError(f"output covers {vout[0]:.3f} to {vout[-1]:.3f} V, not {low} to {high} V")

    error = vout - vin
    error_ref = np.interp(ref, vout, error)
    inside = (vout > low) & (vout < high)
    ends = np.interp([low, high], vout, error)
    deviation = np.concatenate([error[inside], ends]) - error_ref
    return 1e3 * float(np.max(np.abs(deviation)))


def read_sweep(path):
    """Read the deck's wrdata file: a header line, then sweep, input and output columns."""
    path = Path(path)
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no sweep")
    header = lines[0].split()
    if len(header) != 3:
        raise ValueError(f"{path} header should name 3 columns, found {header}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path} holds a line that is not numeric") from exc
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path} rows should have 3 columns")
    return data[:, 1], data[:, 2]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit("SIGNOFF_DIR is not set")
    vin, vout = read_sweep(Path(run_dir) / DATA_FILE)
    print(f"follower_err_mv = {follower_error_mv(vin, vout):.4f}")


if __name__ == "__main__":
    sys.exit(main())

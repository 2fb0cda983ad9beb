import sys

import numpy as np

WINDOW = (12e-9, 16e-9)
NAMES = ("out", "odd", "centre")


def read(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(NAMES) or len(data) < 100:
        raise ValueError(f"{path}: expected time and {len(NAMES)} columns on at least 100 rows, got {data.shape}")
    with open(path) as handle:
        header = handle.readline().split()
    if [name.lower() for name in header[1:]] != list(NAMES):
        raise ValueError(f"{path}: columns {' '.join(header)}")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(NAMES)}


# The supply and the junctions still drift slowly at the end of the run, so a straight line is taken
# out of each trace and what remains is ringing.
def ringing(time, values, window=WINDOW):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 50:
        raise ValueError(f"only {np.count_nonzero(inside)} points between {window[0]:g} and {window[1]:g} s")
    t, v = time[inside], values[inside]
    if not np.all(np.isfinite(v)):
        raise ValueError("NaN in the trace")
    residual = v - np.polyval(np.polyfit(t, v, 1), t)
    return float(np.max(residual) - np.min(residual))


def main(path):
    time, traces = read(path)
    if time[-1] < WINDOW[1] * 0.999:
        raise ValueError(f"{path}: the run stops at {time[-1]:g} s, before {WINDOW[1]:g} s")
    for name in NAMES:
        print(f"ring_{name}_mv = {1e3 * ringing(time, traces[name]):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"powerup: {error}")

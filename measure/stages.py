import math
from dataclasses import dataclass

import numpy as np

from measure import power

NODES = ("base", "feed", "mid", "vb2", "coll")

# the gain from the EMF to the load is the product of these ratios, so their changes add up
RATIOS = (("input match", "emf", "base"), ("CE stage", "base", "mid"), ("CB stage", "mid", "coll"),
          ("output match", "coll", "out"))


@dataclass
class Stage:
    amplitude: dict
    mean: dict
    ratio_db: dict
    cb_vcb_min: float
    ce_vbc_max: float
    coll_min: float


def _ratio_db(high, low):
    if not (low > 0 and high > 0):
        raise ValueError(f"amplitude ratio {high:g} / {low:g} is not positive")
    return 20 * math.log10(high / low)


# amplitudes, levels and the headroom of both devices over each window
def stages(data, windows, f0):
    missing = [name for name in ("time", "emf", "out") + NODES if name not in data]
    if missing:
        raise ValueError(f"missing column {', '.join(missing)}")
    if not windows:
        raise ValueError("no windows")

    t = data["time"]
    found = []
    for start, stop in windows:
        a, b, _ = power.periods(f0, start, stop)
        amplitude = {name: abs(power.fundamental(t, data[name], f0, a, b)) for name in ("emf", "out") + NODES}
        mean = {name: power.average(t, data[name], a, b) for name in NODES}
        inside = (t >= a) & (t <= b)
        found.append(Stage(
            amplitude=amplitude, mean=mean,
            ratio_db={label: _ratio_db(amplitude[high], amplitude[low]) for label, low, high in RATIOS},
            cb_vcb_min=float(np.min(data["coll"][inside] - data["vb2"][inside])),
            ce_vbc_max=float(np.max(data["base"][inside] - data["mid"][inside])),
            coll_min=float(np.min(data["coll"][inside]))))
    return found


# each ratio's fall from the smallest step to the step nearest the compression drive
def shares_db(found, drives, drive):
    if len(found) != len(drives) or len(found) < 2:
        raise ValueError("one stage record a drive, at least two")
    if not drives[0] <= drive <= drives[-1]:
        raise ValueError(f"drive {drive:g} dBm lies outside the sweep")
    near = int(np.argmin(np.abs(np.asarray(drives) - drive)))
    return {label: found[0].ratio_db[label] - found[near].ratio_db[label] for label, *_ in RATIOS}


def source(shares):
    if not shares:
        raise ValueError("no stage shares")
    return max(shares, key=shares.get)

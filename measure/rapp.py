import math

import numpy as np
from scipy.optimize import minimize

R0 = 50.0

# The fit holds the largest error up to 1 dB compression, where the model is judged, and takes
# the steps beyond it at this weight on their rms error, so that Vsat follows the deep steps.
WEIGHT_BEYOND = 0.5

# Rapp smoothness p is kept inside the Verilog-A model's own range.
P_MIN = 0.3
P_MAX = 20.0


# peak voltage at r0 for a power in dBm; at a matched input of an available power, the input's amplitude
def amplitude(p_dbm, r0=R0):
    return np.sqrt(2 * r0 * 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10))


# Rapp gain in dB at input amplitude vin, matched ends: G / (1 + (G vin / Vsat)^(2p))^(1/(2p))
def gain_db(vin, g, vsat, p):
    if not (g > 0 and vsat > 0 and p > 0):
        raise ValueError(f"G {g:g}, Vsat {vsat:g} and p {p:g} must be positive")
    vin = np.asarray(vin, dtype=float)
    x = 2 * p * np.log(np.maximum(g * vin / vsat, 1e-300))
    # log(1 + e^x) without overflow
    return 20 * math.log10(g) - 10 / (p * math.log(10)) * np.logaddexp(0, x)


def _check_sweep(pavs_dbm, gain):
    pavs_dbm = np.asarray(pavs_dbm, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if pavs_dbm.ndim != 1 or pavs_dbm.shape != gain.shape or len(pavs_dbm) < 3:
        raise ValueError("a fit needs at least three steps of drive and gain of equal length")
    if not (np.all(np.isfinite(pavs_dbm)) and np.all(np.isfinite(gain))):
        raise ValueError("NaN or infinite step")
    if np.any(np.diff(pavs_dbm) <= 0):
        raise ValueError("the drive does not increase from step to step")
    return pavs_dbm, gain


# G (V/V), Vsat (V), p and the largest error in dB over the judged steps (drive <= judged_to_dbm)
def fit_gain(pavs_dbm, gain, judged_to_dbm):
    pavs_dbm, gain = _check_sweep(pavs_dbm, gain)
    judged = pavs_dbm <= judged_to_dbm + 1e-9
    if np.count_nonzero(judged) < 2:
        raise ValueError(f"fewer than two steps at or below {judged_to_dbm:.2f} dBm to fit")
    # the model's 50 Ohm input takes half the emf, whose amplitude is twice amplitude(Pavs)
    vin = amplitude(pavs_dbm)

    def error(x):
        g, vsat, p = math.exp(x[0]), math.exp(x[1]), math.exp(x[2])
        return gain_db(vin, g, vsat, p) - gain

    def cost(x):
        if not P_MIN <= math.exp(x[2]) <= P_MAX:
            return 1e3
        e = error(x)
        beyond = e[~judged]
        return np.max(np.abs(e[judged])) + (WEIGHT_BEYOND * math.sqrt(np.mean(beyond ** 2)) if beyond.size else 0)

    # Nelder-Mead from a grid of starts, since the largest error is not smooth
    g0 = math.log(10 ** (gain[0] / 20))
    best = None
    for vsat0 in (1.0, 2.0, 4.0):
        for p0 in (0.5, 1.0, 2.0, 4.0):
            found = minimize(cost, [g0, math.log(vsat0), math.log(p0)], method="Nelder-Mead",
                             options={"xatol": 1e-7, "fatol": 1e-8, "maxiter": 6000, "maxfev": 12000})
            if best is None or found.fun < best.fun:
                best = found
    g, vsat, p = (math.exp(v) for v in best.x)
    return g, vsat, p, float(np.max(np.abs(error(best.x)[judged])))


# Iq and kdc of Iq + kdc A_out. Iq is the first (smallest) step's current, and kdc the least-squares
# slope through it over the steps at or above slope_from_dbm of drive. The supply current of the
# transistors rises faster than a line in compression, so the slope is taken where the amplifier
# is used at power, to keep the model's PAE near the transistors' there.
def fit_supply(pavs_dbm, aout, icc, slope_from_dbm):
    pavs_dbm = np.asarray(pavs_dbm, dtype=float)
    aout = np.asarray(aout, dtype=float)
    icc = np.asarray(icc, dtype=float)
    if aout.ndim != 1 or not (pavs_dbm.shape == aout.shape == icc.shape) or len(aout) < 2:
        raise ValueError("a supply fit needs at least two steps of drive, amplitude and current of equal length")
    if not (np.all(np.isfinite(pavs_dbm)) and np.all(np.isfinite(aout)) and np.all(np.isfinite(icc))):
        raise ValueError("NaN or infinite step")
    if np.any(aout < 0) or np.any(icc <= 0):
        raise ValueError("amplitudes must be at least 0 and currents above 0")

    iq = float(icc[0])
    used = pavs_dbm >= slope_from_dbm - 1e-9
    if not np.any(aout[used] > 0):
        raise ValueError(f"no step with output at or above {slope_from_dbm:.2f} dBm of drive")
    kdc = float(np.dot(aout[used], icc[used] - iq) / np.dot(aout[used], aout[used]))
    if kdc < 0:
        raise ValueError(f"fitted kdc {kdc:g} A/V: the model needs kdc at least 0")
    return iq, kdc


# largest |model - transistor| gain in dB over the steps at or below judged_to_dbm
def gain_error_db(transistor, model, judged_to_dbm):
    if len(transistor) != len(model) or not transistor:
        raise ValueError(f"{len(transistor)} transistor steps against {len(model)} model steps")
    worst = None
    for a, b in zip(transistor, model):
        if abs(a.pavs_dbm - b.pavs_dbm) > 0.01:
            raise ValueError(f"drive {a.pavs_dbm:.3f} dBm on the transistors but {b.pavs_dbm:.3f} dBm on the model")
        if a.pavs_dbm <= judged_to_dbm + 1e-9:
            error = abs(a.gain_db - b.gain_db)
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ValueError(f"no step at or below {judged_to_dbm:.2f} dBm")
    return worst

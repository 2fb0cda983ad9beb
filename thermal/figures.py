import cmath
import math

import numpy as np

from measure import power


def _inside(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"time and waveform must be 1-D of equal length, got {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinite sample")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"bad window {start:g} to {stop:g} s")
    if len(t) < 2 or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data")
    return t, y


# rate of change from the mean of the first edge of the window to the mean of its last edge
def drift(t, y, start, stop, edge):
    t, y = _inside(t, y, start, stop)
    if not 0 < edge <= (stop - start) / 2:
        raise ValueError(f"edge {edge:g} s does not fit twice into the window")
    first = power.average(t, y, start, start + edge)
    last = power.average(t, y, stop - edge, stop)
    return (last - first) / (stop - start - edge)


# A thermal node released from a held value moves toward its settled value with the time constant tau,
# so the window mean plus tau times the drift estimates where it settles.
def settled(t, y, start, stop, tau, edge):
    if not tau > 0:
        raise ValueError(f"time constant {tau:g} s is not positive")
    return power.average(t, y, start, stop) + tau * drift(t, y, start, stop, edge)


# largest value in the window, refined by a parabola through the largest sample and its neighbours
def peak(t, y, start, stop):
    t, y = _inside(t, y, start, stop)
    chosen = np.flatnonzero((t >= start) & (t <= stop))
    if len(chosen) < 3:
        raise ValueError(f"fewer than three samples from {start:g} to {stop:g} s")
    k = chosen[np.argmax(y[chosen])]
    if k == chosen[0] or k == chosen[-1]:
        return float(y[k])
    t0, t1, t2 = t[k - 1:k + 2]
    y0, y1, y2 = y[k - 1:k + 2]
    if not (t0 < t1 < t2):
        return float(y[k])
    d1 = (y1 - y0) / (t1 - t0)
    d2 = (y2 - y1) / (t2 - t1)
    curvature = (d2 - d1) / (t2 - t0)
    if curvature >= 0:
        return float(y1)
    slope = d1 + curvature * (t1 - t0)
    return float(y1 - slope ** 2 / (4 * curvature))


def reflection(vswr, phase_deg):
    if not (math.isfinite(vswr) and vswr >= 1):
        raise ValueError(f"VSWR {vswr!r} is below 1")
    return (vswr - 1) / (vswr + 1) * cmath.exp(1j * math.radians(phase_deg))


# a series R with an L or a C that presents the reflection at f0
def lumped_load(vswr, phase_deg, f0, r0=50.0):
    gamma = reflection(vswr, phase_deg)
    z = r0 * (1 + gamma) / (1 - gamma)
    omega = 2 * math.pi * f0
    if abs(z.imag) < 1e-9 * r0:
        return z.real, None, 0.0
    if z.imag > 0:
        return z.real, "l", z.imag / omega
    return z.real, "c", -1 / (omega * z.imag)


def impedance(resistance, kind, value, f0):
    omega = 2 * math.pi * f0
    if kind is None:
        return complex(resistance, 0)
    if kind == "l":
        return complex(resistance, omega * value)
    if kind == "c":
        return complex(resistance, -1 / (omega * value))
    raise ValueError(f"unknown element {kind!r}")


# base current out of each CB base (a reverse base current is positive), the sum and the worst cell
def reverse_base(base_currents):
    out = -np.asarray(base_currents, dtype=float)
    if out.ndim != 1 or len(out) == 0 or not np.all(np.isfinite(out)):
        raise ValueError("need one finite base current a cell")
    worst = int(np.argmax(out))
    return float(out.sum()), worst, float(out[worst])


# The pull-down carries what the follower's emitters and the CB bases push into VB2.
def pulldown(follower_collectors, follower_bases, cb_bases):
    arrays = [np.asarray(a, dtype=float) for a in (follower_collectors, follower_bases, cb_bases)]
    if any(a.ndim != 1 or len(a) == 0 or not np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("need finite follower and CB currents")
    if len(arrays[0]) != len(arrays[1]):
        raise ValueError("one collector and one base current a follower cell")
    return float(arrays[0].sum() + arrays[1].sum() - arrays[2].sum())


def _passing(points):
    table = {}
    for point in points:
        key = (float(point["vswr"]), float(point["phase"]), float(point["offset"]))
        if key in table:
            raise ValueError(f"point VSWR {key[0]:g}, {key[1]:g} deg, +{key[2]:g} dB given twice")
        table[key] = bool(point["ok"])
    if not table:
        raise ValueError("no points")
    return table


# The largest VSWR at one drive offset below which every point passes, at the named phases. A matched
# load (VSWR 1) has one phase only. None when the smallest VSWR already fails.
def largest_vswr(points, offset, phases=None):
    table = _passing(points)
    levels = sorted({v for v, _, o in table if o == offset})
    if not levels:
        raise ValueError(f"no point at +{offset:g} dB")
    best = None
    for level in levels:
        chosen = [ok for (v, p, o), ok in table.items()
                  if v == level and o == offset and (phases is None or v == 1 or p in phases)]
        if not chosen:
            raise ValueError(f"no point at VSWR {level:g} and +{offset:g} dB")
        if not all(chosen):
            break
        best = level
    return best


# The largest drive offset at one VSWR up to which every phase passes. None when the least offset fails.
def largest_overdrive(points, vswr):
    table = _passing(points)
    offsets = sorted({o for v, _, o in table if v == vswr})
    if not offsets:
        raise ValueError(f"no point at VSWR {vswr:g}")
    best = None
    for offset in offsets:
        if not all(ok for (v, _, o), ok in table.items() if v == vswr and o == offset):
            break
        best = offset
    return best

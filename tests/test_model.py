import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import power, rapp
from model import params

ROOT = Path(__file__).parent.parent
F0 = 60e9

# a parameter set unlike the defaults in model/pa60.va, with the ranges unlike each other
VALUES = {"g_high": 8.0, "vsat_high": 2.2, "p_high": 1.3, "iq_high": 40e-3, "kdc_high": 12e-3,
          "g_low": 5.0, "vsat_low": 1.6, "p_low": 2.5, "iq_low": 25e-3, "kdc_low": 20e-3}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "pa60.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pa60.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


# the model alone between a 50 Ohm source of emf amplitude emf and a 50 Ohm load
def run(folder, osdi, values, emf, range_v, stop=3e-9):
    deck = folder / "model.sp"
    deck.write_text(f"""* pa60 model test
{params.card(values)}
vsup sup 0 3
vicc sup vcc 0
vrange range 0 {range_v}
bemf emf 0 v = {emf:.9g}*sin(6.283185307*{F0:g}*time)
rs emf rfin 50
rl rfout 0 50
ndut rfin rfout vcc 0 range pa60m
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2p {stop:g} 0 0.2p
let emf = v(emf)
let out = v(rfout)
let icc = i(vicc)
wrdata model.txt emf out icc
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = power.read_wrdata(folder / "model.txt")
    assert data["time"][-1] >= stop * 0.999
    # the last nanosecond, long after the detector's 200 ps settled
    start = stop - 1e-9
    vin = abs(power.fundamental(data["time"], data["emf"], F0, start, stop)) / 2
    vout = abs(power.fundamental(data["time"], data["out"], F0, start, stop))
    icc = power.average(data["time"], data["icc"], *power.periods(F0, start, stop)[:2])
    return vin, vout, icc


def test_small_signal_gain_is_g(tmp_path, osdi):
    vin, vout, icc = run(tmp_path, osdi, VALUES, 2e-3, 1.2)
    assert 20 * math.log10(vout / vin) == pytest.approx(20 * math.log10(VALUES["g_high"]), abs=0.05)
    assert icc == pytest.approx(VALUES["iq_high"] + VALUES["kdc_high"] * vout, rel=1e-3)


def test_output_at_g_a_equal_vsat(tmp_path, osdi):
    g, vsat, p = VALUES["g_high"], VALUES["vsat_high"], VALUES["p_high"]
    vin, vout, icc = run(tmp_path, osdi, VALUES, 2 * vsat / g, 1.2)
    assert vin == pytest.approx(vsat / g, rel=1e-3)
    assert vout / (g * vin) == pytest.approx(2 ** (-1 / (2 * p)), rel=3e-3)
    assert icc == pytest.approx(VALUES["iq_high"] + VALUES["kdc_high"] * vout, rel=3e-3)


def test_each_range_has_its_own_set(tmp_path, osdi):
    high = run(tmp_path, osdi, VALUES, 2e-3, 1.2)
    low = run(tmp_path, osdi, VALUES, 2e-3, 0)
    assert high[1] / high[0] == pytest.approx(VALUES["g_high"], rel=5e-3)
    assert low[1] / low[0] == pytest.approx(VALUES["g_low"], rel=5e-3)
    assert low[2] == pytest.approx(VALUES["iq_low"] + VALUES["kdc_low"] * low[1], rel=1e-3)
    # the low set's own saturation
    g, vsat, p = VALUES["g_low"], VALUES["vsat_low"], VALUES["p_low"]
    vin, vout, _ = run(tmp_path, osdi, VALUES, 2 * vsat / g, 0)
    assert vout / (g * vin) == pytest.approx(2 ** (-1 / (2 * p)), rel=3e-3)


def test_range_switches_at_half_the_logic_level(tmp_path, osdi):
    above = run(tmp_path, osdi, VALUES, 2e-3, 0.65)
    below = run(tmp_path, osdi, VALUES, 2e-3, 0.55)
    assert above[1] / above[0] == pytest.approx(VALUES["g_high"], rel=5e-3)
    assert below[1] / below[0] == pytest.approx(VALUES["g_low"], rel=5e-3)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "fit.params"
    params.write(path, VALUES, "test set")
    assert params.read(path) == pytest.approx(VALUES, rel=1e-5)
    assert params.card(VALUES).startswith(".model pa60m pa60 g_high=8 ")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        params.read(tmp_path / "absent.params")


@pytest.mark.parametrize("text, message", [
    ("g_high 8\n", "not 'name = value'"),
    ("g_high = eight\n", "not a number"),
    ("g_high = 8\ng_high = 8\n", "repeats"),
    ("g_hi = 8\n", "missing"),
    ("", "missing"),
])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "fit.params"
    good = "".join(f"{k} = {v}\n" for k, v in VALUES.items() if k != "g_high")
    path.write_text(good + text)
    with pytest.raises(ValueError, match=message):
        params.read(path)


@pytest.mark.parametrize("key, value, message", [
    ("p_low", 0.1, "outside"), ("vsat_high", 0.0, "above 0"), ("kdc_low", -1e-3, "negative"),
    ("g_high", float("nan"), "not finite"),
])
def test_parameter_out_of_range_fails(key, value, message):
    with pytest.raises(ValueError, match=message):
        params.check({**VALUES, key: value})


def test_rapp_gain_known_points():
    g, vsat, p = 7.0, 2.0, 1.5
    assert rapp.gain_db(1e-6, g, vsat, p) == pytest.approx(20 * math.log10(g), abs=1e-9)
    assert rapp.gain_db(vsat / g, g, vsat, p) == pytest.approx(20 * math.log10(g) - 10 / p * math.log10(2), abs=1e-12)
    # deep saturation: the output amplitude tends to Vsat
    vin = 1e3 * vsat / g
    assert vin * 10 ** (rapp.gain_db(vin, g, vsat, p) / 20) == pytest.approx(vsat, rel=1e-6)


def test_fit_recovers_a_rapp_curve():
    pavs = np.arange(-25.0, 8.0, 1.5)
    vin = rapp.amplitude(pavs)
    gain = rapp.gain_db(vin, 6.0, 1.8, 1.2)
    g, vsat, p, error = rapp.fit_gain(pavs, gain, judged_to_dbm=-5.0)
    assert (g, vsat, p) == pytest.approx((6.0, 1.8, 1.2), rel=2e-3)
    assert error < 0.005


def test_supply_fit_recovers_a_line():
    pavs = np.array([-25.0, -10.0, -5.0, 0.0, 5.0])
    aout = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    iq, kdc = rapp.fit_supply(pavs, aout, 0.03 + 0.01 * aout, slope_from_dbm=-5.0)
    assert (iq, kdc) == pytest.approx((0.03, 0.01), rel=1e-9)
    # only the steps from slope_from_dbm on set the slope
    bent = 0.03 + 0.01 * aout + np.array([0, 0.01, 0, 0, 0])
    assert rapp.fit_supply(pavs, aout, bent, slope_from_dbm=-5.0) == pytest.approx((iq, kdc), rel=1e-3)
    with pytest.raises(ValueError, match="kdc"):
        rapp.fit_supply(pavs, aout, 0.05 - 0.01 * aout, slope_from_dbm=-5.0)


def test_gain_error_only_up_to_compression():
    def step(pavs, gain):
        return power.Step(pavs_dbm=pavs, pout_dbm=pavs + gain, gain_db=gain, pdc_w=0.1, pae_pct=1.0, icc_a=0.03)
    transistor = [step(-20, 15.0), step(-10, 14.8), step(0, 13.5), step(5, 11.0)]
    model = [step(-20, 15.1), step(-10, 14.5), step(0, 13.6), step(5, 9.0)]
    assert rapp.gain_error_db(transistor, model, judged_to_dbm=-2.0) == pytest.approx(0.3)
    with pytest.raises(ValueError, match="drive"):
        rapp.gain_error_db(transistor, [step(-19, 15.0)] + model[1:], judged_to_dbm=0)


# the fit's drive convention against the simulated model: Pavs from a 50 Ohm source gives vin = amplitude(Pavs)
def test_fit_convention_matches_the_simulated_model(tmp_path, osdi):
    pavs = 5.0
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (pavs / 10))
    vin, vout, _ = run(tmp_path, osdi, VALUES, emf, 1.2)
    assert vin == pytest.approx(float(rapp.amplitude(pavs)), rel=1e-3)
    expected = rapp.gain_db(rapp.amplitude(pavs), VALUES["g_high"], VALUES["vsat_high"], VALUES["p_high"])
    # the detector's 120 GHz ripple, 0.7 % of the mean square with tau = 200 ps, moves the fundamental
    # by about 0.02 dB in compression
    assert 10 * math.log10((vout ** 2 / 100) / (emf ** 2 / 400)) == pytest.approx(float(expected), abs=0.05)


# the model sweep is the power testbench's deck with the model in place of the transistors
def test_model_deck_follows_the_power_testbench(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))

    text = bench.model_deck(tmp_path, "high", "1.2", params.card(VALUES)).read_text()
    source = (ROOT / "bench" / "power.sp").read_text()
    assert "ndut rfin rfout vcc 0 range pa60m" in text
    assert "xdut" not in text and "iref" not in text and "pa60.sp" not in text
    for line in ("rsource emf rfin 50", "rload rfout 0 50", "lsup sup sup_l 0.5n"):
        assert line in source and line in text
    assert f"nstep={bench.MODEL_STEPS}" in text
    assert (tmp_path / "model_high.spice").read_text().startswith(".model pa60m pa60 ")

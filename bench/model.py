import importlib.util
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import power, rapp  # noqa: E402
from model import params  # noqa: E402

# the power testbench's deck writer and ngspice runner, so that both testbenches drive alike
_spec = importlib.util.spec_from_file_location("power_bench", ROOT / "bench" / "power.py")
power_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(power_bench)

F0 = power_bench.F0
IREF = power_bench.IREF
IDLE = power_bench.IDLE
STEP = power_bench.STEP
SMALL = power_bench.SMALL

# One stepped sweep a range on the transistors: -25 dBm, then -16 to +8 dBm in 1.5 dB steps,
# past 1 dB compression in both ranges at every corner and about 5 dB into it in the high range.
START = -16.0
PSTEP = 1.5
STEPS = 17
# the model continues at the same steps into deep saturation, to +20 dBm
MODEL_STEPS = 25


windows = power_bench.windows


def settings(level, steps):
    return {"range_level": level, "f0": F0, "tidle": IDLE, "tstep": STEP, "pfirst": SMALL,
            "pstart": START, "pstep": PSTEP, "nstep": steps, "pdwell": -200}


def transistor_sweep(folder, rng, level, vdd):
    stop = power_bench.sweep_stop(STEPS)
    data = power_bench.simulate(folder, f"transistors_{rng}", settings(level, STEPS), stop)
    last = windows(STEPS)[-1]
    return power.analyse(data, windows(STEPS), F0, vdd, IREF), power_bench.vcb_peak(data, *last)


# the power testbench's deck with the model in place of the transistors; the reference current
# is in the model's Iq, so its source goes
def model_deck(folder, rng, level, card):
    text = (ROOT / "bench" / "power.sp").read_text()
    swaps = [
        (r"(?m)^\.include \.\./circuit/pa60\.sp$", f".include model_{rng}.spice"),
        (r"(?m)^\.param vdd=.*$", ""),
        (r"(?m)^iref sup iref 100u$", ""),
        (r"(?m)^xdut rfin rfout vcc 0 iref range pa60$", "ndut rfin rfout vcc 0 range pa60m"),
        (r"(?m)^save .*$", "save v(emf) v(rfout) i(vicc)"),
        (r"(?m)^let vb2 = .*$", ""),
        (r"(?m)^let coll = .*$", ""),
        (r"(?m)^wrdata power\.txt emf out icc vb2 coll$", f"wrdata model_{rng}.txt emf out icc"),
        (r"(?m)^\.param range_level=.*$",
         ".param " + " ".join(f"{k}={v}" for k, v in settings(level, MODEL_STEPS).items())),
        (r"(?m)^tran .*$", f"tran 0.4p {power_bench.sweep_stop(MODEL_STEPS):.6g} 0 0.4p"),
    ]
    for pattern, new in swaps:
        text, count = re.subn(pattern, new, text)
        if count != 1:
            sys.exit(f"model: the power testbench deck has {count} lines matching {pattern!r}, expected one")
    # a card file for each range, because the two ranges run side by side
    (folder / f"model_{rng}.spice").write_text(card + "\n")
    header = os.environ["SIGNOFF_HEADER"]
    path = folder / f"model_{rng}.sp"
    body = text.split("\n", 1)[1]
    path.write_text(f"* pa60 model sweep, {rng} range\n.include \"{header}\"\n{body}")
    return path


def model_sweep(folder, rng, level, card, vdd):
    data = power_bench.run(folder, model_deck(folder, rng, level, card), power_bench.sweep_stop(MODEL_STEPS))
    # the model draws IREF inside Iq
    return power.analyse(data, windows(MODEL_STEPS), F0, vdd, 0.0)


# The two ranges are separate decks in separate files, so their ngspice runs (one thread each) go
# side by side; a failure in either stops the testbench as it would run alone.
def both(levels, run):
    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        futures = {rng: pool.submit(run, rng, level) for rng, level in levels.items()}
        return {rng: future.result() for rng, future in futures.items()}


def show(label, steps):
    for step in steps:
        print(f"# {label} {step.pavs_dbm:7.2f} dBm in {step.pout_dbm:7.2f} dBm out {step.gain_db:6.2f} dB "
              f"{1e3 * step.icc_a:7.2f} mA {step.pae_pct:6.2f} %")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    levels = {"high": os.environ["SIGNOFF_VLOGIC"], "low": 0}

    # transistors, then the fit of each range
    swept = both(levels, lambda rng, level: transistor_sweep(folder, rng, level, vdd))
    measured, limits, values, peaks = {}, {}, {}, {}
    for rng, level in levels.items():
        steps, peak = swept[rng]
        peaks[rng] = peak
        one = power.compression(steps, 1.0)
        if one is None:
            sys.exit(f"model: the {rng}-range transistor sweep never reached 1 dB compression "
                     f"(last step {steps[-1].gain_db:.2f} dB against {steps[0].gain_db:.2f} dB)")
        pavs = [s.pavs_dbm for s in steps]
        g, vsat, p, fit_error = rapp.fit_gain(pavs, [s.gain_db for s in steps], one.pavs_dbm)
        aout = rapp.amplitude([s.pout_dbm for s in steps])
        iq, kdc = rapp.fit_supply(pavs, aout, [s.icc_a + IREF for s in steps], one.pavs_dbm)
        values.update({f"g_{rng}": g, f"vsat_{rng}": vsat, f"p_{rng}": p, f"iq_{rng}": iq, f"kdc_{rng}": kdc})
        measured[rng], limits[rng] = steps, one.pavs_dbm
        print(f"# {rng}: 1 dB compression at {one.pavs_dbm:.2f} dBm available; fit's largest error "
              f"{fit_error:.3f} dB up to it")

    params.write(folder / "fit.params", values,
                 f"pa60 model parameters fitted by bench/model.py at corner {corner}, {vdd:g} V\n"
                 "from the transistor sweeps in this folder")
    card = params.card(params.read(folder / "fit.params"))

    # the model through the same source and load, at the same steps and on into saturation
    modelled = both(levels, lambda rng, level: model_sweep(folder, rng, level, card, vdd))

    errors = {}
    for rng in levels:
        show(f"{rng} transistors", measured[rng])
        show(f"{rng} model", modelled[rng])
        errors[rng] = rapp.gain_error_db(measured[rng], modelled[rng][:len(measured[rng])], limits[rng])
        print(f"# {rng}: G {20 * math.log10(values[f'g_{rng}']):.3f} dB, Vsat {values[f'vsat_{rng}']:.4f} V, "
              f"p {values[f'p_{rng}']:.3f}, Iq {1e3 * values[f'iq_{rng}']:.3f} mA, "
              f"kdc {1e3 * values[f'kdc_{rng}']:.3f} mA/V; largest gain error {errors[rng]:.3f} dB")

    high = modelled["high"]
    one = power.compression(high, 1.0)
    if one is None:
        sys.exit("model: the model's own sweep never reached 1 dB compression")
    print(f"gain_error_db = {max(errors.values()):.4f}")
    print(f"gain_error_high_db = {errors['high']:.4f}")
    print(f"gain_error_low_db = {errors['low']:.4f}")
    print(f"gain_db = {power.gain_ss_db(high):.4f}")
    print(f"gain_low_db = {power.gain_ss_db(modelled['low']):.4f}")
    print(f"op1db_dbm = {one.pout_dbm:.4f}")
    print(f"psat_dbm = {max(s.pout_dbm for s in high):.4f}")
    print(f"pae_peak_pct = {max(s.pae_pct for s in high):.4f}")
    # the transistors' own figures over their shorter sweep, for comparison
    print(f"pout_last_transistors_dbm = {measured['high'][-1].pout_dbm:.4f}")
    print(f"pae_peak_transistors_pct = {max(s.pae_pct for s in measured['high']):.4f}")
    print(f"vcb_peak_deep_v = {max(peaks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the s-parameter testbench, swept to 300 GHz for the datasheet's mu curve
SWEEP = "sp lin 2991 1e9 300e9"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (ROOT / "bench" / "sparam.sp").read_text()

    text, count = re.subn(r"(?m)^sp lin .*$", SWEEP, text)
    if count != 2:
        sys.exit(f"sparam_wide: expected two sweeps in bench/sparam.sp, found {count}")
    # the listed cells come from signoff's netlist, the top from the project
    text = re.sub(r"(?m)^\.include \.\./circuit/(pa_core|ce_bias|match_in|match_out|feedback)\.sp\n", "", text)
    text, count = re.subn(r"(?m)^\.include \.\./circuit/pa60\.sp$", f'.include "{ROOT}/circuit/pa60.sp"', text)
    if count != 1:
        sys.exit("sparam_wide: bench/sparam.sp no longer includes circuit/pa60.sp")
    text = re.sub(r"(?m)^\.param vdd=.*$", "", text)

    title, body = text.split("\n", 1)
    deck = folder / "wide.sp"
    deck.write_text(f"{title}, to 300 GHz\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                    f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "wide.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        sys.exit(f"sparam_wide: ngspice failed, see {folder / 'wide.log'}")

    sys.path.insert(0, str(ROOT))
    from measure.sparam import read_s2p  # noqa: E402
    from measure.stability import mu  # noqa: E402
    for rng in ("high", "low"):
        network = read_s2p(folder / f"{rng}.s2p")
        print(f"mu_min_{rng}_300 = {min(mu(network.s)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

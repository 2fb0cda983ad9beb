import math
import re

# parameter names of model/pa60.va that a fit sets, each range with its own set
NAMES = ("g", "vsat", "p", "iq", "kdc")
RANGES = ("high", "low")
KEYS = tuple(f"{name}_{rng}" for rng in RANGES for name in NAMES)

# the Verilog-A model's own bounds on p
P_RANGE = (0.3, 20.0)

LINE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)$")


def check(values):
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise ValueError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    for key in KEYS:
        value = values[key]
        if not math.isfinite(value):
            raise ValueError(f"{key} = {value!r} is not finite")
        if key.startswith(("iq", "kdc")) and value < 0:
            raise ValueError(f"{key} = {value:g} is negative")
        if key.startswith(("g_", "vsat", "iq")) and not value > 0:
            raise ValueError(f"{key} = {value:g} must be above 0")
        if key.startswith("p_") and not P_RANGE[0] <= value <= P_RANGE[1]:
            raise ValueError(f"{key} = {value:g} is outside {P_RANGE[0]:g} to {P_RANGE[1]:g}")
    return values


# one "key = value" a line; '#' starts a comment
def read(path):
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from exc

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line!r}")
        key, field = match.groups()
        if key in values:
            raise ValueError(f"{path}: line {number} repeats {key}")
        try:
            values[key] = float(field)
        except ValueError as exc:
            raise ValueError(f"{path}: line {number}: {field!r} is not a number") from exc
    try:
        return check(values)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc


def write(path, values, comment):
    check(values)
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{key} = {values[key]:.6g}" for key in KEYS]
    with open(path, "w", encoding="ascii") as stream:
        stream.write("\n".join(lines) + "\n")


# ngspice model card of the OSDI module pa60
def card(values, name="pa60m"):
    check(values)
    return f".model {name} pa60 " + " ".join(f"{key}={values[key]:.6g}" for key in KEYS)

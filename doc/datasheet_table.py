#!/usr/bin/env python3

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADINGS = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Where", "Testbench and netlist"]
WIDTHS = "30 7 7 7 12 5 18 14"

# what each testbench simulates in the signoff run
NETLISTS = {
    "sparam": "extracted core",
    "power_high": "extracted core",
    "power_low": "extracted core",
    "dc": "extracted core",
    "bias_loop": "extracted core",
    "powerup": "extracted core",
    "wiring": "schematic core with the wiring table",
    "wired_sparam": "wired core: schematic core with the wiring table and the extracted capacitors",
    "wired_power": "wired core: schematic core with the wiring table and the extracted capacitors",
    "model": "model fitted to the extracted core",
}
DASH = "\\-"
COUNTS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten",
          "eleven", "twelve"]


# spec rows in file order, an included file's rows ahead of its includer's
def read_specs(config, root=ROOT):
    config = Path(config)
    try:
        with open(config, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ValueError(f"{config}: cannot read: {exc}") from exc

    specs = []
    # includes are named from the project root, as signoff names them
    if "include" in data:
        specs += read_specs(Path(root) / data["include"], root)
    for spec in data.get("spec", []):
        if "name" not in spec or "about" not in spec:
            raise ValueError(f"{config}: a [[spec]] table has no name or no about")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{config}: spec {spec['name']} has neither min nor max")
        specs.append(spec)

    names = [spec["name"] for spec in specs]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{config}: spec {name} is defined twice")
    return specs


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from exc

    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: the first line must be {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise ValueError(f"{path}: line {number} has no row name or no where")
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: value is not finite")
        if where in values.get(row, {}):
            raise ValueError(f"{path}: line {number}: {row} at {where} is given twice")
        values.setdefault(row, {})[where] = (value, unit)
    return values


# four significant figures, never an exponent
def number(x):
    if x == 0:
        return "0"
    places = 3 - math.floor(math.log10(abs(x)))
    if places >= 0:
        return f"{x:.{places}f}"
    return f"{round(x, places):.0f}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def sample(where):
    words = where.split()
    if "sample" not in words:
        return None
    index = words.index("sample")
    try:
        return words[0], int(words[index + 1])
    except (IndexError, ValueError):
        raise ValueError(f"where {where!r} has no sample number") from None


def place(measured, least, greatest):
    samples = {where: sample(where) for where in measured}
    if all(samples.values()):
        corners = list(dict.fromkeys(corner for corner, _ in samples.values()))
        count = len({index for _, index in samples.values()})
        counted = COUNTS[count] if count < len(COUNTS) else str(count)
        text = f"{counted} sample{'s' if count > 1 else ''} at {' and '.join(corners)}"
        if count > 1:
            text += f", least in sample {samples[least][1]}, greatest in sample {samples[greatest][1]}"
        return text
    if least == greatest:
        return least
    return f"least at {least}, greatest at {greatest}"


def cells(spec, measured):
    unit = spec.get("unit", "")
    if not measured:
        return [spec["about"], DASH, DASH, DASH, limit(spec), unit, "not measured", source(spec)]

    for where, (_, given) in measured.items():
        if given != unit:
            raise ValueError(f"{spec['name']} at {where} is in {given!r}, the TOML says {unit!r}")
    least = min(measured, key=lambda where: measured[where][0])
    greatest = max(measured, key=lambda where: measured[where][0])
    typical = DASH
    at_tt = [where for where in measured if where.split()[0] == "tt"]
    plain = [where for where in at_tt if sample(where) is None]
    if plain:
        # the nominal supply where a row also runs at others
        where = "tt" if "tt" in plain else next((w for w in plain if "vdd=3.0" in w.split()), plain[0])
        typical = number(measured[where][0])
    elif at_tt:
        typical = number(sum(measured[where][0] for where in at_tt) / len(at_tt))
    return [spec["about"], number(measured[least][0]), typical, number(measured[greatest][0]),
            limit(spec), unit, place(measured, least, greatest), source(spec)]


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in NETLISTS:
        raise ValueError(f"{spec['name']}: no netlist is known for testbench {bench}")
    return f"{bench}, {NETLISTS[bench]}"


def escape(text):
    for character in "\\*`|":
        text = text.replace(character, "\\" + character)
    return text


def render(rows, source):
    lines = [f".. This file is generated by doc/datasheet_table.py from a signoff run's values.csv "
             "and must not be edited by hand.",
             f"   Source: {source}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             f"   :widths: {WIDTHS}",
             ""]
    for row in [HEADINGS] + rows:
        for column, text in enumerate(row):
            text = text if text == DASH else escape(text)
            lines.append(f"   {'*' if column == 0 else ' '} - {text}".rstrip())
    return "\n".join(lines) + "\n"


def write_table(values_path, out_path, config=ROOT / "signoff" / "pa60.toml", root=ROOT):
    specs = read_specs(config, root)
    values = read_values(values_path)

    defined = {spec["name"] for spec in specs}
    unknown = sorted(set(values) - defined)
    if unknown:
        raise ValueError(f"{values_path}: no TOML defines the rows {', '.join(unknown)}")

    rows = [cells(spec, values.get(spec["name"], {})) for spec in specs]
    text = render(rows, values_path)
    Path(out_path).write_text(text, encoding="utf-8")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a signoff run's values.csv")
    parser.add_argument("--values", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "pa60.toml")
    args = parser.parse_args(argv)

    try:
        write_table(args.values, args.out, args.config)
    except ValueError as exc:
        sys.exit(f"datasheet_table: {exc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

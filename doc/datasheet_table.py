"""The datasheet's table of rows, from the locked limits and a sign-off run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER = re.compile(r"^([a-z]+(?:_[a-z]+)?)")


class TableError(RuntimeError):
    pass


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "printed"


def worst_text(spec, values):
    """Worst value at one corner, or mean and 3 sigma about it for a sampled row."""
    if not values:
        return ""
    if spec.get("samples"):
        # signoff reports a sampled row by its statistic's two ends
        return f"{min(values):.3g} to {max(values):.3g}"
    if "max" in spec and "min" not in spec:
        return f"{max(values):.4g}"
    if "min" in spec and "max" not in spec:
        return f"{min(values):.4g}"
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return f"{max(values, key=lambda value: abs(value - middle)):.4g}"
    return ", ".join(f"{value:.4g}" for value in values)


def view(spec):
    """What the row's figure came from: every transistor bench runs the extracted core and bank."""
    bench = spec["figure"].split(".")[0]
    return {"model": "model, parameters from block runs on the extracted core and bank",
            "agreement": "model against a transistor bisection, extracted core and bank"}.get(
        bench, "transistors, extracted core and bank, other cells from their schematics")


def table(limits, values_csv):
    specs = tomllib.loads(limits.read_text()).get("spec", [])
    if not specs:
        raise TableError(f"{limits} holds no [[spec]] rows")
    if not values_csv.exists():
        raise TableError(f"no {values_csv}")
    found = {}
    with open(values_csv, newline="") as stream:
        for row in csv.DictReader(stream):
            match = CORNER.match(row["where"])
            if not match:
                raise TableError(f"cannot read a corner from {row['where']!r}")
            found.setdefault((row["row"], match.group(1)), []).append(float(row["value"]))
    lines = ["| Row | Unit | Limit | " + " | ".join(CORNERS) + " | View |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for spec in specs:
        name = spec["name"] + (", stretch" if spec.get("stretch") else "")
        if spec.get("samples"):
            name += f", mean ± 3σ of {spec['samples']} samples"
        cells = [worst_text(spec, found.get((spec["name"], corner), [])) for corner in CORNERS]
        lines.append(f"| {name} | {spec.get('unit', '')} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {view(spec)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", type=Path, default=Path("signoff/fennel_lock.limits.toml"))
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(table(arguments.limits, arguments.values))
    except (TableError, KeyError, ValueError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Merges parallel kit devices of an extracted netlist into one instance each, for faster simulation.

Magic extracts every finger and every unit as a device of its own, and the macro's transients slow
down with the instance count. Devices with the same model, terminals and size are merged into one
instance with mult and m set to their count. The kit scales mismatch by 1/sqrt(w * l * mult), so
the merged instance draws the mismatch of the whole group, and its diffusion areas and perimeters
are the group's mean so that m restores their sum. Capacitors and every other line pass unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$", re.I)
TERMINALS = {"mos": 4, "cap_mim": 2, "res": 3}


class NetlistError(ValueError):
    pass


def kind_of(model):
    if MOS.match(model):
        return "mos"
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "cap_mim"
    if model.startswith("sky130_fd_pr__res_"):
        return "res"
    return None


def number(text, line):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r} in {line!r}") from None


def parse_device(line):
    """(kind, model, terminals, parameters) of a kit device line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].upper() != "X":
        return None
    split = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    model = fields[split - 1]
    kind = kind_of(model)
    if kind is None:
        return None
    terminals = fields[1:split - 1]
    if len(terminals) != TERMINALS[kind]:
        raise NetlistError(f"{model} needs {TERMINALS[kind]} terminals: {line!r}")
    parameters = {}
    for field in fields[split:]:
        found = PARAMETER.match(field)
        if not found:
            raise NetlistError(f"unreadable parameter {field!r} in {line!r}")
        parameters[found.group(1).lower()] = found.group(2)
    if "mult" in parameters or "m" in parameters:
        raise NetlistError(f"device already multiplied: {line!r}")
    return kind, model, terminals, parameters


def reduce(text):
    if re.search(r"^\+", text, re.M):
        raise NetlistError("continuation lines are not read; write the netlist one device a line")
    groups = {}
    order = []
    out = []
    for line in text.splitlines():
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        kind, model, terminals, parameters = device

        # Drain and source swap freely, and their areas swap with them.
        if kind == "mos" and terminals[2] < terminals[0]:
            terminals = [terminals[2], terminals[1], terminals[0], terminals[3]]
            parameters = dict(parameters)
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")

        size = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS))
        key = (model, tuple(terminals), size)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append({name: number(parameters.get(name, "0"), line) for name in AREAS})

    lines = []
    for index, entry in enumerate(out):
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, terminals, size = entry
        members = groups[entry]
        count = len(members)
        fields = [f"Xmerged{index}", *terminals, model, *(f"{key}={value}" for key, value in size)]
        if kind_of(model) == "mos":
            fields += [f"{name}={sum(member[name] for member in members) / count:.6g}" for name in AREAS]
        fields += [f"mult={count}", f"m={count}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.source.exists():
        print(f"reduce_extracted: no netlist at {arguments.source}", file=sys.stderr)
        return 1
    try:
        reduced = reduce(arguments.source.read_text())
    except NetlistError as error:
        print(f"reduce_extracted: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.write_text(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Magic's flat extraction with parallel transistor fingers merged, for faster simulation."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$", re.I)


class NetlistError(Exception):
    """The extracted netlist cannot be read."""


def spice_number(text):
    """A SPICE number with its scale suffix (Magic writes 1.27318k)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_parameters(fields, number):
    parameters = OrderedDict()
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"line {number}: {field!r} is not name=value")
        parameters[name.lower()] = value
    return parameters


def join_continuations(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def merge(text):
    """The netlist with every group of transistors on the same four nets and of the same model,
    width and length written as one instance with m and mult equal to the group's size and the
    fingers' mean junction areas. Drain and source are compared as a pair, because Magic
    names them by position and alternate fingers come out swapped. Every other line, every
    capacitance included, is kept as it is."""
    lines = join_continuations(text)
    if not any(re.match(r"\.subckt\s", line, re.I) for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(re.match(r"\.ends\b", line, re.I) for _, line in lines):
        raise NetlistError("no .ends in the netlist")

    groups = OrderedDict()
    output = []
    for number, line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            output.append(line)
            continue
        positional = fields
        for index, field in enumerate(fields):
            if "=" in field:
                positional = fields[:index]
                break
        if len(positional) < 3:
            raise NetlistError(f"line {number}: an instance needs nets and a model: {line!r}")
        model = positional[-1]
        if not MOS_MODEL.match(model):
            output.append(line)
            continue
        if len(positional) != 6:
            raise NetlistError(f"line {number}: a transistor needs four nets: {line!r}")
        drain, gate, source, bulk = positional[1:5]
        parameters = parse_parameters(fields[len(positional):], number)
        missing = [name for name in ("w", "l") + AREAS if name not in parameters]
        if missing:
            raise NetlistError(f"line {number}: transistor without {', '.join(missing)}")
        if "m" in parameters or "mult" in parameters or "nf" in parameters:
            raise NetlistError(f"line {number}: transistor already multiplied: {line!r}")
        try:
            areas = {name: spice_number(parameters[name]) for name in AREAS}
        except ValueError as error:
            raise NetlistError(f"line {number}: {error}") from error
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, drain, gate, source, bulk, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "fingers": []}
            output.append(key)
        groups[key]["fingers"].append(areas)

    written = []
    for item in output:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        fingers = groups[item]["fingers"]
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in AREAS}
        areas = " ".join(f"{name}={mean[name]:.6g}" for name in AREAS)
        written.append(f"{groups[item]['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={width} l={length} {areas} m={count} mult={count}")
    return "\n".join(written) + "\n"


def counts(text):
    """Transistor fingers and capacitors of a netlist, as a check that nothing was lost."""
    fingers = capacitors = 0
    for _, line in join_continuations(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Cc":
            capacitors += 1
        elif fields[0][0] in "Xx":
            positional = [field for field in fields if "=" not in field]
            if MOS_MODEL.match(positional[-1]):
                match = re.search(r"\bm=(\d+)", line)
                fingers += int(match.group(1)) if match else 1
    return fingers, capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat extraction written by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"extracted: {args.source}: {error}", file=sys.stderr)
        return 1
    before, after = counts(text), counts(merged)
    if before != after:
        print(f"extracted: fingers or capacitors lost: {before} against {after}", file=sys.stderr)
        return 1
    instances = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by python3 -m proquad.extracted from {args.source}\n" + merged)
    print(f"{target}: {before[0]} fingers and {before[1]} capacitors, {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

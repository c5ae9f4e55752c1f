#!/usr/bin/env python3
"""Merge the equal parallel fingers of an extracted netlist into one device with a multiplier each.

usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys

AVERAGED = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def number(text):
    """A SPICE number, with its scale suffix (Magic writes large diffusion sums as 1.2385k)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mosfet(line):
    """(name, [d, g, s, b], model, {parameter: value}) of an X line whose model is a MOSFET."""
    tokens = line.split()
    if len(tokens) < 6:
        raise ValueError(f"short device line: {line!r}")
    name, nodes, model = tokens[0], tokens[1:5], tokens[5]
    parameters = {}
    for token in tokens[6:]:
        key, sep, value = token.partition("=")
        if not sep:
            raise ValueError(f"parameter without a value in {line!r}")
        try:
            parameters[key.lower()] = number(value)
        except ValueError as error:
            raise ValueError(f"parameter {token!r} does not parse in {line!r}") from error
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"device without {key}: {line!r}")
    return name, nodes, model, parameters


def is_mosfet(tokens):
    return len(tokens) > 5 and tokens[0][0] in "Xx" and "fet" in tokens[5]


def merge(text):
    """The netlist with equal parallel MOSFET fingers and parallel capacitors merged.

    Fingers are merged when model, gate, body, width and length agree and the two diffusion nets
    are the same pair in either order. They become one device of the finger's width with m set to
    their count, so the model keeps the bin and the narrow-width behaviour of one finger, and the
    junction areas and perimeters are their mean. The kit's mult is set to the same count, because
    the models scale their mismatch by the gate area times mult, and m alone would give the merged
    device the mismatch of a single finger. Capacitors between the same two nets add up.
    Every other line is kept as it is.
    """
    out = []
    devices = {}
    capacitors = {}
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and is_mosfet(tokens):
            name, (drain, gate, source, body), model, parameters = parse_mosfet(line)
            if "m" in parameters or "mult" in parameters:
                raise ValueError(f"device already has a multiplier: {line!r}")
            key = (model, gate, body, parameters["w"], parameters["l"], frozenset((drain, source)))
            if key in devices:
                kept = devices[key]
                kept[4] += 1
                for item in AVERAGED:
                    kept[3][item] = kept[3].get(item, 0.0) + parameters.get(item, 0.0)
            else:
                devices[key] = [name, (drain, gate, source, body), model, dict(parameters), 1]
                out.append(key)
        elif tokens and tokens[0][0] in "Cc" and len(tokens) == 4:
            try:
                value = number(tokens[3])
            except ValueError as error:
                raise ValueError(f"capacitor value does not parse: {line!r}") from error
            pair = frozenset(tokens[1:3])
            if len(pair) == 1:
                continue
            if pair not in capacitors:
                capacitors[pair] = [tokens[0], tokens[1], tokens[2], 0.0]
                out.append(pair)
            capacitors[pair][3] += value
        else:
            out.append(line)

    if not any(isinstance(item, str) and item.lower().startswith(".ends") for item in out):
        raise ValueError("the netlist has no .ends, so it is cut")
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            name, nodes, model, parameters, count = devices[item]
            values = " ".join(f"{key}={parameters[key] / (count if key in AVERAGED else 1):.6g}"
                              for key in parameters)
            multiplier = f" m={count} mult={count}" if count > 1 else ""
            text_out.append(f"{name} {' '.join(nodes)} {model} {values}{multiplier}")
        elif isinstance(item, frozenset):
            name, first, second, value = capacitors[item]
            text_out.append(f"{name} {first} {second} {value:.6g}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"


def total_capacitance(text):
    total = 0.0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc" and len(tokens) == 4 and len(set(tokens[1:3])) == 2:
            total += number(tokens[3])
    return total


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by layout/merge_fingers.py, equal parallel fingers with m\n")
        handle.write(merged)
    count = sum(1 for line in logical_lines(text) if is_mosfet(line.split()))
    kept = sum(1 for line in logical_lines(merged) if is_mosfet(line.split()))
    print(f"{source}: {count} MOSFET fingers as {kept} devices, "
          f"{total_capacitance(merged) * 1e15:.1f} fF of {total_capacitance(text) * 1e15:.1f} fF kept")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")

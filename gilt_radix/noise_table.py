"""Integrated noise of the ota_noise bench grouped by the role of each device in stage A."""

import math
import os
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import netlist  # noqa: E402

GENERATORS_FILE = "noise_generators.txt"
CELLS_FILE = "cells.spice"
TABLE_FILE = "noise_table.md"
RESIDUE_LIMIT_V = 0.01
CLOSURE = 0.005         # groups must add up to the total within this share of its power

MOSFET_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                "rd", "rs", "rg"}
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)

# rows of the table, in printing order
GROUPS = [
    ("input_pair", "input pair"),
    ("tail", "tail source"),
    ("fold_sinks", "fold sinks"),
    ("cmfb_sinks", "CMFB sinks"),
    ("pmos_sources", "PMOS sources"),
    ("pmos_cascodes", "PMOS cascodes"),
    ("nmos_cascodes", "NMOS cascodes"),
    ("booster_tails", "booster tails"),
    ("booster_inputs", "booster inputs"),
    ("booster_mirrors", "booster mirrors"),
    ("ota_bias", "OTA bias and replica"),
    ("feedback_gate", "feedback gate"),
    ("stage_a_other", "other devices of stage A"),
    ("stage_b", "stage B"),
    ("comparators", "comparators"),
    ("bias_block", "bias block"),
    ("sources", "sources and terminations"),
]


class TableError(RuntimeError):
    pass


def read_values(text):
    """name: value of every 'name = value' line ngspice printed."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def generator(name):
    """(element path, 'flicker' or 'thermal') of one generator's integrated output noise, or None
    for a device total, which only repeats its parts."""
    if not name.startswith("onoise_total") or name == "onoise_total":
        return None
    rest = name[len("onoise_total"):]
    if rest.startswith(".m."):
        path, _, part = rest[3:].rpartition(".")
        if part not in MOSFET_PARTS:
            return None
        return path.split("."), "flicker" if part == "1overf" else "thermal"
    match = re.match(r"^_(?:r\.)?(.+)_(thermal|1overf)$", rest)
    if match:
        kind = "flicker" if match.group(2) == "1overf" else "thermal"
        return match.group(1).split("."), kind
    return None


def flat_name(path):
    """Name of an element of a subcircuit once gilt_radix.netlist.flatten has expanded it."""
    name = path[-1]
    for instance in reversed(path[:-1]):
        name = netlist.child_name(instance, name)
    return name


def find_element(stage, path):
    """The flattened element of stage that the generator path lies in, kit-internal levels cut."""
    for length in range(len(path), 0, -1):
        element = stage.get(flat_name(path[:length]))
        if element is not None:
            return element
    raise TableError("no element of the stage holds generator " + ".".join(path))


def stage_role(element):
    """Group of one device of stage A, from the nets its terminals are on."""
    nodes = element.nodes
    if element.is_mosfet():
        drain, gate, source, _ = nodes
        ends = {drain, source}
        if gate in ("topp", "topn"):
            return "input_pair"
        if "xota_tail" in ends:
            return "tail"
        if ends & {"xota_foldp", "xota_foldn"} and "vss" in ends:
            return "cmfb_sinks" if gate == "cmfb" else "fold_sinks"
        if ends & {"xota_srcp", "xota_srcn"}:
            return "pmos_cascodes" if gate == "xota_vcasp" else "pmos_sources"
        if gate in ("xota_gcasp", "xota_gcasn"):
            return "nmos_cascodes"
        if ends & {"xota_btp", "xota_btn"}:
            return "booster_inputs" if "vdd" not in ends else "booster_tails"
        if gate in ("xota_bdp", "xota_bdn"):
            return "booster_mirrors"
        if ends & {"fp", "fn"} and ends & {"outp", "outn"}:
            return "feedback_gate"
    if any(node.startswith("xota_") or node in ("vbias", "ibias") for node in nodes):
        return "ota_bias"
    return "stage_a_other"


def group_of(path, stage):
    top = path[0]
    if top == "xa":
        return stage_role(find_element(stage, path[1:]))
    if top == "xb":
        return "stage_b"
    if top.startswith("xcomp"):
        return "comparators"
    if top == "xbias":
        return "bias_block"
    if len(path) == 1:
        return "sources"
    raise TableError("generator " + ".".join(path) + " lies in no known instance")


def tabulate(values, stage):
    """{group: {'thermal': V^2, 'flicker': V^2}} and the total in V rms."""
    if "onoise_total" not in values:
        raise TableError("no onoise_total among the printed values")
    total = values["onoise_total"]
    if not total > 0:
        raise TableError(f"onoise_total is {total}")
    powers = {key: {"thermal": 0.0, "flicker": 0.0} for key, _ in GROUPS}
    found = 0
    for name, value in values.items():
        parsed = generator(name)
        if parsed is None:
            continue
        if math.isnan(value) or value < 0:
            raise TableError(f"{name} is {value}")
        path, kind = parsed
        powers[group_of(path, stage)][kind] += value ** 2
        found += 1
    if not found:
        raise TableError("no noise generator among the printed values")
    summed = sum(p["thermal"] + p["flicker"] for p in powers.values())
    if abs(summed - total ** 2) > CLOSURE * total ** 2:
        raise TableError(f"generators add up to {1e6 * math.sqrt(summed):.2f} uV, "
                         f"not the total of {1e6 * total:.2f} uV")
    return powers, total


def markdown(powers, total):
    lines = ["| group | thermal (uV) | flicker (uV) | total (uV) | share of power |",
             "| --- | ---: | ---: | ---: | ---: |"]
    for key, title in GROUPS:
        thermal, flicker = powers[key]["thermal"], powers[key]["flicker"]
        share = (thermal + flicker) / total ** 2
        lines.append(f"| {title} | {1e6 * math.sqrt(thermal):.1f} | {1e6 * math.sqrt(flicker):.1f} "
                     f"| {1e6 * math.sqrt(thermal + flicker):.1f} | {100 * share:.1f} % |")
    thermal = sum(p["thermal"] for p in powers.values())
    flicker = sum(p["flicker"] for p in powers.values())
    lines.append(f"| all | {1e6 * math.sqrt(thermal):.1f} | {1e6 * math.sqrt(flicker):.1f} "
                 f"| {1e6 * total:.1f} | 100 % |")
    return "\n".join(lines) + "\n"


def run(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        log = read_values(handle.read())
    if "residue_v" not in log:
        raise TableError("the run printed no residue_v")
    if abs(log["residue_v"]) > RESIDUE_LIMIT_V:
        raise TableError(f"the stage holds {log['residue_v']:.4f} V of residue, not 0")
    with open(os.path.join(folder, GENERATORS_FILE)) as handle:
        values = read_values(handle.read())
    library = netlist.read(os.path.join(folder, CELLS_FILE))
    stage = {element.name: element for element in netlist.flatten(library, "mdac").elements}
    powers, total = tabulate(values, stage)
    with open(os.path.join(folder, TABLE_FILE), "w") as handle:
        handle.write(markdown(powers, total))
    for key, _ in GROUPS:
        print(f"{key}_uv = {1e6 * math.sqrt(powers[key]['thermal'] + powers[key]['flicker']):.2f}")
    for kind in ("thermal", "flicker"):
        print(f"{kind}_uv = {1e6 * math.sqrt(sum(p[kind] for p in powers.values())):.2f}")
    print(f"total_uv = {1e6 * total:.2f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run(folder)
    except (OSError, ValueError, TableError) as error:
        print(f"noise table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

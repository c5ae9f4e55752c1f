"""Decision records written by the convert testbench."""

import re

from .calibration import DECISIONS

NORMAL, CAL_A_PLUS, CAL_A_MINUS, CAL_B_PLUS, CAL_B_MINUS = 0, 1, 2, 3, 4
FRAME_PERIODS = 8
CALIBRATION_ORDER = (CAL_A_PLUS, CAL_A_MINUS, CAL_B_PLUS, CAL_B_MINUS)

VALID = "valid"
KIND_BITS = ["kind2", "kind1", "kind0"]
DECISION_BITS = [f"dec{15 - j}" for j in range(DECISIONS)]   # d1 is dec15
CODE_BITS = [f"code{9 - j}" for j in range(10)]

_VAR = re.compile(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end")


def read_vcd_records(text, with_code=False, with_time=False):
    """Frames of a VCD dump of the logic's record pins.

    Each rising edge of valid yields (kind, [d1..d16]) with the values that stand at that instant,
    and (kind, [d1..d16], code) with the product code pins as well when with_code is set. With
    with_time the edge's time in ps comes last.
    A missing signal, an unknown value in a record or a line that does not parse raises ValueError.
    """
    if "$enddefinitions" not in text:
        raise ValueError("decision dump has no header end, so it is cut or not a VCD file")
    header, body = text.split("$enddefinitions", 1)
    names = {}
    for code_id, name in _VAR.findall(header):
        names[code_id] = name
    wanted = [VALID] + KIND_BITS + DECISION_BITS + (CODE_BITS if with_code else [])
    missing = [n for n in wanted if n not in names.values()]
    if missing:
        raise ValueError(f"decision dump lacks {', '.join(missing)}")

    state = {name: "x" for name in names.values()}
    records = []
    pending = None

    def close(time_ps):
        nonlocal pending
        if pending is None:
            return
        edge_ps, pending = pending, None
        kind_bits = [state[n] for n in KIND_BITS]
        bits = [state[n] for n in DECISION_BITS]
        code_bits = [state[n] for n in CODE_BITS] if with_code else []
        if any(b not in "01" for b in kind_bits + bits + code_bits):
            raise ValueError(f"record at {time_ps} ps holds an unknown value")
        record = (int("".join(kind_bits), 2), [int(b) for b in bits])
        if with_code:
            record += (int("".join(code_bits), 2),)
        if with_time:
            record += (edge_ps,)
        records.append(record)

    time_ps = 0
    tokens = body.split()
    if tokens and tokens[0] == "$end":
        tokens = tokens[1:]
    for token in tokens:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            close(time_ps)
            try:
                time_ps = int(token[1:])
            except ValueError as error:
                raise ValueError(f"bad time stamp {token!r} in decision dump") from error
            continue
        value, code_id = token[0].lower(), token[1:]
        if value not in "01xz" or code_id not in names:
            raise ValueError(f"unparsed line {token!r} in decision dump")
        name = names[code_id]
        if name == VALID and value == "1" and state[VALID] != "1":
            pending = time_ps
        state[name] = value
    close(time_ps)
    return records


def read_levels(text):
    """Per-frame differential input levels, 'frame value' a line, frames counted from 0."""
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            frame, value = int(parts[0]), float(parts[1])
        except (IndexError, ValueError) as error:
            raise ValueError(f"level line {number} does not parse: {line!r}") from error
        if len(parts) != 2:
            raise ValueError(f"level line {number} does not parse: {line!r}")
        levels[frame] = value
    if not levels:
        raise ValueError("the level file is empty")
    return levels


def split_frames(records):
    """The four calibration records in order, and the records of the normal frames after them."""
    kinds = [kind for kind, _ in records]
    if len(records) < 4 or tuple(kinds[:4]) != CALIBRATION_ORDER:
        raise ValueError(f"the dump must open with the four calibration frames 1 2 3 4, got {kinds[:4]}")
    rest = records[4:]
    if any(kind != NORMAL for kind, _ in rest):
        raise ValueError(f"frames after calibration must be normal, got {kinds[4:]}")
    return [bits for _, bits in records[:4]], [bits for _, bits in rest]


def decision_pins(edge, decisions):
    """da and dbq to hold for the p1 rising edge after `edge`, as comparators and ctrl deliver them.

    decisions(frame) gives the 16 decisions of a frame, d1 first. da carries d(2 slot - 1) and dbq
    d(2 slot - 2), so the last two of a frame arrive in slots 0 and 1 of the next.
    """
    slot = edge % FRAME_PERIODS
    frame = edge // FRAME_PERIODS
    if slot == 0:
        last = decisions(frame - 1)
        return last[14], last[13]
    if slot == 1:
        return decisions(frame)[0], decisions(frame - 1)[15]
    bits = decisions(frame)
    return bits[2 * slot - 2], bits[2 * slot - 3]

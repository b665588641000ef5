# Code capture from ngspice event listings

import re

STATES = {"0": 0, "1": 1}


class CaptureError(ValueError):
    pass


def read_events(text):
    """Return the node names and the rows (time, [state...]) of an eprint listing."""
    lines = text.splitlines()
    try:
        start = lines.index("Time or Step")
    except ValueError:
        raise CaptureError("no 'Time or Step' header in the event listing") from None

    # Read node names up to the first blank line
    names = []
    index = start + 1
    while index < len(lines) and lines[index].strip():
        names.append(lines[index].strip())
        index += 1
    if not names:
        raise CaptureError("the event listing names no nodes")

    # Read rows up to the message block
    rows = []
    for line in lines[index:]:
        if line.startswith("****"):
            break
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise CaptureError(f"event row has {len(fields) - 1} states for {len(names)} nodes: {line!r}")
        try:
            time = float(fields[0])
        except ValueError:
            raise CaptureError(f"event row has no time: {line!r}") from None
        if not all(re.fullmatch(r"[01UuXxZz][srzuSRZU]?", field) for field in fields[1:]):
            raise CaptureError(f"event row has an unknown state: {line!r}")
        rows.append((time, [field[0] for field in fields[1:]]))
    if not rows:
        raise CaptureError("the event listing has no rows")
    return names, rows


def capture(text, bits, valid="dvalid"):
    """Return (time, code) at each rising edge of valid, the code read as two's complement
    from the nodes in bits, most significant first."""
    names, rows = read_events(text)
    missing = [name for name in list(bits) + [valid] if name not in names]
    if missing:
        raise CaptureError(f"event listing lacks {', '.join(missing)}")
    columns = [names.index(name) for name in bits]
    valid_column = names.index(valid)

    codes = []
    last_valid = "0"
    for time, states in rows:
        now = states[valid_column]
        if now == "1" and last_valid != "1":
            word = [states[column] for column in columns]
            if any(state not in STATES for state in word):
                raise CaptureError(f"unknown output bit at {time:.6g} s: {''.join(word)}")
            value = int("".join(word), 2)
            if word[0] == "1":
                value -= 1 << len(word)
            codes.append((time, value))
        last_valid = now
    return codes

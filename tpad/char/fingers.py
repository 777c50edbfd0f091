# ------------------------------------------------------------------
# fingers.py    parallel transistor fingers merged for simulation
# ------------------------------------------------------------------

from pathlib import Path

from tpad.wave import MeasureError

# The kit's thin- and thick-oxide transistors, whose subcircuits pass m
# to the model as its multiplier
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

JUNCTIONS = ("ad", "as", "pd", "ps")


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MeasureError(f"{word!r} is not a parameter in: {line}")
        found[key.lower()] = value
    return found


def finger_key(line):
    """What a transistor line connects and is, with drain and source in either order; None for other lines."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5].lower() not in TRANSISTORS:
        return None
    drain, gate, source, body, model = words[1:6]
    values = parameters(words[6:], line)
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise MeasureError(f"transistor lacks {missing}: {line}")
    junction = lambda key: values.get(key, "0")
    ends = sorted([(drain, junction("ad"), junction("pd")), (source, junction("as"), junction("ps"))])
    rest = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS + ("m",)))
    return (model.lower(), gate, body, tuple(ends), rest), float(values.get("m", "1"))


def merge(text):
    """The netlist with every set of fingers that share nets, size and junctions as one transistor.

    The kept line is the first of its set, with m the set's total, which
    the kit's model takes as an exact multiplier. Returns the text and
    the number of transistors before and after.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasureError("the netlist continues lines with '+', which the merge does not read")
    first, totals, order = {}, {}, []
    before = 0
    for index, line in enumerate(lines):
        found = finger_key(line)
        if found is None:
            order.append((index, None))
            continue
        before += 1
        key, multiplier = found
        if key not in first:
            first[key] = index
            totals[key] = 0.0
            order.append((index, key))
        totals[key] += multiplier

    merged = []
    for index, key in order:
        line = lines[index]
        if key is not None:
            words = [word for word in line.split() if not word.lower().startswith("m=")]
            total = totals[key]
            line = " ".join(words + [f"m={total:g}"]) if total != 1 else " ".join(words)
        merged.append(line)
    return "\n".join(merged) + "\n", before, len(first)


def merged_netlist(source, folder):
    """A merged copy of source in folder, written once, and its path."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"no netlist {source}")
    text, before, after = merge(source.read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / source.name
    header = f"* {source.name} with {before} transistors merged into {after}, by tpad.char.fingers\n"
    target.write_text(header + text)
    return target

# ------------------------------------------------------------------------------
# merge_fingers.py    Fold extracted MOS fingers into multi-finger devices
# ------------------------------------------------------------------------------

"""Magic extracts every finger of a drawn transistor as a device of its own,
where the kit's PCell and model describe one device of ng fingers. The model
scales the outer fringe capacitance by 1/ng and takes junction areas given by
an extractor as the whole device's, so only the folded form is simulated as
the kit intends.

Fingers in one subcircuit that share all four nets, the model, the length and
the finger width are written as one device of ng fingers, with the junction
areas and perimeters summed. Source and drain are interchangeable, so a finger
drawn the other way round is folded in with its source and drain geometry
swapped. Every other line, the parasitic capacitors included, is kept.

The fold refuses, rather than guesses, fingers that would fold but differ in
another parameter, a finger with only part of its junction geometry, a group
that mixes fingers with and without it, and any line naming a kit transistor
that it cannot read.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import os
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos", re.I)
TRANSISTOR = re.compile(r"sg13_\w*mos\w*", re.I)
GEOMETRY = ("ad", "as", "pd", "ps")
SWAPPED = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse(line):
    """(name, nets, model, {parameter: value}) of one transistor line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise NetlistError(f"a transistor needs four nets and a model: {line}")
    name, drain, gate, source, bulk, model = positional
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{name} has no {key}")
    return name, (drain, gate, source, bulk), model, values


def names_transistor(line):
    words = line.split()
    return bool(words) and words[0][0] not in "*." and any(TRANSISTOR.fullmatch(word) for word in words)


def finger(line):
    """Parses a transistor line that the fold can take, or says why it cannot."""
    positional = [word for word in line.split() if "=" not in word]
    if positional[0][0] not in "xX" or len(positional) != 6 or not MOS.fullmatch(positional[5]):
        raise NetlistError(f"transistor line not recognised, so it cannot be folded: {line}")
    name, nets, model, values = parse(line)
    present = [part for part in GEOMETRY if part in values]
    if 0 < len(present) < len(GEOMETRY):
        missing = ", ".join(part for part in GEOMETRY if part not in values)
        raise NetlistError(f"{name} has partial junction geometry, without {missing}")
    return name, nets, model, values


# ------------------------------------------------------------------------------
# Fold
# ------------------------------------------------------------------------------

def merge(text):
    """The netlist with parallel fingers folded; every other line is kept."""
    lines = text.replace("\n+", " ").split("\n")
    groups = OrderedDict()
    kept = []
    subcircuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1] if len(words) > 1 else ""
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        if not names_transistor(line):
            kept.append(line)
            continue

        name, (drain, gate, source, bulk), model, values = finger(line)
        fingers = int(number(values.get("ng", "1")))
        width = number(values["w"]) / fingers
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        key = (subcircuit, model.lower(), ends, gate, bulk, round(number(values["l"]) * 1e12), round(width * 1e12))
        extra = {k: v for k, v in values.items() if k not in ("w", "l", "ng", *GEOMETRY)}
        has_geometry = all(part in values for part in GEOMETRY)

        if key not in groups:
            groups[key] = {"name": name, "line": len(kept), "l": values["l"], "w": 0.0, "ng": 0, "extra": extra,
                           "has_geometry": has_geometry, **{part: 0.0 for part in GEOMETRY}}
            kept.append(None)
        group = groups[key]
        if extra != group["extra"]:
            differing = sorted(k for k in set(extra) | set(group["extra"]) if extra.get(k) != group["extra"].get(k))
            detail = ", ".join(f"{k}={group['extra'].get(k, '(none)')} against {extra.get(k, '(none)')}"
                               for k in differing)
            raise NetlistError(f"{group['name']} and {name} would fold into one device but differ in {detail}")
        if has_geometry != group["has_geometry"]:
            raise NetlistError(f"{group['name']} and {name} would fold into one device, "
                               f"but only one of them has junction geometry")

        group["w"] += number(values["w"])
        group["ng"] += fingers
        if has_geometry:
            for part, source_part in zip(GEOMETRY, SWAPPED if swapped else GEOMETRY):
                group[part] += number(values[source_part])

    for (_, model, (drain, source), gate, bulk, _, _), group in groups.items():
        parts = [group["name"], drain, gate, source, bulk, model, f"w={group['w'] * 1e6:.6g}u", f"l={group['l']}",
                 f"ng={group['ng']}"]
        if group["has_geometry"]:
            parts += [f"{part}={group[part] / 1e-12:.6g}p" for part in ("ad", "as")]
            parts += [f"{part}={group[part] / 1e-6:.6g}u" for part in ("pd", "ps")]
        parts += [f"{key}={value}" for key, value in group["extra"].items()]
        kept[group["line"]] = " ".join(parts)
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{source} holds no subcircuit")
        merged = merge(text)
    except (OSError, NetlistError) as error:
        # a folded netlist left from an earlier layout would still be signed off
        if os.path.exists(target):
            os.remove(target)
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* {target}: generated by layout/merge_fingers.py from {source}\n{merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

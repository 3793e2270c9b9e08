import math
import os
import re
from pathlib import Path

LAYER_TYPES = {"met1": ("allm1", "metal1"), "met2": ("allm2", "metal2")}


class TechError(ValueError):
    pass


def kit_techfile():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def _variant(style):
    match = re.fullmatch(r"(\w+)\((\w*)\)", style)
    if not match:
        raise TechError(f"extraction style {style!r} is not NAME(VARIANT)")
    return match[1], match[2]


def _number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def _entry(words):
    """(key, value) of a resist, defaultareacap or defaultperimeter line, or None for a resist of None."""

    # resist takes an optional fourth word after its value, which is not the value
    if words[0] == "resist":
        if not 3 <= len(words) <= 4:
            raise ValueError(words)
        if words[2] == "None":
            return None
        for word in words[3:]:
            _number(word)
        return ("resist", words[1]), _number(words[2])
    if not 4 <= len(words) <= 6:
        raise ValueError(words)
    return tuple(words[:-1]), _number(words[-1])


def extract_values(style, path=None):
    """{(keyword, types, plane): value} of one extraction style and variant, as Magic reads them.

    Magic checks the word count of every line but reads the numbers of its own style only. Here the
    resist and capacitance lines of every style and variant must parse, so that a garbled kit file
    fails whichever style is asked for.
    """
    path = Path(path or kit_techfile())
    if not path.is_file():
        raise TechError(f"{path}: missing")
    name, variant = _variant(style)
    values, section, inside, found, active = {}, None, False, False, True
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if section is None:
            section = "extract" if words == ["extract"] else None
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            inside = words[1:2] == [name]
            found = found or inside
            active = True
            continue
        if words[0] == "variants":
            listed = re.findall(r"\((\w*)\)", " ".join(words[1:]))
            if words[1:] != ["*"] and not listed:
                raise TechError(f"{path}:{number}: unreadable variants line")
            active = words[1:] == ["*"] or variant in listed
            continue
        if words[0] in ("resist", "defaultareacap", "defaultperimeter"):
            try:
                entry = _entry(words)
            except ValueError:
                raise TechError(f"{path}:{number}: unreadable line: {line.strip()}") from None
            if entry is not None and inside and active:
                values[entry[0]] = entry[1]
    if not found:
        raise TechError(f"{path}: no extraction style {name}")
    return values


def sheet_resistance(style, layer, path=None):
    """Ohms per square."""
    types, plane = LAYER_TYPES[layer]
    key = ("resist", f"({types})/{plane}")
    values = extract_values(style, path)
    if key not in values:
        raise TechError(f"{path or kit_techfile()}: style {style} gives no sheet resistance for {layer}")
    return values[key] / 1000


def wire_capacitance(style, layer, path=None):
    """(area aF/um2, fringe aF/um) of a wire over bare substrate."""
    types, plane = LAYER_TYPES[layer]
    values = extract_values(style, path)
    area = values.get(("defaultareacap", types, plane))
    fringe = values.get(("defaultperimeter", types, plane))
    if area is None or fringe is None:
        raise TechError(f"{path or kit_techfile()}: style {style} gives no area or fringe capacitance for {layer}")
    return area, fringe

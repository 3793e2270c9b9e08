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


def extract_values(style, path=None):
    """{(keyword, types, plane): [values]} of one extraction style and variant, as Magic reads them."""
    path = Path(path or kit_techfile())
    if not path.is_file():
        raise TechError(f"{path}: missing")
    name, variant = _variant(style)
    values, section, inside, active = {}, None, False, True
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
            if inside:
                break
            inside = words[1] == name
            active = True
            continue
        if not inside:
            continue
        if words[0] == "variants":
            listed = re.findall(r"\((\w*)\)", " ".join(words[1:]))
            if words[1:] != ["*"] and not listed:
                raise TechError(f"{path}:{number}: unreadable variants line")
            active = words[1:] == ["*"] or variant in listed
            continue
        if active and words[0] in ("resist", "defaultareacap", "defaultperimeter"):
            if words[0] == "resist" and words[2:3] == ["None"]:
                continue
            try:
                key = (words[0], *words[1:-1]) if words[0] != "resist" else ("resist", words[1])
                number_words = words[-1:] if words[0] != "resist" else words[2:3]
                values[key] = float(number_words[0])
            except (IndexError, ValueError):
                raise TechError(f"{path}:{number}: unreadable line: {line.strip()}") from None
    if not inside:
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

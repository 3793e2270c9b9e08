import bisect
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

KIT_VARIANT = "sky130A"
KIT_LIBRARY = "sky130_fd_sc_hd"

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# liberty units in si
_TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
_DIRECTIONS = ("input", "output", "inout", "internal")
_PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
_PIN_TIMES = ("max_transition",)


class LibertyError(ValueError):
    """A Liberty file that is missing, garbled or lacks what was asked for."""

    def __init__(self, path, line, message):
        self.path = Path(path) if path is not None else None
        self.line = line
        self.reason = message
        where = "" if path is None else (f"{path}:{line}: " if line else f"{path}: ")
        super().__init__(where + message)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool
    line: int

    # capacitances in farads
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None

    # seconds
    max_transition: float | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    line: int

    # cells are cached and shared, so their pins are read-only
    pins: Mapping[str, Pin]
    time_unit: float  # seconds
    capacitance_unit: float = field(repr=False, default=1.0)  # farads per library unit


def kit_library(corner: str, pdk_root: str | os.PathLike | None = None) -> Path:
    """Path of the kit Liberty file for a corner such as tt_025C_1v80."""
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise LibertyError(None, None, f"not a Liberty corner name: {corner!r}")
    relative = Path(KIT_VARIANT) / "libs.ref" / KIT_LIBRARY / "lib" / f"{KIT_LIBRARY}__{corner}.lib"
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LibertyError(
                relative, None, "PDK_ROOT is not set, and it must name the directory holding sky130A"
            )
    root = Path(pdk_root)
    path = root / relative
    if not path.is_file():
        if not root.is_dir():
            why = f"the kit root {root} does not exist"
        elif not path.parent.is_dir():
            why = f"the kit root {root} has no {relative.parent}"
        else:
            why = f"the kit has no Liberty file for corner {corner!r}"
        raise LibertyError(path, None, f"no such kit Liberty file, because {why}")
    return path


# liberty tokens

_TOKEN = re.compile(
    r"""
    (?P<ws>[ \t\r\f\v]+|\n|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\n)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?![*/]))+)
  | (?P<bad>/\*|"|.)
    """,
    re.VERBOSE | re.DOTALL,
)

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class _Token:
    __slots__ = ("kind", "text", "line")

    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"_Token({self.kind}, {self.text!r}, {self.line})"


class _Lexer:
    """Tokens of text[start:end], numbered from line."""

    def __init__(self, path, text, start, line, end=None):
        self.path = path
        self.text = text
        self.pos = start
        self.end = len(text) if end is None else end
        self.line = line
        self.peeked = None

    def _scan(self):
        text, end = self.text, self.end
        while self.pos < end:
            match = _TOKEN.match(text, self.pos, end)
            kind = match.lastgroup
            chunk = match.group()
            self.pos = match.end()
            line = self.line
            if kind in ("ws", "comment"):
                self.line += chunk.count("\n")
                continue
            if kind == "bad":
                if chunk == "/*":
                    raise LibertyError(self.path, line, "comment is not closed")
                if chunk == '"':
                    raise LibertyError(self.path, line, "string is not closed on its line")
                raise LibertyError(self.path, line, f"unexpected character {chunk!r}")
            if kind == "string":
                self.line += chunk.count("\n")
                chunk = chunk[1:-1].replace("\\\n", "")
            return _Token(kind, chunk, line)
        return _Token("eof", "", self.line)

    def peek(self):
        if self.peeked is None:
            self.peeked = self._scan()
        return self.peeked

    def next(self):
        token = self.peek()
        self.peeked = None
        return token


# liberty statements

@dataclass
class _Attr:
    name: str
    value: str
    quoted: bool
    line: int


@dataclass
class _Complex:
    name: str
    args: list
    line: int


@dataclass
class _Group:
    name: str
    args: list
    line: int
    attrs: list = field(default_factory=list)
    complexes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    end_line: int = 0


def _found(token):
    return "end of file" if token.kind == "eof" else repr(token.text)


def _parse_head(lexer):
    """One attribute, complex attribute or group head, as a kind and its statement."""
    token = lexer.next()
    if token.kind != "word":
        raise LibertyError(lexer.path, token.line, f"expected an attribute or group name, found {_found(token)}")
    name, line = token.text, token.line
    token = lexer.next()
    if token.kind == "punct" and token.text == ":":
        value = lexer.next()
        if value.kind not in ("word", "string"):
            raise LibertyError(lexer.path, value.line, f"attribute {name!r} has no value (found {_found(value)})")
        end = lexer.next()
        if end.kind != "punct" or end.text != ";":
            raise LibertyError(
                lexer.path, end.line, f"attribute {name!r} is not ended by ';' (found {_found(end)})"
            )
        return "attr", _Attr(name, value.text, value.kind == "string", line)
    if not (token.kind == "punct" and token.text == "("):
        raise LibertyError(lexer.path, token.line, f"expected ':' or '(' after {name!r}, found {_found(token)}")
    args = []
    while True:
        token = lexer.next()
        if token.kind == "punct" and token.text == ")":
            break
        if token.kind in ("word", "string"):
            args.append(token.text)
            separator = lexer.peek()
            if separator.kind == "punct" and separator.text == ",":
                lexer.next()
            elif not (separator.kind == "punct" and separator.text == ")"):
                raise LibertyError(
                    lexer.path, separator.line,
                    f"bad argument list of {name!r}: expected ',' or ')', found {_found(separator)}",
                )
            continue
        raise LibertyError(lexer.path, token.line, f"bad argument list of {name!r}: found {_found(token)}")
    token = lexer.next()
    if token.kind == "punct" and token.text == ";":
        return "complex", _Complex(name, args, line)
    if token.kind == "punct" and token.text == "{":
        return "group", _Group(name, args, line)
    raise LibertyError(lexer.path, token.line, f"expected ';' or '{{' after {name}(...), found {_found(token)}")


def _parse_body(lexer, group, stop_at_cell=False):
    """Statements of a group up to its closing brace, or up to its first cell with stop_at_cell."""
    while True:
        token = lexer.peek()
        if token.kind == "eof":
            raise LibertyError(
                lexer.path, group.line,
                f"group {group.name}({', '.join(group.args)}) is not closed (end of file at line {token.line})",
            )
        if token.kind == "punct" and token.text == "}":
            lexer.next()
            group.end_line = token.line
            return None
        kind, item = _parse_head(lexer)
        if kind == "attr":
            group.attrs.append(item)
        elif kind == "complex":
            group.complexes.append(item)
        else:
            if item.name == "cell":
                if stop_at_cell:
                    return item

                # a cell inside any group but the library means that group was never closed
                if group.name != "library":
                    raise LibertyError(
                        lexer.path, group.line,
                        f"group {group.name}({', '.join(group.args)}) is not closed before the "
                        f"cell group at line {item.line}",
                    )
            _parse_body(lexer, item, stop_at_cell=False)
            group.groups.append(item)


# library header, cell index and cells

# a stray mark where the parenthesis belongs still makes a cell head, so that its line is named
_CELL_HEAD = re.compile(r"^[ \t]*cell[ \t]*[(){};,]", re.M)
_COMMENT = re.compile(r"/\*.*?\*/", re.S)


class _Library:
    def __init__(self, path: Path):
        self.path = path
        try:
            self.text = path.read_bytes().decode("latin-1")
        except OSError as exc:
            raise LibertyError(path, None, f"cannot read Liberty file: {exc.strerror or exc}") from exc
        self._header = None
        self._index = None
        self._cells: dict[str, Cell] = {}

    @property
    def header(self) -> _Group:
        if self._header is None:
            lexer = _Lexer(self.path, self.text, 0, 1)
            token = lexer.peek()
            if token.kind == "eof":
                raise LibertyError(self.path, token.line, "empty file, no library group")
            kind, library = _parse_head(lexer)
            if kind != "group" or library.name != "library":
                raise LibertyError(
                    self.path, library.line, f"expected 'library (...) {{', found {library.name!r}"
                )
            first_cell = _parse_body(lexer, library, stop_at_cell=True)
            library.end_line = first_cell.line if first_cell is not None else library.end_line
            self._header = library
        return self._header

    def header_attr(self, name) -> _Attr | None:
        found = [attr for attr in self.header.attrs if attr.name == name]
        if len(found) > 1:
            raise LibertyError(
                self.path, found[1].line,
                f"library attribute {name!r} given twice (lines {found[0].line} and {found[1].line})",
            )
        return found[0] if found else None

    def _missing(self, what):
        library = self.header
        return LibertyError(
            self.path, library.line,
            f"library {library.args[0] if library.args else ''!r} has no {what} in its header "
            f"(lines {library.line}-{library.end_line})",
        )

    @property
    def time_unit(self) -> float:
        attr = self.header_attr("time_unit")
        if attr is None:
            raise self._missing("time_unit")
        match = re.fullmatch(r"\s*(1|10|100)\s*([a-zA-Z]+)\s*", attr.value)
        if not match or match.group(2).lower() not in _TIME_UNITS:
            raise LibertyError(self.path, attr.line, f"time_unit {attr.value!r} is not a Liberty time unit")
        return int(match.group(1)) * _TIME_UNITS[match.group(2).lower()]

    @property
    def capacitance_unit(self) -> float:
        found = [entry for entry in self.header.complexes if entry.name == "capacitive_load_unit"]
        if not found:
            attr = self.header_attr("capacitive_load_unit")
            if attr is not None:
                raise LibertyError(self.path, attr.line, "capacitive_load_unit must be written (number, unit)")
            raise self._missing("capacitive_load_unit")
        if len(found) > 1:
            raise LibertyError(self.path, found[1].line, "capacitive_load_unit given twice")
        entry = found[0]
        if (len(entry.args) != 2 or not _NUMBER.fullmatch(entry.args[0])
                or entry.args[1].lower() not in _CAP_UNITS):
            raise LibertyError(
                self.path, entry.line,
                f"capacitive_load_unit({', '.join(entry.args)}) is not (number, ff|pf)",
            )
        scale = float(entry.args[0])
        if not scale > 0:
            raise LibertyError(self.path, entry.line, f"capacitive_load_unit scale {entry.args[0]} is not positive")
        return scale * _CAP_UNITS[entry.args[1].lower()]

    def _build_index(self):
        text = self.text
        comments = [(match.start(), match.end()) for match in _COMMENT.finditer(text)]
        starts = [start for start, _ in comments]
        index: dict[str, list[tuple[int, int]]] = {}
        bad: list[tuple[str, int, str]] = []
        line, counted = 1, 0
        for match in _CELL_HEAD.finditer(text):
            offset = match.start()
            k = bisect.bisect_right(starts, offset) - 1
            if k >= 0 and comments[k][0] <= offset < comments[k][1]:
                continue
            line += text.count("\n", counted, offset)
            counted = offset

            # lex only the head, up to the first brace within 4096 characters
            head_end = text.find("{", offset, offset + 4096)
            lexer = _Lexer(self.path, text, offset, line, end=len(text) if head_end < 0 else head_end + 1)
            try:
                kind, group = _parse_head(lexer)
                if kind != "group" or len(group.args) != 1:
                    raise LibertyError(self.path, line, "a cell group is written cell (name) {")
            except LibertyError as exc:
                eol = text.find("\n", offset)
                bad.append((text[offset: len(text) if eol < 0 else eol], line, exc.reason))
                continue
            index.setdefault(group.args[0], []).append((offset, line))
        self._index, self._bad = index, bad

    def cell(self, name: str) -> Cell:
        if name in self._cells:
            return self._cells[name]
        cell = self._make_cell(self.cell_group(name))
        self._cells[name] = cell
        return cell

    def cell_group(self, name: str) -> _Group:
        if self._index is None:
            self._build_index()
        where = self._index.get(name)
        if not where:
            for head, line, message in self._bad:
                if name in head:
                    raise LibertyError(self.path, line, f"garbled header of cell {name!r}: {message}")
            library = self.header
            raise LibertyError(
                self.path, library.line,
                f"cell {name!r} not found in library {library.args[0] if library.args else ''!r}",
            )
        if len(where) > 1:
            lines = ", ".join(str(line) for _, line in where)
            raise LibertyError(self.path, where[1][1], f"cell {name!r} defined more than once (lines {lines})")
        offset, line = where[0]
        lexer = _Lexer(self.path, self.text, offset, line)
        _, group = _parse_head(lexer)
        _parse_body(lexer, group)
        return group

    def _make_cell(self, group: _Group) -> Cell:
        capacitance_unit = self.capacitance_unit
        time_unit = self.time_unit
        pins: dict[str, Pin] = {}

        def add(pin_group: _Group, inherited: dict):
            if not pin_group.args:
                raise LibertyError(self.path, pin_group.line, "pin group has no name")
            props = dict(inherited)
            props.update(self._pin_attrs(pin_group, capacitance_unit, time_unit, group.args[0]))
            if "direction" not in props:
                raise LibertyError(
                    self.path, pin_group.line,
                    f"pin {pin_group.args[0]!r} of cell {group.args[0]!r} has no direction",
                )
            props.setdefault("clock", False)
            for pin_name in pin_group.args:
                if pin_name in pins:
                    raise LibertyError(
                        self.path, pin_group.line,
                        f"pin {pin_name!r} of cell {group.args[0]!r} defined twice "
                        f"(first at line {pins[pin_name].line})",
                    )
                pins[pin_name] = Pin(name=pin_name, line=pin_group.line, **props)

        for sub in group.groups:
            if sub.name == "pin":
                add(sub, {})
            elif sub.name in ("bus", "bundle"):
                inherited = self._pin_attrs(sub, capacitance_unit, time_unit, group.args[0])
                for member in sub.groups:
                    if member.name == "pin":
                        add(member, inherited)
        return Cell(
            name=group.args[0], path=self.path, line=group.line, pins=MappingProxyType(pins),
            time_unit=time_unit, capacitance_unit=capacitance_unit,
        )

    def _pin_attrs(self, pin_group: _Group, unit: float, time_unit: float, cell: str) -> dict:
        props: dict = {}
        seen: dict[str, int] = {}
        what = f"cell {cell!r} {pin_group.name} {', '.join(pin_group.args)!r}"
        for attr in pin_group.attrs:
            if attr.name not in ("direction", "clock") + _PIN_CAPS + _PIN_TIMES:
                continue
            if attr.name in seen:
                raise LibertyError(
                    self.path, attr.line, f"{what}: {attr.name} given twice (first at line {seen[attr.name]})"
                )
            seen[attr.name] = attr.line
            if attr.name == "direction":
                if attr.value not in _DIRECTIONS:
                    raise LibertyError(
                        self.path, attr.line, f"{what}: direction {attr.value!r} is not one of {_DIRECTIONS}"
                    )
                props["direction"] = attr.value
            elif attr.name == "clock":
                if attr.value not in ("true", "false"):
                    raise LibertyError(self.path, attr.line, f"{what}: clock {attr.value!r} is not true or false")
                props["clock"] = attr.value == "true"
            else:
                if attr.quoted or not _NUMBER.fullmatch(attr.value):
                    raise LibertyError(self.path, attr.line, f"{what}: {attr.name} {attr.value!r} is not a number")
                value = float(attr.value)
                if value < 0:
                    raise LibertyError(self.path, attr.line, f"{what}: {attr.name} {attr.value} is negative")
                props[attr.name] = value * (time_unit if attr.name in _PIN_TIMES else unit)
        for entry in pin_group.complexes:
            if entry.name in ("direction", "clock") + _PIN_CAPS + _PIN_TIMES:
                raise LibertyError(
                    self.path, entry.line, f"{what}: {entry.name} must be written '{entry.name} : value ;'"
                )
        return props


# parsed libraries by resolved path, with the stamp they were read at
_CACHE: dict[str, tuple[tuple[int, int], _Library]] = {}


def _library(path) -> _Library:
    path = Path(path)
    try:
        status = path.stat()
    except OSError as exc:
        raise LibertyError(path, None, f"no such Liberty file ({exc.strerror})") from exc
    key = str(path.resolve())
    stamp = (status.st_mtime_ns, status.st_size)
    hit = _CACHE.get(key)
    if hit is not None and hit[0] == stamp:
        return hit[1]
    library = _Library(path)
    _CACHE[key] = (stamp, library)
    return library


def read_cells(path, names) -> dict[str, Cell]:
    """The named cells of a Liberty file, with their pins."""
    if isinstance(names, str):
        names = [names]
    library = _library(path)

    # read the units first so that a library without them fails before any cell is parsed
    library.capacitance_unit
    library.time_unit
    return {name: library.cell(name) for name in names}


def clock_pin(cell: Cell) -> str:
    """The single input pin that the Liberty marks clock : true."""
    found = [pin.name for pin in cell.pins.values() if pin.clock and pin.direction == "input"]
    if len(found) != 1:
        what = "no input pin" if not found else f"{len(found)} input pins ({', '.join(found)})"
        raise LibertyError(cell.path, cell.line, f"cell {cell.name!r} has {what} with clock : true, not one")
    return found[0]


def thresholds(path) -> dict[str, float]:
    """The delay and slew thresholds of the library header, in percent as printed."""
    library = _library(path)
    out: dict[str, float] = {}
    for name in THRESHOLD_ATTRIBUTES:
        attr = library.header_attr(name)
        if attr is None:
            raise library._missing(name)
        if not _NUMBER.fullmatch(attr.value):
            raise LibertyError(library.path, attr.line, f"{name} {attr.value!r} is not a number")
        value = float(attr.value)
        if name.endswith(("_rise", "_fall")) and not 0.0 <= value <= 100.0:
            raise LibertyError(library.path, attr.line, f"{name} {attr.value} is not a percentage in [0, 100]")
        if name == "slew_derate_from_library" and not value > 0.0:
            raise LibertyError(library.path, attr.line, f"{name} {attr.value} is not positive")
        out[name] = value
    for edge in ("rise", "fall"):
        lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if not out[lower] < out[upper]:
            raise LibertyError(
                library.path, library.header_attr(upper).line,
                f"{upper} {out[upper]:g} is not above {lower} {out[lower]:g}",
            )
    return out


def pin_limit(cell: Cell, pin: str, name: str) -> float:
    """A pin's max_transition (s) or max_capacitance (F), or the library's default_ of it where the pin has none."""
    value = getattr(cell.pins[pin], name)
    if value is not None:
        return value
    library = _library(cell.path)
    attr = library.header_attr(f"default_{name}")
    if attr is None:
        raise LibertyError(cell.path, cell.pins[pin].line,
                           f"cell {cell.name!r} pin {pin!r} has no {name} and the library no default_{name}")
    if attr.quoted or not _NUMBER.fullmatch(attr.value) or not float(attr.value) >= 0:
        raise LibertyError(cell.path, attr.line, f"default_{name} {attr.value!r} is not a number of zero or more")
    return float(attr.value) * (library.time_unit if name in _PIN_TIMES else library.capacitance_unit)


def time_unit(path) -> float:
    """The library's time unit in seconds."""
    return _library(path).time_unit


def capacitance_unit(path) -> float:
    """The library's capacitive load unit in farads."""
    return _library(path).capacitance_unit


_DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _template_variable(library, name, line):
    found = [group for group in library.header.groups if group.name == "lu_table_template" and group.args == [name]]
    if len(found) != 1:
        raise LibertyError(library.path, line, f"table template {name!r} is defined {len(found)} times, not once")
    variables = [attr.value for attr in found[0].attrs if attr.name == "variable_1"]
    if len(variables) != 1:
        raise LibertyError(library.path, found[0].line, f"table template {name!r} has no single variable_1")
    return variables[0]


def transition_index(path, cell_name, related_pin) -> list[float]:
    """Input transitions, in seconds, of every delay and slew table of the arcs from a related pin."""
    library = _library(path)
    unit = library.time_unit
    group = library.cell_group(cell_name)
    found = set()
    for pin in (sub for sub in group.groups if sub.name == "pin"):
        for timing in (sub for sub in pin.groups if sub.name == "timing"):
            related = [attr.value for attr in timing.attrs if attr.name == "related_pin"]
            if related != [related_pin]:
                continue
            for table in (sub for sub in timing.groups if sub.name in _DELAY_TABLES):
                if not table.args or _template_variable(library, table.args[0], table.line) != "input_net_transition":
                    raise LibertyError(library.path, table.line, f"{table.name} of cell {cell_name!r} does not "
                                       f"index input_net_transition first")
                index = [entry for entry in table.complexes if entry.name == "index_1"]
                if len(index) != 1 or len(index[0].args) != 1:
                    raise LibertyError(library.path, table.line, f"{table.name} of cell {cell_name!r} has no single index_1")
                values = [value.strip() for value in index[0].args[0].split(",")]
                if not all(_NUMBER.fullmatch(value) for value in values):
                    raise LibertyError(library.path, index[0].line, f"index_1 {index[0].args[0]!r} is not a list of numbers")
                found.update(float(value) * unit for value in values)
    if not found:
        raise LibertyError(library.path, group.line, f"cell {cell_name!r} has no delay table related to pin {related_pin!r}")
    return sorted(found)


# header of a corner, for the libraries that nodred writes

_UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
_CONDITIONS = ("process", "temperature", "voltage")
_NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")


@dataclass(frozen=True)
class Header:
    units: dict
    capacitive_load_unit: tuple
    time_unit: float  # seconds
    capacitance_unit: float  # farads
    thresholds: dict
    conditions_name: str
    conditions: dict
    nominal: dict


def _header_number(library, attr, what):
    if attr is None:
        raise library._missing(what)
    if not _NUMBER.fullmatch(attr.value):
        raise LibertyError(library.path, attr.line, f"{what} {attr.value!r} is not a number")
    return float(attr.value)


def header(path) -> Header:
    """Units, thresholds and operating conditions of a library's header, each garbled or missing one named with
    its file and line."""
    library = _library(path)
    units = {}
    for name in _UNIT_ATTRIBUTES:
        attr = library.header_attr(name)
        if attr is None:
            raise library._missing(name)
        if not re.fullmatch(r"\s*(1|10|100)\s*[a-zA-Z]+\s*", attr.value):
            raise LibertyError(library.path, attr.line, f"{name} {attr.value!r} is not a Liberty unit")
        units[name] = attr.value.strip()
    # both properties refuse a garbled unit with its line
    time_unit, capacitance_unit = library.time_unit, library.capacitance_unit
    load_unit = next(entry for entry in library.header.complexes if entry.name == "capacitive_load_unit")
    default = library.header_attr("default_operating_conditions")
    if default is None:
        raise library._missing("default_operating_conditions")
    found = [group for group in library.header.groups
             if group.name == "operating_conditions" and group.args == [default.value]]
    if len(found) != 1:
        raise LibertyError(library.path, default.line, f"default_operating_conditions {default.value!r} names "
                                                       f"{len(found)} operating_conditions groups, not one")
    conditions = {}
    for name in _CONDITIONS:
        attrs = [attr for attr in found[0].attrs if attr.name == name]
        if len(attrs) != 1:
            raise LibertyError(library.path, found[0].line, f"operating_conditions {default.value!r} has "
                                                            f"{len(attrs)} {name} attributes, not one")
        conditions[name] = _header_number(library, attrs[0], f"operating_conditions {name}")
    nominal = {name: _header_number(library, library.header_attr(name), name) for name in _NOMINAL}
    return Header(units, (float(load_unit.args[0]), load_unit.args[1].lower()), time_unit, capacitance_unit,
                  thresholds(path), default.value, conditions, nominal)

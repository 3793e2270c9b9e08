"""Reader for the kit's Liberty files, limited to what Nodred needs.

The sky130_fd_sc_hd Liberty files are about 13 MB each, so nothing here parses
a whole file.  A file is read once per path (and cached): the library header,
from ``library (...) {`` to the first ``cell`` group, is parsed for its units
and thresholds, every ``cell (...)`` header is indexed, and only the cells
asked for are parsed, each with a full Liberty parser that reports the file and
line of anything it cannot read.

Every number returned is in SI units: capacitances in farads, using the
library's ``capacitive_load_unit``, and the time unit in seconds, from
``time_unit``.  The delay thresholds are returned as the library prints them
(percent of the supply); none of them is written into this module.
"""

from __future__ import annotations

import bisect
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

__all__ = [
    "LibertyError",
    "Pin",
    "Cell",
    "THRESHOLD_ATTRIBUTES",
    "kit_library",
    "read_cells",
    "clock_pin",
    "thresholds",
    "time_unit",
    "capacitance_unit",
]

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

# Liberty's unit spellings, as multiples of the SI unit.
_TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
_DIRECTIONS = ("input", "output", "inout", "internal")
_PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")


class LibertyError(Exception):
    """A Liberty file that is missing, garbled or lacks what was asked for.

    ``path`` and ``line`` say where; the message starts with ``path:line:``.
    """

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
    capacitance: float | None = None  # farads
    rise_capacitance: float | None = None  # farads
    fall_capacitance: float | None = None  # farads
    max_capacitance: float | None = None  # farads


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    line: int
    pins: Mapping[str, Pin]  # read-only: cells are cached and shared
    time_unit: float  # seconds
    capacitance_unit: float = field(repr=False, default=1.0)  # farads per library unit


# --------------------------------------------------------------------------
# the kit


def kit_library(corner: str, pdk_root: str | os.PathLike | None = None) -> Path:
    """Path of the kit Liberty file for a corner such as ``tt_025C_1v80``."""
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise LibertyError(None, None, f"not a Liberty corner name: {corner!r}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LibertyError(
                None, None, "PDK_ROOT is not set; it must name the directory holding sky130A"
            )
    root = Path(pdk_root)
    lib_dir = root / KIT_VARIANT / "libs.ref" / KIT_LIBRARY / "lib"
    path = lib_dir / f"{KIT_LIBRARY}__{corner}.lib"
    if not path.is_file():
        if not root.is_dir():
            why = f"the kit root {root} does not exist"
        elif not lib_dir.is_dir():
            why = f"the kit root {root} has no {KIT_VARIANT}/libs.ref/{KIT_LIBRARY}/lib"
        else:
            why = f"the kit has no Liberty file for corner {corner!r}"
        raise LibertyError(None, None, f"no kit Liberty file {path}: {why}")
    return path


# --------------------------------------------------------------------------
# tokens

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


class _Tok:
    __slots__ = ("kind", "text", "line")

    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"_Tok({self.kind}, {self.text!r}, {self.line})"


class _Lexer:
    """Tokens of ``text[start:end]``, numbered from ``line``."""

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
            m = _TOKEN.match(text, self.pos, end)
            kind = m.lastgroup
            s = m.group()
            self.pos = m.end()
            line = self.line
            if kind in ("ws", "comment"):
                self.line += s.count("\n")
                continue
            if kind == "bad":
                if s == "/*":
                    raise LibertyError(self.path, line, "comment is not closed")
                if s == '"':
                    raise LibertyError(self.path, line, "string is not closed on its line")
                raise LibertyError(self.path, line, f"unexpected character {s!r}")
            if kind == "string":
                self.line += s.count("\n")
                s = s[1:-1].replace("\\\n", "")
            return _Tok(kind, s, line)
        return _Tok("eof", "", self.line)

    def peek(self):
        if self.peeked is None:
            self.peeked = self._scan()
        return self.peeked

    def next(self):
        tok = self.peek()
        self.peeked = None
        return tok


# --------------------------------------------------------------------------
# statements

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


def _parse_head(lx):
    """``name ( args )`` followed by ``:`` ..., ``;`` or ``{``.  Returns (kind, name, args, line)."""
    tok = lx.next()
    if tok.kind != "word":
        found = "end of file" if tok.kind == "eof" else repr(tok.text)
        raise LibertyError(lx.path, tok.line, f"expected an attribute or group name, found {found}")
    name, line = tok.text, tok.line
    tok = lx.next()
    if tok.kind == "punct" and tok.text == ":":
        val = lx.next()
        if val.kind not in ("word", "string"):
            found = "end of file" if val.kind == "eof" else repr(val.text)
            raise LibertyError(lx.path, val.line, f"attribute {name!r} has no value (found {found})")
        end = lx.next()
        if end.kind != "punct" or end.text != ";":
            found = "end of file" if end.kind == "eof" else repr(end.text)
            raise LibertyError(
                lx.path, end.line, f"attribute {name!r} is not ended by ';' (found {found})"
            )
        return "attr", _Attr(name, val.text, val.kind == "string", line)
    if not (tok.kind == "punct" and tok.text == "("):
        found = "end of file" if tok.kind == "eof" else repr(tok.text)
        raise LibertyError(lx.path, tok.line, f"expected ':' or '(' after {name!r}, found {found}")
    args = []
    while True:
        tok = lx.next()
        if tok.kind == "punct" and tok.text == ")":
            break
        if tok.kind in ("word", "string"):
            args.append(tok.text)
            sep = lx.peek()
            if sep.kind == "punct" and sep.text == ",":
                lx.next()
            elif not (sep.kind == "punct" and sep.text == ")"):
                found = "end of file" if sep.kind == "eof" else repr(sep.text)
                raise LibertyError(
                    lx.path, sep.line, f"bad argument list of {name!r}: expected ',' or ')', found {found}"
                )
            continue
        found = "end of file" if tok.kind == "eof" else repr(tok.text)
        raise LibertyError(lx.path, tok.line, f"bad argument list of {name!r}: found {found}")
    tok = lx.next()
    if tok.kind == "punct" and tok.text == ";":
        return "complex", _Complex(name, args, line)
    if tok.kind == "punct" and tok.text == "{":
        return "group", _Group(name, args, line)
    found = "end of file" if tok.kind == "eof" else repr(tok.text)
    raise LibertyError(lx.path, tok.line, f"expected ';' or '{{' after {name}(...), found {found}")


def _parse_body(lx, group, stop_at_cell=False):
    """Statements of ``group`` up to its closing brace.

    With ``stop_at_cell`` (the library header), stop before the first ``cell``
    group and return it; a ``cell`` found deeper means a group above it was
    never closed.
    """
    while True:
        tok = lx.peek()
        if tok.kind == "eof":
            raise LibertyError(
                lx.path, group.line,
                f"group {group.name}({', '.join(group.args)}) is not closed (end of file at line {tok.line})",
            )
        if tok.kind == "punct" and tok.text == "}":
            lx.next()
            group.end_line = tok.line
            return None
        kind, item = _parse_head(lx)
        if kind == "attr":
            group.attrs.append(item)
        elif kind == "complex":
            group.complexes.append(item)
        else:
            if item.name == "cell":
                if stop_at_cell:
                    return item
                if group.name != "library":
                    raise LibertyError(
                        lx.path, group.line,
                        f"group {group.name}({', '.join(group.args)}) is not closed before the "
                        f"cell group at line {item.line}",
                    )
            _parse_body(lx, item, stop_at_cell=False)
            group.groups.append(item)


# --------------------------------------------------------------------------
# a library file: header, cell index, parsed cells

_CELL_HEAD = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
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

    # header ---------------------------------------------------------------

    @property
    def header(self) -> _Group:
        if self._header is None:
            lx = _Lexer(self.path, self.text, 0, 1)
            tok = lx.peek()
            if tok.kind == "eof":
                raise LibertyError(self.path, tok.line, "empty file, no library group")
            kind, lib = _parse_head(lx)
            if kind != "group" or lib.name != "library":
                raise LibertyError(self.path, lib.line, f"expected 'library (...) {{', found {lib.name!r}")
            first_cell = _parse_body(lx, lib, stop_at_cell=True)
            lib.end_line = first_cell.line if first_cell is not None else lib.end_line
            self._header = lib
        return self._header

    def header_attr(self, name) -> _Attr | None:
        found = [a for a in self.header.attrs if a.name == name]
        if len(found) > 1:
            raise LibertyError(
                self.path, found[1].line,
                f"library attribute {name!r} given twice (lines {found[0].line} and {found[1].line})",
            )
        return found[0] if found else None

    def _missing(self, what):
        lib = self.header
        return LibertyError(
            self.path, lib.line,
            f"library {lib.args[0] if lib.args else ''!r} has no {what} in its header "
            f"(lines {lib.line}-{lib.end_line})",
        )

    @property
    def time_unit(self) -> float:
        attr = self.header_attr("time_unit")
        if attr is None:
            raise self._missing("time_unit")
        m = re.fullmatch(r"\s*(1|10|100)\s*([a-zA-Z]+)\s*", attr.value)
        if not m or m.group(2).lower() not in _TIME_UNITS:
            raise LibertyError(self.path, attr.line, f"time_unit {attr.value!r} is not a Liberty time unit")
        return int(m.group(1)) * _TIME_UNITS[m.group(2).lower()]

    @property
    def capacitance_unit(self) -> float:
        found = [c for c in self.header.complexes if c.name == "capacitive_load_unit"]
        if not found:
            if self.header_attr("capacitive_load_unit") is not None:
                attr = self.header_attr("capacitive_load_unit")
                raise LibertyError(self.path, attr.line, "capacitive_load_unit must be written (number, unit)")
            raise self._missing("capacitive_load_unit")
        if len(found) > 1:
            raise LibertyError(self.path, found[1].line, "capacitive_load_unit given twice")
        c = found[0]
        if len(c.args) != 2 or not _NUMBER.fullmatch(c.args[0]) or c.args[1].lower() not in _CAP_UNITS:
            raise LibertyError(
                self.path, c.line,
                f"capacitive_load_unit({', '.join(c.args)}) is not (number, ff|pf)",
            )
        scale = float(c.args[0])
        if not scale > 0:
            raise LibertyError(self.path, c.line, f"capacitive_load_unit scale {c.args[0]} is not positive")
        return scale * _CAP_UNITS[c.args[1].lower()]

    # cells ----------------------------------------------------------------

    def _build_index(self):
        text = self.text
        comments = [(m.start(), m.end()) for m in _COMMENT.finditer(text)]
        starts = [s for s, _ in comments]
        index: dict[str, list[tuple[int, int]]] = {}
        bad: list[tuple[int, int, str]] = []
        line, counted = 1, 0
        for m in _CELL_HEAD.finditer(text):
            off = m.start()
            k = bisect.bisect_right(starts, off) - 1
            if k >= 0 and comments[k][0] <= off < comments[k][1]:
                continue
            line += text.count("\n", counted, off)
            counted = off
            # the head alone: "cell ( name ) {" on at most a few lines
            head_end = text.find("{", off, off + 4096)
            lx = _Lexer(self.path, text, off, line, end=len(text) if head_end < 0 else head_end + 1)
            try:
                kind, grp = _parse_head(lx)
                if kind != "group" or len(grp.args) != 1:
                    raise LibertyError(self.path, line, "a cell group is written cell (name) {")
            except LibertyError as exc:
                eol = text.find("\n", off)
                bad.append((text[off: len(text) if eol < 0 else eol], line, exc.reason))
                continue
            index.setdefault(grp.args[0], []).append((off, line))
        self._index, self._bad = index, bad

    def cell(self, name: str) -> Cell:
        if name in self._cells:
            return self._cells[name]
        if self._index is None:
            self._build_index()
        where = self._index.get(name)
        if not where:
            for head, line, msg in self._bad:
                if name in head:
                    raise LibertyError(self.path, line, f"garbled header of cell {name!r}: {msg}")
            lib = self.header
            raise LibertyError(
                self.path, lib.line,
                f"cell {name!r} not found in library {lib.args[0] if lib.args else ''!r}",
            )
        if len(where) > 1:
            lines = ", ".join(str(line) for _, line in where)
            raise LibertyError(self.path, where[1][1], f"cell {name!r} defined more than once (lines {lines})")
        off, line = where[0]
        lx = _Lexer(self.path, self.text, off, line)
        _, grp = _parse_head(lx)
        _parse_body(lx, grp)
        cell = self._make_cell(grp)
        self._cells[name] = cell
        return cell

    def _make_cell(self, grp: _Group) -> Cell:
        unit = self.capacitance_unit
        tunit = self.time_unit
        pins: dict[str, Pin] = {}

        def add(pgrp: _Group, inherited: dict):
            if not pgrp.args:
                raise LibertyError(self.path, pgrp.line, "pin group has no name")
            props = dict(inherited)
            props.update(self._pin_attrs(pgrp, unit))
            if "direction" not in props:
                raise LibertyError(
                    self.path, pgrp.line, f"pin {pgrp.args[0]!r} of cell {grp.args[0]!r} has no direction"
                )
            props.setdefault("clock", False)
            for pname in pgrp.args:
                if pname in pins:
                    raise LibertyError(
                        self.path, pgrp.line,
                        f"pin {pname!r} of cell {grp.args[0]!r} defined twice (first at line {pins[pname].line})",
                    )
                pins[pname] = Pin(name=pname, line=pgrp.line, **props)

        for sub in grp.groups:
            if sub.name == "pin":
                add(sub, {})
            elif sub.name in ("bus", "bundle"):
                inherited = self._pin_attrs(sub, unit)
                for p in sub.groups:
                    if p.name == "pin":
                        add(p, inherited)
        return Cell(
            name=grp.args[0], path=self.path, line=grp.line, pins=MappingProxyType(pins),
            time_unit=tunit, capacitance_unit=unit,
        )

    def _pin_attrs(self, pgrp: _Group, unit: float) -> dict:
        props: dict = {}
        seen: dict[str, int] = {}
        what = f"{pgrp.name} {', '.join(pgrp.args)!r}"
        for a in pgrp.attrs:
            if a.name not in ("direction", "clock") + _PIN_CAPS:
                continue
            if a.name in seen:
                raise LibertyError(
                    self.path, a.line, f"{what}: {a.name} given twice (first at line {seen[a.name]})"
                )
            seen[a.name] = a.line
            if a.name == "direction":
                if a.value not in _DIRECTIONS:
                    raise LibertyError(self.path, a.line, f"{what}: direction {a.value!r} is not one of {_DIRECTIONS}")
                props["direction"] = a.value
            elif a.name == "clock":
                if a.value not in ("true", "false"):
                    raise LibertyError(self.path, a.line, f"{what}: clock {a.value!r} is not true or false")
                props["clock"] = a.value == "true"
            else:
                if a.quoted or not _NUMBER.fullmatch(a.value):
                    raise LibertyError(self.path, a.line, f"{what}: {a.name} {a.value!r} is not a number")
                v = float(a.value)
                if v < 0:
                    raise LibertyError(self.path, a.line, f"{what}: {a.name} {a.value} is negative")
                props[a.name] = v * unit
        for c in pgrp.complexes:
            if c.name in ("direction", "clock") + _PIN_CAPS:
                raise LibertyError(self.path, c.line, f"{what}: {c.name} must be written '{c.name} : value ;'")
        return props


_CACHE: dict[str, tuple[tuple[int, int], _Library]] = {}


def _library(path) -> _Library:
    p = Path(path)
    try:
        st = p.stat()
    except OSError as exc:
        raise LibertyError(p, None, f"no such Liberty file ({exc.strerror})") from exc
    key = str(p.resolve())
    stamp = (st.st_mtime_ns, st.st_size)
    hit = _CACHE.get(key)
    if hit is not None and hit[0] == stamp:
        return hit[1]
    lib = _Library(p)
    _CACHE[key] = (stamp, lib)
    return lib


# --------------------------------------------------------------------------
# public


def read_cells(path, names) -> dict[str, Cell]:
    """The cells ``names`` of the Liberty file ``path``, with their pins."""
    if isinstance(names, str):
        names = [names]
    lib = _library(path)
    # units first: a library without them is an error even before any cell is read
    lib.capacitance_unit
    lib.time_unit
    return {name: lib.cell(name) for name in names}


def clock_pin(cell: Cell) -> str:
    """The single input pin that the Liberty marks ``clock : true``."""
    found = [p.name for p in cell.pins.values() if p.clock and p.direction == "input"]
    if len(found) != 1:
        what = "no input pin" if not found else f"{len(found)} input pins ({', '.join(found)})"
        raise LibertyError(cell.path, cell.line, f"cell {cell.name!r} has {what} with clock : true, not one")
    return found[0]


def thresholds(path) -> dict[str, float]:
    """The delay and slew thresholds of the library header, as printed (percent)."""
    lib = _library(path)
    out: dict[str, float] = {}
    for name in THRESHOLD_ATTRIBUTES:
        attr = lib.header_attr(name)
        if attr is None:
            raise lib._missing(name)
        if not _NUMBER.fullmatch(attr.value):
            raise LibertyError(lib.path, attr.line, f"{name} {attr.value!r} is not a number")
        v = float(attr.value)
        if name.endswith(("_rise", "_fall")) and not 0.0 <= v <= 100.0:
            raise LibertyError(lib.path, attr.line, f"{name} {attr.value} is not a percentage in [0, 100]")
        if name == "slew_derate_from_library" and not v > 0.0:
            raise LibertyError(lib.path, attr.line, f"{name} {attr.value} is not positive")
        out[name] = v
    for edge in ("rise", "fall"):
        lo, hi = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if not out[lo] < out[hi]:
            raise LibertyError(
                lib.path, lib.header_attr(hi).line, f"{hi} {out[hi]:g} is not above {lo} {out[lo]:g}"
            )
    return out


def time_unit(path) -> float:
    """The library's time unit in seconds."""
    return _library(path).time_unit


def capacitance_unit(path) -> float:
    """The library's capacitive load unit in farads."""
    return _library(path).capacitance_unit

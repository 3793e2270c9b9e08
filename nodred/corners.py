"""The corner table of Nodred and its check against the locked specification.

``corners.toml`` (at the repository root) lists each corner: the kit Liberty
corner (``name``), its ``process``, ``vdd`` (V) and ``temp`` (C), the RC corner
(``rc``: nominal, maximum or minimum) and the Magic extraction style that
extracts it (``magic_style``).

The locked ``signoff/clock_nets.limits.toml`` states the same pairing in its
own words: each ``[[corner]]`` has optional ``res`` and ``cap`` keys, both
"high" for maximum RC, both "low" for minimum RC, and neither for nominal RC.
``check_pairing`` holds the table to that file.
"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty

__all__ = [
    "CornerError",
    "Corner",
    "RC_CORNERS",
    "DEFAULT_CORNERS",
    "DEFAULT_LIMITS",
    "load",
    "limits_corners",
    "pairing",
    "check_pairing",
]

REPO_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORNERS = REPO_ROOT / "corners.toml"
DEFAULT_LIMITS = REPO_ROOT / "signoff" / "clock_nets.limits.toml"

RC_CORNERS = ("nominal", "maximum", "minimum")

# (res, cap) of a [[corner]] of the limits file -> RC corner; None is "not given"
_RC_OF_RES_CAP = {
    (None, None): "nominal",
    ("high", "high"): "maximum",
    ("low", "low"): "minimum",
}

_CORNER_KEYS = ("name", "process", "vdd", "temp", "rc", "magic_style")
_LIMITS_CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# kit corner names: <process>_<temp>C_<volts>v<hundredths>, "n" for a negative temperature
_CORNER_NAME = re.compile(r"(?P<process>[a-z]+)_(?P<neg>n?)(?P<temp>\d+)C_(?P<volts>\d+)v(?P<frac>\d+)")


class CornerError(ValueError):
    """A corner table or limits file that is malformed or disagrees with the other."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C
    rc: str  # nominal | maximum | minimum
    magic_style: str

    def liberty(self, pdk_root=None) -> Path:
        """The kit Liberty file of this corner."""
        return liberty.kit_library(self.name, pdk_root)


def _read_toml(path) -> dict:
    path = Path(path)
    try:
        with path.open("rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError as exc:
        raise CornerError(f"{path}: no such file") from exc
    except tomllib.TOMLDecodeError as exc:
        raise CornerError(f"{path}: not valid TOML: {exc}") from exc


def _corner_tables(path, data) -> list[dict]:
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables or not all(isinstance(t, dict) for t in tables):
        raise CornerError(f"{path}: no [[corner]] tables")
    return tables


def _is_number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _where(path, i, table) -> str:
    name = table.get("name")
    return f"{path}: [[corner]] #{i + 1}" + (f" ({name})" if isinstance(name, str) else "")


def _check_common(path, i, t) -> None:
    """name, process, vdd, temp of one [[corner]] table."""
    where = _where(path, i, t)
    for key in ("name", "process", "vdd", "temp"):
        if key not in t:
            raise CornerError(f"{where}: no {key}")
    if not isinstance(t["name"], str) or not t["name"]:
        raise CornerError(f"{where}: name {t['name']!r} is not a corner name")
    if not isinstance(t["process"], str) or not t["process"]:
        raise CornerError(f"{where}: process {t['process']!r} is not a process corner")
    if not _is_number(t["vdd"]) or not t["vdd"] > 0:
        raise CornerError(f"{where}: vdd {t['vdd']!r} is not a positive number of volts")
    if not _is_number(t["temp"]):
        raise CornerError(f"{where}: temp {t['temp']!r} is not a number of degrees C")


def _check_name(where, name, process, vdd, temp) -> None:
    """The kit's corner name spells process, temperature and supply; they must agree."""
    m = _CORNER_NAME.fullmatch(name)
    if not m:
        raise CornerError(f"{where}: name {name!r} is not a kit corner name like tt_025C_1v80")
    n_temp = -int(m["temp"]) if m["neg"] else int(m["temp"])
    n_vdd = int(m["volts"]) + int(m["frac"]) / 10 ** len(m["frac"])
    wrong = []
    if m["process"] != process:
        wrong.append(f"process {process!r} (name says {m['process']!r})")
    if not math.isclose(vdd, n_vdd, rel_tol=0, abs_tol=1e-9):
        wrong.append(f"vdd {vdd:g} (name says {n_vdd:g})")
    if not math.isclose(temp, n_temp, rel_tol=0, abs_tol=1e-9):
        wrong.append(f"temp {temp:g} (name says {n_temp:g})")
    if wrong:
        raise CornerError(f"{where}: {', '.join(wrong)} disagree with the name {name!r}")


def load(path=DEFAULT_CORNERS) -> list[Corner]:
    """The corners of the corner table, in file order."""
    path = Path(path)
    data = _read_toml(path)
    extra = set(data) - {"corner"}
    if extra:
        raise CornerError(f"{path}: unknown top-level keys {sorted(extra)}")
    corners: list[Corner] = []
    seen: set[str] = set()
    for i, t in enumerate(_corner_tables(path, data)):
        where = _where(path, i, t)
        unknown = set(t) - set(_CORNER_KEYS)
        if unknown:
            raise CornerError(f"{where}: unknown keys {sorted(unknown)}")
        _check_common(path, i, t)
        for key in ("rc", "magic_style"):
            if key not in t:
                raise CornerError(f"{where}: no {key}")
        if t["rc"] not in RC_CORNERS:
            raise CornerError(f"{where}: rc {t['rc']!r} is not one of {', '.join(RC_CORNERS)}")
        if not isinstance(t["magic_style"], str) or not t["magic_style"].strip():
            raise CornerError(f"{where}: magic_style {t['magic_style']!r} is not a Magic extraction style")
        _check_name(where, t["name"], t["process"], t["vdd"], t["temp"])
        if t["name"] in seen:
            raise CornerError(f"{where}: corner {t['name']!r} listed twice")
        seen.add(t["name"])
        corners.append(
            Corner(
                name=t["name"], process=t["process"], vdd=float(t["vdd"]), temp=float(t["temp"]),
                rc=t["rc"], magic_style=t["magic_style"],
            )
        )
    return corners


def limits_corners(limits_path=DEFAULT_LIMITS) -> dict[str, dict]:
    """Each [[corner]] of the locked limits file: name -> process, vdd, temp, rc."""
    path = Path(limits_path)
    out: dict[str, dict] = {}
    for i, t in enumerate(_corner_tables(path, _read_toml(path))):
        where = _where(path, i, t)
        unknown = set(t) - set(_LIMITS_CORNER_KEYS)
        if unknown:
            raise CornerError(f"{where}: unknown keys {sorted(unknown)}")
        _check_common(path, i, t)
        res, cap = t.get("res"), t.get("cap")
        for key, value in (("res", res), ("cap", cap)):
            if value is not None and value not in ("high", "low"):
                raise CornerError(f"{where}: {key} = {value!r}; it must be \"high\" or \"low\" or absent")
        rc = _RC_OF_RES_CAP.get((res, cap))
        if rc is None:
            raise CornerError(
                f"{where}: res = {res!r} and cap = {cap!r} disagree; both \"high\" (maximum RC), "
                f"both \"low\" (minimum RC) or neither (nominal RC)"
            )
        if t["name"] in out:
            raise CornerError(f"{where}: corner {t['name']!r} listed twice")
        out[t["name"]] = {"process": t["process"], "vdd": float(t["vdd"]), "temp": float(t["temp"]), "rc": rc}
    return out


def pairing(limits_path=DEFAULT_LIMITS) -> dict[str, str]:
    """Liberty corner name -> RC corner, as the locked limits file pairs them."""
    return {name: c["rc"] for name, c in limits_corners(limits_path).items()}


def check_pairing(corners, limits_path=DEFAULT_LIMITS) -> None:
    """Raise CornerError unless ``corners`` and the limits file list the same
    corners with the same RC corner, process, vdd and temperature."""
    spec = limits_corners(limits_path)
    problems: list[str] = []
    mine: dict[str, Corner] = {}
    for c in corners:
        if c.name in mine:
            problems.append(f"corner {c.name}: listed twice in the corner table")
        mine[c.name] = c
    for name in mine:
        if name not in spec:
            problems.append(f"corner {name}: in the corner table, not in {limits_path}")
    for name in spec:
        if name not in mine:
            problems.append(f"corner {name}: in {limits_path}, not in the corner table")
    for name, c in mine.items():
        s = spec.get(name)
        if s is None:
            continue
        if c.rc != s["rc"]:
            problems.append(f"corner {name}: RC corner {c.rc}, the limits file pairs it with {s['rc']}")
        if c.process != s["process"]:
            problems.append(f"corner {name}: process {c.process!r}, the limits file says {s['process']!r}")
        if not math.isclose(c.vdd, s["vdd"], rel_tol=0, abs_tol=1e-9):
            problems.append(f"corner {name}: vdd {c.vdd:g} V, the limits file says {s['vdd']:g} V")
        if not math.isclose(c.temp, s["temp"], rel_tol=0, abs_tol=1e-9):
            problems.append(f"corner {name}: temp {c.temp:g} C, the limits file says {s['temp']:g} C")
    if problems:
        raise CornerError(
            f"corner table disagrees with {limits_path}:\n  " + "\n  ".join(problems)
        )

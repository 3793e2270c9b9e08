import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty

REPO_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORNERS = REPO_ROOT / "corners.toml"
DEFAULT_LIMITS = REPO_ROOT / "signoff" / "clock_nets.limits.toml"

RC_CORNERS = ("nominal", "maximum", "minimum")

# rc corner of each res and cap pair in the limits file, None where a key is absent
_RC_OF_RES_CAP = {
    (None, None): "nominal",
    ("high", "high"): "maximum",
    ("low", "low"): "minimum",
}

_CORNER_KEYS = ("name", "process", "vdd", "temp", "rc", "magic_style")
_LIMITS_CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# an n before the temperature marks it negative, as in ff_n40C_1v95
_CORNER_NAME = re.compile(r"(?P<process>[a-z]+)_(?P<neg>n?)(?P<temp>\d+)C_(?P<volts>\d+)v(?P<frac>\d+)")


class CornerError(ValueError):
    """A corner table or limits file that is malformed or disagrees with the other."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # volts
    temp: float  # celsius
    rc: str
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
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise CornerError(f"{path}: no [[corner]] tables")
    return tables


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _where(path, i, table) -> str:
    name = table.get("name")
    return f"{path}: [[corner]] #{i + 1}" + (f" ({name})" if isinstance(name, str) else "")


def _check_common(path, i, table) -> None:
    """Check name, process, vdd and temp of one corner table."""
    where = _where(path, i, table)
    for key in ("name", "process", "vdd", "temp"):
        if key not in table:
            raise CornerError(f"{where}: no {key}")
    if not isinstance(table["name"], str) or not table["name"]:
        raise CornerError(f"{where}: name {table['name']!r} is not a corner name")
    if not isinstance(table["process"], str) or not table["process"]:
        raise CornerError(f"{where}: process {table['process']!r} is not a process corner")
    if not _is_number(table["vdd"]) or not table["vdd"] > 0:
        raise CornerError(f"{where}: vdd {table['vdd']!r} is not a positive number of volts")
    if not _is_number(table["temp"]):
        raise CornerError(f"{where}: temp {table['temp']!r} is not a number of degrees C")


def _check_name(where, name, process, vdd, temp) -> None:
    """Check that a kit corner name spells the same process, temperature and supply."""
    match = _CORNER_NAME.fullmatch(name)
    if not match:
        raise CornerError(f"{where}: name {name!r} is not a kit corner name like tt_025C_1v80")
    named_temp = -int(match["temp"]) if match["neg"] else int(match["temp"])
    named_vdd = int(match["volts"]) + int(match["frac"]) / 10 ** len(match["frac"])
    wrong = []
    if match["process"] != process:
        wrong.append(f"process {process!r} (name says {match['process']!r})")
    if not math.isclose(vdd, named_vdd, rel_tol=0, abs_tol=1e-9):
        wrong.append(f"vdd {vdd:g} (name says {named_vdd:g})")
    if not math.isclose(temp, named_temp, rel_tol=0, abs_tol=1e-9):
        wrong.append(f"temp {temp:g} (name says {named_temp:g})")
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
    for i, table in enumerate(_corner_tables(path, data)):
        where = _where(path, i, table)
        unknown = set(table) - set(_CORNER_KEYS)
        if unknown:
            raise CornerError(f"{where}: unknown keys {sorted(unknown)}")
        _check_common(path, i, table)
        for key in ("rc", "magic_style"):
            if key not in table:
                raise CornerError(f"{where}: no {key}")
        if table["rc"] not in RC_CORNERS:
            raise CornerError(f"{where}: rc {table['rc']!r} is not one of {', '.join(RC_CORNERS)}")
        if not isinstance(table["magic_style"], str) or not table["magic_style"].strip():
            raise CornerError(f"{where}: magic_style {table['magic_style']!r} is not a Magic extraction style")
        _check_name(where, table["name"], table["process"], table["vdd"], table["temp"])
        if table["name"] in seen:
            raise CornerError(f"{where}: corner {table['name']!r} listed twice")
        seen.add(table["name"])
        corners.append(
            Corner(
                name=table["name"], process=table["process"], vdd=float(table["vdd"]),
                temp=float(table["temp"]), rc=table["rc"], magic_style=table["magic_style"],
            )
        )
    return corners


def limits_corners(limits_path=DEFAULT_LIMITS) -> dict[str, dict]:
    """Process, vdd, temp and RC corner of each corner of the locked limits file, by name."""
    path = Path(limits_path)
    out: dict[str, dict] = {}
    for i, table in enumerate(_corner_tables(path, _read_toml(path))):
        where = _where(path, i, table)
        unknown = set(table) - set(_LIMITS_CORNER_KEYS)
        if unknown:
            raise CornerError(f"{where}: unknown keys {sorted(unknown)}")
        _check_common(path, i, table)
        res, cap = table.get("res"), table.get("cap")
        for key, value in (("res", res), ("cap", cap)):
            if value is not None and value not in ("high", "low"):
                raise CornerError(f"{where}: {key} = {value!r}; it must be \"high\" or \"low\" or absent")
        rc = _RC_OF_RES_CAP.get((res, cap))
        if rc is None:
            raise CornerError(
                f"{where}: res = {res!r} and cap = {cap!r} disagree; both \"high\" (maximum RC), "
                f"both \"low\" (minimum RC) or neither (nominal RC)"
            )
        if table["name"] in out:
            raise CornerError(f"{where}: corner {table['name']!r} listed twice")
        out[table["name"]] = {
            "process": table["process"], "vdd": float(table["vdd"]), "temp": float(table["temp"]), "rc": rc,
        }
    return out


def pairing(limits_path=DEFAULT_LIMITS) -> dict[str, str]:
    """RC corner of each Liberty corner, as the locked limits file pairs them."""
    return {name: corner["rc"] for name, corner in limits_corners(limits_path).items()}


def check_pairing(corners, limits_path=DEFAULT_LIMITS) -> None:
    """Raise CornerError unless the corner table and the limits file agree corner for corner."""
    spec = limits_corners(limits_path)
    problems: list[str] = []
    mine: dict[str, Corner] = {}
    for corner in corners:
        if corner.name in mine:
            problems.append(f"corner {corner.name}: listed twice in the corner table")
        mine[corner.name] = corner
    for name in mine:
        if name not in spec:
            problems.append(f"corner {name}: in the corner table, not in {limits_path}")
    for name in spec:
        if name not in mine:
            problems.append(f"corner {name}: in {limits_path}, not in the corner table")
    for name, corner in mine.items():
        wanted = spec.get(name)
        if wanted is None:
            continue
        if corner.rc != wanted["rc"]:
            problems.append(f"corner {name}: RC corner {corner.rc}, the limits file pairs it with {wanted['rc']}")
        if corner.process != wanted["process"]:
            problems.append(
                f"corner {name}: process {corner.process!r}, the limits file says {wanted['process']!r}"
            )
        if not math.isclose(corner.vdd, wanted["vdd"], rel_tol=0, abs_tol=1e-9):
            problems.append(f"corner {name}: vdd {corner.vdd:g} V, the limits file says {wanted['vdd']:g} V")
        if not math.isclose(corner.temp, wanted["temp"], rel_tol=0, abs_tol=1e-9):
            problems.append(f"corner {name}: temp {corner.temp:g} C, the limits file says {wanted['temp']:g} C")
    if problems:
        raise CornerError(
            f"corner table disagrees with {limits_path}:\n  " + "\n  ".join(problems)
        )


def locked_files(folder=REPO_ROOT / "signoff") -> list[Path]:
    """Every limits file of the specification that names corners."""
    found = []
    for path in sorted(Path(folder).glob("*.limits.toml")):
        if _read_toml(path).get("corner"):
            found.append(path)
    if not found:
        raise CornerError(f"{folder}: no limits file names a corner")
    return found

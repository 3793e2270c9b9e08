import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "cases.toml"
LAYERS = {"met1": "metal1", "met2": "metal2"}


class CaseError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sink:
    cell: str
    pin: str
    row: int
    tap_um: float

    @property
    def short(self):
        return self.cell.removeprefix("sky130_fd_sc_hd__")


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    driver: str
    driver_pin: str
    sinks: tuple
    trunk_layer: str
    trunk_width_um: float
    segment_um: float
    about: str = ""
    loop: dict | None = dataclasses.field(default=None, hash=False)
    pi_swap_shift: dict | None = dataclasses.field(default=None, hash=False, compare=False)
    multipoint: bool = False

    @property
    def ports(self):
        return ["drv_" + self.driver_pin] + [f"s{index}_{sink.pin}" for index, sink in enumerate(self.sinks, 1)]

    @property
    def driver_port(self):
        return self.ports[0]

    @property
    def sink_ports(self):
        return self.ports[1:]

    def sink_cell(self, port):
        return self.sinks[self.sink_ports.index(port)].cell


def _case(entry, where, least=2):
    known = {field.name for field in dataclasses.fields(Case)}
    if unknown := set(entry) - known:
        raise CaseError(f"{where}: unknown keys {sorted(unknown)}")
    try:
        sinks = tuple(Sink(**sink) for sink in entry["sinks"])
        case = Case(**(entry | {"sinks": sinks}))
    except (KeyError, TypeError) as error:
        raise CaseError(f"{where}: {error}") from None
    numbers = [case.trunk_width_um, case.segment_um, *(sink.tap_um for sink in sinks)]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
        raise CaseError(f"{where}: widths, segments and taps are numbers in um")
    if any(sink.row not in (0, 1) for sink in sinks):
        raise CaseError(f"{where}: a sink's row is 0, below the channel, or 1, above it")
    if case.trunk_layer not in LAYERS:
        raise CaseError(f"{where}: trunk_layer must be one of {sorted(LAYERS)}")
    if not least <= len(sinks) <= 8:
        raise CaseError(f"{where}: a case has {least} to eight sinks")
    if case.segment_um <= 0 or case.trunk_width_um < 0.14:
        raise CaseError(f"{where}: segment_um must be positive and trunk_width_um at least 0.14")
    if case.loop is not None:
        _loop(case, where)
    if not isinstance(case.multipoint, bool):
        raise CaseError(f"{where}: multipoint is true or false")
    if case.pi_swap_shift is not None and not isinstance(case.pi_swap_shift, dict):
        raise CaseError(f"{where}: pi_swap_shift is a table of the measured shift and its run")
    return case


def _loop(case, where):
    keys = {"start_um", "end_um", "offset_um"}
    loop = case.loop
    if not isinstance(loop, dict) or set(loop) != keys:
        raise CaseError(f"{where}: loop is a table of exactly {sorted(keys)}")
    if not all(isinstance(loop[key], (int, float)) and not isinstance(loop[key], bool) for key in keys):
        raise CaseError(f"{where}: the loop's start, end and offset are numbers in um")
    if case.trunk_layer != "met1":
        raise CaseError(f"{where}: a loop is drawn on a met1 trunk, under which the met2 stubs cross it")
    if not 0 < loop["start_um"] < loop["end_um"] <= max(sink.tap_um for sink in case.sinks):
        raise CaseError(f"{where}: the loop must start after the driver's tap and end on the trunk")


def _read(path):
    if not path.is_file():
        raise CaseError(f"{path}: missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    if unknown := set(table) - {"ci_sample", "case", "segment"}:
        raise CaseError(f"{path}: unknown keys {sorted(unknown)}")
    return table


def load(path=TABLE):
    path = Path(path)
    table = _read(path)
    cases = {}
    for index, entry in enumerate(table.get("case", [])):
        case = _case(entry, f"{path}: case {index + 1}")
        if case.name in cases:
            raise CaseError(f"{path}: case {case.name} is listed twice")
        cases[case.name] = case
    for index, entry in enumerate(table.get("segment", [])):
        case = _case(entry, f"{path}: segment {index + 1}", least=1)
        if case.name in cases:
            raise CaseError(f"{path}: {case.name} is listed twice")
        cases[case.name] = case
    return cases


def sample(path=TABLE):
    path = Path(path)
    table = _read(path)
    names = table.get("ci_sample", [])
    cases = load(path)
    if missing := [name for name in names if name not in cases]:
        raise CaseError(f"{path}: ci_sample names unknown cases {missing}")
    return [cases[name] for name in names]


def segments(path=TABLE):
    path = Path(path)
    table = _read(path)
    cases = load(path)
    return [cases[entry["name"]] for entry in table.get("segment", [])]


def nets(path=TABLE):
    path = Path(path)
    table = _read(path)
    cases = load(path)
    return [cases[entry["name"]] for entry in table.get("case", [])]

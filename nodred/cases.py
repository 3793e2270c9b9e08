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
    loop: bool = False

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
    if case.trunk_layer not in LAYERS:
        raise CaseError(f"{where}: trunk_layer must be one of {sorted(LAYERS)}")
    if not least <= len(sinks) <= 8:
        raise CaseError(f"{where}: a case has {least} to eight sinks")
    if case.segment_um <= 0 or case.trunk_width_um < 0.14:
        raise CaseError(f"{where}: segment_um must be positive and trunk_width_um at least 0.14")
    return case


def load(path=TABLE):
    path = Path(path)
    table = tomllib.loads(path.read_text())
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
    table = tomllib.loads(path.read_text())
    names = table.get("ci_sample", [])
    cases = load(path)
    if missing := [name for name in names if name not in cases]:
        raise CaseError(f"{path}: ci_sample names unknown cases {missing}")
    return [cases[name] for name in names]


def segments(path=TABLE):
    path = Path(path)
    table = tomllib.loads(path.read_text())
    cases = load(path)
    return [cases[entry["name"]] for entry in table.get("segment", [])]


def nets(path=TABLE):
    path = Path(path)
    table = tomllib.loads(path.read_text())
    cases = load(path)
    return [cases[entry["name"]] for entry in table.get("case", [])]

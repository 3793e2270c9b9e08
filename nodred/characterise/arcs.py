from dataclasses import dataclass

from .. import ngspice

HIGH, LOW = 1, 0
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# pins tied in every run, by their role
SUPPLY_PINS = {"VPWR": HIGH, "VPB": HIGH, "VGND": LOW, "VNB": LOW}

# ramps that set a state rather than being measured, 0 to 100%
SET_RAMP = 50e-12
START = 100e-12
# the transient runs this far past the last settled end, so that a level found there lies inside it
TAIL = 100e-12

# settling after every edge: a fixed part that covers the cell's own delay at ss, the ramp, and this many time
# constants of a drive resistance at or above the cell's own at ss; the levels checked before and after every
# measured edge confirm it
SETTLE_FIXED = 2e-9
SETTLE_MULTIPLE = 10
DRIVE_RESISTANCE = {
    "sky130_fd_sc_hd__dlclkp_2": 8e3,
    "sky130_fd_sc_hd__sdlclkp_4": 4e3,
    "sky130_fd_sc_hd__dfrtp_1": 16e3,
    "sky130_fd_sc_hd__sdfxtp_2": 10e3,
    "sky130_fd_sc_hd__dlxtp_1": 16e3,
    "sky130_fd_sc_hd__dfxbp_1": 16e3,
}
# a level within this share of the supply from its rail is that rail
LEVEL_FRACTION = 0.01


class ArcsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    pin: str
    level: int


@dataclass(frozen=True)
class Measure:
    step: int
    output: str
    edge: str


@dataclass(frozen=True)
class Kind:
    """One transient shape: the pins' start levels, the steps in order, and what each measured step gives."""

    name: str
    related: str
    output: str
    start: dict
    steps: tuple
    measures: tuple

    def ramped(self, index):
        return self.steps[index].pin == self.related


@dataclass(frozen=True)
class Arc:
    """A Liberty timing group, measured by a kind under its when; variants are the other side states that enable
    it, surveyed at the table's corners."""

    pin: str
    related: str
    timing_type: str
    timing_sense: str
    kind: Kind
    variants: tuple = ()
    when: str | None = None

    @property
    def edges(self):
        return tuple(measure.edge for measure in self.kind.measures)


@dataclass(frozen=True)
class CellPlan:
    name: str
    inputs: tuple
    outputs: tuple
    clock: str
    arcs: tuple
    capacitance_start: dict


def _flop_kind(name, output, start, data="D", related="CLK"):
    """A clock edge with the data low sets the output low, then the data rises and an edge gives the first
    measured change, and the data falls and an edge gives the second."""
    first = "rise" if output == "Q" else "fall"
    second = "fall" if first == "rise" else "rise"
    steps = (Step(related, HIGH), Step(related, LOW), Step(data, HIGH), Step(related, HIGH), Step(related, LOW),
             Step(data, LOW), Step(related, HIGH), Step(related, LOW))
    return Kind(name, related, output, {**start, related: LOW, data: LOW}, steps,
                (Measure(3, output, first), Measure(6, output, second)))


def _gating_kind(name, start):
    steps = (Step("CLK", HIGH), Step("CLK", LOW))
    return Kind(name, "CLK", "GCLK", {**start, "CLK": LOW}, steps,
                (Measure(0, "GCLK", "rise"), Measure(1, "GCLK", "fall")))


def _reset_kind(name, clock, data=HIGH):
    """An edge stores a one, the clock is left at the given level and D at the given one, then RESET_B falls
    and rises."""
    steps = (Step("CLK", HIGH),) + ((Step("CLK", LOW),) if clock == LOW else ()) + (
        (Step("D", LOW),) if data == LOW else ()) + (Step("RESET_B", LOW), Step("RESET_B", HIGH))
    measured = len(steps) - 2
    return Kind(name, "RESET_B", "Q", {"CLK": LOW, "D": HIGH, "RESET_B": HIGH}, steps,
                (Measure(measured, "Q", "fall"),))


def _latch_gate_kind():
    steps = (Step("GATE", HIGH), Step("GATE", LOW), Step("D", HIGH), Step("GATE", HIGH), Step("GATE", LOW),
             Step("D", LOW), Step("GATE", HIGH), Step("GATE", LOW))
    return Kind("gate_q", "GATE", "Q", {"GATE": LOW, "D": LOW}, steps,
                (Measure(3, "Q", "rise"), Measure(6, "Q", "fall")))


def _latch_data_kind():
    steps = (Step("D", HIGH), Step("D", LOW))
    return Kind("d_q", "D", "Q", {"GATE": HIGH, "D": LOW}, steps, (Measure(0, "Q", "rise"), Measure(1, "Q", "fall")))


def plans():
    """The six cells: their pins, arcs, the kinds that measure them and the side states that also enable them."""
    gating = {"GATE": HIGH}
    scan_gating = {"GATE": HIGH, "SCE": LOW}
    flop_start = {"RESET_B": HIGH}
    scan_start = {"SCE": LOW, "SCD": LOW}
    return {
        plan.name: plan for plan in (
            CellPlan("sky130_fd_sc_hd__dlclkp_2", ("CLK", "GATE"), ("GCLK",), "CLK",
                     (Arc("GCLK", "CLK", "combinational", "positive_unate", _gating_kind("clk_gclk", gating)),),
                     {"CLK": LOW, "GATE": HIGH}),
            CellPlan("sky130_fd_sc_hd__sdlclkp_4", ("CLK", "GATE", "SCE"), ("GCLK",), "CLK",
                     (Arc("GCLK", "CLK", "combinational", "positive_unate", _gating_kind("clk_gclk", scan_gating),
                          (_gating_kind("clk_gclk_sce", {"GATE": LOW, "SCE": HIGH}),
                           _gating_kind("clk_gclk_both", {"GATE": HIGH, "SCE": HIGH}))),),
                     {"CLK": LOW, "GATE": HIGH, "SCE": LOW}),
            CellPlan("sky130_fd_sc_hd__dfrtp_1", ("CLK", "D", "RESET_B"), ("Q",), "CLK",
                     (Arc("Q", "CLK", "rising_edge", "non_unate", _flop_kind("clk_q", "Q", flop_start)),
                      Arc("Q", "RESET_B", "clear", "positive_unate", _reset_kind("reset_b_q_clk", HIGH),
                          (_reset_kind("reset_b_q_clk_d_low", HIGH, LOW),), when="CLK"),
                      Arc("Q", "RESET_B", "clear", "positive_unate", _reset_kind("reset_b_q_not_clk", LOW),
                          (_reset_kind("reset_b_q_not_clk_d_low", LOW, LOW),), when="!CLK")),
                     {"CLK": LOW, "D": LOW, "RESET_B": HIGH}),
            CellPlan("sky130_fd_sc_hd__sdfxtp_2", ("CLK", "D", "SCD", "SCE"), ("Q",), "CLK",
                     (Arc("Q", "CLK", "rising_edge", "non_unate", _flop_kind("clk_q", "Q", scan_start),
                          (_flop_kind("clk_q_scd_high", "Q", {"SCE": LOW, "SCD": HIGH}),
                           _flop_kind("clk_q_scan", "Q", {"SCE": HIGH, "D": LOW}, data="SCD"),
                           _flop_kind("clk_q_scan_d_high", "Q", {"SCE": HIGH, "D": HIGH}, data="SCD"))),),
                     {"CLK": LOW, "D": LOW, "SCD": LOW, "SCE": LOW}),
            CellPlan("sky130_fd_sc_hd__dlxtp_1", ("D", "GATE"), ("Q",), "GATE",
                     (Arc("Q", "GATE", "rising_edge", "non_unate", _latch_gate_kind()),
                      Arc("Q", "D", "combinational", "positive_unate", _latch_data_kind())),
                     {"GATE": LOW, "D": LOW}),
            CellPlan("sky130_fd_sc_hd__dfxbp_1", ("CLK", "D"), ("Q", "Q_N"), "CLK",
                     (Arc("Q", "CLK", "rising_edge", "non_unate", _flop_kind("clk_q", "Q", {})),
                      Arc("Q_N", "CLK", "rising_edge", "non_unate", _flop_kind("clk_q_n", "Q_N", {}))),
                     {"CLK": LOW, "D": LOW}),
        )
    }


def capacitance_kind(plan):
    """Each input pin toggles away from its start level and back, with every output open."""
    steps = []
    for pin in plan.inputs:
        level = plan.capacitance_start[pin]
        steps += [Step(pin, 1 - level), Step(pin, level)]
    return Kind("capacitance", "", "", dict(plan.capacitance_start), tuple(steps), ())


# one transient

@dataclass(frozen=True)
class Run:
    """One transient of a kind at an input slew and output load, tagged for its printed figures."""

    tag: str
    kind: Kind
    slew: float
    load: float


@dataclass
class Schedule:
    starts: list
    ramps: list
    ends: list
    stop: float


def ramp_of(slew, values, edge):
    """0 to 100% time of a linear edge whose Liberty slew is the given one."""
    span = values[f"slew_upper_threshold_pct_{edge}"] - values[f"slew_lower_threshold_pct_{edge}"]
    return slew * values["slew_derate_from_library"] / (span / 100)


def schedule(cell, kind, slew, load, values, capacitance_ramp=None):
    """Start, ramp and settled end of every step."""
    resistance = DRIVE_RESISTANCE[cell]
    starts, ramps, ends = [], [], []
    time = START
    for index, step in enumerate(kind.steps):
        edge = "rise" if step.level == HIGH else "fall"
        if capacitance_ramp is not None:
            ramp = capacitance_ramp
        elif kind.ramped(index):
            ramp = ramp_of(slew, values, edge)
        else:
            ramp = SET_RAMP
        settle = SETTLE_FIXED + ramp + SETTLE_MULTIPLE * resistance * load
        starts.append(time)
        ramps.append(ramp)
        time += ramp + settle
        ends.append(time)
    return Schedule(starts, ramps, ends, time + TAIL)


def _number(value):
    return f"{value:.9g}"


def parameters(plan, kinds):
    """Transitions per input pin, the most that any kind of the cell makes."""
    counts = {pin: 1 for pin in plan.inputs}
    for kind in kinds:
        for pin in plan.inputs:
            counts[pin] = max(counts[pin], sum(step.pin == pin for step in kind.steps))
    return counts


def run_parameters(plan, counts, run, vdd, values, capacitance_ramp=None):
    """Every source parameter of one run; transitions that the kind does not make fall after its stop time."""
    kind = run.kind
    timing = schedule(plan.name, kind, run.slew, run.load, values, capacitance_ramp)
    out = {}
    for pin in plan.inputs:
        if pin not in kind.start:
            raise ArcsError(f"{plan.name}: kind {kind.name} gives pin {pin} no start level")
        level = kind.start[pin]
        out[f"v_{pin}_0"] = level * vdd
        made = [index for index, step in enumerate(kind.steps) if step.pin == pin]
        for number in range(1, counts[pin] + 1):
            if number <= len(made):
                index = made[number - 1]
                level = kind.steps[index].level
                start, ramp = timing.starts[index], timing.ramps[index]
            else:
                start, ramp = timing.stop + number * 1e-9, SET_RAMP
            out[f"t_{pin}_{number}"] = start
            out[f"e_{pin}_{number}"] = start + ramp
            out[f"v_{pin}_{number}"] = level * vdd
    for output in plan.outputs:
        out[f"load_{output}"] = run.load if output == kind.output else 0.0
    return out, timing


def source_line(pin, count):
    points = [f"0 {{v_{pin}_0}}"]
    for number in range(1, count + 1):
        points.append(f"{{t_{pin}_{number}}} {{v_{pin}_{number - 1}}} {{e_{pin}_{number}}} {{v_{pin}_{number}}}")
    return f"V{pin} {pin.lower()} 0 pwl({' '.join(points)})"


# measures

def figure_names(run):
    """Printed figures of a timing run: per measured edge a delay, a slew, and the levels before and after."""
    names = []
    for measure in run.kind.measures:
        tag = f"{measure.output}_{measure.edge}".lower()
        names += [f"delay_{tag}", f"slew_{tag}", f"before_{tag}", f"after_{tag}"]
    return [ngspice.Figure(run.tag, None, name) for name in names]


def capacitance_names(run):
    return [ngspice.Figure(run.tag, None, f"charge_{step.pin.lower()}_{index}")
            for index, step in enumerate(run.kind.steps)]


def measure_lines(run, timing, values, vdd):
    """meas and print lines of one timing run."""
    lines = []
    for measure in run.kind.measures:
        step = run.kind.steps[measure.step]
        tag = f"{measure.output}_{measure.edge}".lower()
        name = f"__{run.tag}".lower()
        start, end = timing.starts[measure.step], timing.ends[measure.step]
        pin_edge = "rise" if step.level == HIGH else "fall"
        out_edge = measure.edge
        trig_value = values[f"input_threshold_pct_{pin_edge}"] / 100 * vdd
        targ_value = values[f"output_threshold_pct_{out_edge}"] / 100 * vdd
        lower = values[f"slew_lower_threshold_pct_{out_edge}"] / 100 * vdd
        upper = values[f"slew_upper_threshold_pct_{out_edge}"] / 100 * vdd
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        node = measure.output.lower()
        begin = _number(start)
        lines += [
            f"meas tran delay_{tag}{name} trig v({step.pin.lower()}) val={_number(trig_value)} td={begin} "
            f"{pin_edge}=1 targ v({node}) val={_number(targ_value)} td={begin} {out_edge}=1",
            f"meas tran slew_{tag}{name} trig v({node}) val={_number(first)} td={begin} {out_edge}=1 "
            f"targ v({node}) val={_number(second)} td={begin} {out_edge}=1",
            f"meas tran before_{tag}{name} find v({node}) at={begin}",
            f"meas tran after_{tag}{name} find v({node}) at={_number(end)}",
            f"print delay_{tag}{name} slew_{tag}{name} before_{tag}{name} after_{tag}{name}",
        ]
    return lines


def capacitance_lines(run, timing):
    """The charge each pin's source gives over its own ramp. The charge that flows while the cell's inner nodes
    settle after the ramp is left out: the driver of a clock net does not see it during its edge."""
    lines = []
    for index, step in enumerate(run.kind.steps):
        name = f"charge_{step.pin.lower()}_{index}__{run.tag}".lower()
        start = timing.starts[index]
        lines += [f"meas tran {name} integ i(v{step.pin.lower()}) from={_number(start)} "
                  f"to={_number(start + timing.ramps[index])}",
                  f"print {name}"]
    return lines


def check_levels(found, run, vdd, where):
    """Before every measured edge the output sits at the rail it leaves, and after it at the rail it reaches."""
    for measure in run.kind.measures:
        tag = f"{measure.output}_{measure.edge}".lower()
        leave, reach = (0.0, vdd) if measure.edge == "rise" else (vdd, 0.0)
        before, after = found[f"before_{tag}"], found[f"after_{tag}"]
        if abs(before - leave) > LEVEL_FRACTION * vdd or abs(after - reach) > LEVEL_FRACTION * vdd:
            raise ArcsError(f"{where}: run {run.tag} ({run.kind.name}, slew {run.slew:.4g} s, load {run.load:.4g} F): "
                            f"{measure.output} {measure.edge} went from {before:.4g} V to {after:.4g} V, not "
                            f"{leave:g} V to {reach:g} V within {LEVEL_FRACTION:.0%} of the supply")


def timing_result(found, run, values):
    """Delay and transition of every measured edge of one run, in seconds."""
    result = {}
    for measure in run.kind.measures:
        tag = f"{measure.output}_{measure.edge}".lower()
        delay_table, transition_table = TABLES[measure.edge]
        result[(measure.output, delay_table)] = found[f"delay_{tag}"]
        slew = found[f"slew_{tag}"] / values["slew_derate_from_library"]
        if not slew > 0:
            raise ArcsError(f"run {run.tag}: {measure.output} {measure.edge} transition {slew:g} s is not positive")
        result[(measure.output, transition_table)] = slew
    return result


def capacitance_result(found, run, vdd, where):
    """Rise and fall capacitance of every input pin, charge over swing; a charge of the wrong sign fails."""
    result = {}
    for index, step in enumerate(run.kind.steps):
        charge = found[f"charge_{step.pin.lower()}_{index}"]
        # the source's current flows into its positive node, so a rising pin draws a negative charge from it
        sign = -1.0 if step.level == HIGH else 1.0
        value = sign * charge / vdd
        if not value > 0:
            raise ArcsError(f"{where}: pin {step.pin} drew {charge:g} C on its "
                            f"{'rise' if step.level == HIGH else 'fall'}, which is no capacitance")
        result[(step.pin, "rise" if step.level == HIGH else "fall")] = value
    return result


def check_plan(plan, netlist_pins):
    """The deck ties every pin that is neither an input nor an output, and knows every such pin."""
    known = set(plan.inputs) | set(plan.outputs) | set(SUPPLY_PINS)
    if unknown := [pin for pin in netlist_pins if pin.upper() not in known]:
        raise ArcsError(f"{plan.name}: the netlist has pins {unknown} that the plan does not know")
    if missing := sorted(known - {pin.upper() for pin in netlist_pins} - set(SUPPLY_PINS)):
        raise ArcsError(f"{plan.name}: the netlist lacks pins {missing}")


def node_of(pin):
    upper = pin.upper()
    if upper in SUPPLY_PINS:
        return "supply" if SUPPLY_PINS[upper] == HIGH else "0"
    return pin.lower()

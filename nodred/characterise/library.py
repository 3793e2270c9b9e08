from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .. import liberty
from . import arcs, stage

LIBRARY = "nodred_clock_cells"
FILE_NAME = f"{LIBRARY}.lib"
DIGITS = 7
SUPPLIES = (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"), ("VPB", "nwell", None),
            ("VNB", "pwell", None))

# functions in Liberty's own groups; the gating cells hold their enable in a latch open while CLK is low
FUNCTIONS = {
    "sky130_fd_sc_hd__dlclkp_2": {
        "group": ("latch", {"enable": "!CLK", "data_in": "GATE"}),
        "outputs": {"GCLK": "(CLK&IQ)"},
        "gating": ("latch_posedge", {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                                     "GCLK": "clock_gate_out_pin"}),
    },
    "sky130_fd_sc_hd__sdlclkp_4": {
        "group": ("latch", {"enable": "!CLK", "data_in": "(GATE|SCE)"}),
        "outputs": {"GCLK": "(CLK&IQ)"},
        "gating": ("latch_posedge_precontrol", {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                                                "SCE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"}),
    },
    "sky130_fd_sc_hd__dfrtp_1": {
        "group": ("ff", {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
        "outputs": {"Q": "IQ"},
    },
    "sky130_fd_sc_hd__sdfxtp_2": {
        "group": ("ff", {"clocked_on": "CLK", "next_state": "((D&!SCE)|(SCD&SCE))"}),
        "outputs": {"Q": "IQ"},
    },
    "sky130_fd_sc_hd__dlxtp_1": {
        "group": ("latch", {"enable": "GATE", "data_in": "D"}),
        "outputs": {"Q": "IQ"},
    },
    "sky130_fd_sc_hd__dfxbp_1": {
        "group": ("ff", {"clocked_on": "CLK", "next_state": "D"}),
        "outputs": {"Q": "IQ", "Q_N": "IQ_N"},
    },
}


class LibraryError(ValueError):
    pass


def _quoted(value):
    return EscapedString(value)


def _number(value):
    return f"{value:.{DIGITS}g}"


def _row(values, scale):
    return _quoted(", ".join(_number(value / scale) for value in values))


def template_name(cell, kind):
    return f"{cell.removeprefix('sky130_fd_sc_hd__')}_{kind}"


def _template(name, slews, loads, time_scale, load_scale):
    return Group("lu_table_template", [name], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(slews, time_scale)]),
        Attribute("index_2", [_row(loads, load_scale)]),
    ])


def _table(kind_name, table_name, slews, loads, values, time_scale, load_scale):
    return Group(table_name, [kind_name], [
        Attribute("index_1", [_row(slews, time_scale)]),
        Attribute("index_2", [_row(loads, load_scale)]),
        Attribute("values", [_row(row, time_scale) for row in values]),
    ])


def header_group(name, header, templates):
    """The library group with the kit header's units, thresholds and operating conditions."""
    attributes = [Attribute("delay_model", "table_lookup")]
    attributes += [Attribute(key, _quoted(value)) for key, value in header.units.items()]
    attributes += [Attribute(key, _number(value)) for key, value in header.thresholds.items()]
    attributes += [Attribute(key, _number(value)) for key, value in header.nominal.items()]
    attributes.append(Attribute("default_operating_conditions", _quoted(header.conditions_name)))
    library = Group("library", [name], attributes)
    scale, unit = header.capacitive_load_unit
    library.attributes.insert(1, Attribute("capacitive_load_unit", [_number(scale), unit]))
    voltage = header.conditions["voltage"]
    for supply, _, _ in SUPPLIES:
        level = 0.0 if supply in ("VGND", "VNB") else voltage
        library.attributes.append(Attribute("voltage_map", [supply, _number(level)]))
    library.groups.append(Group("operating_conditions", [_quoted(header.conditions_name)],
                                [Attribute(key, _number(value)) for key, value in header.conditions.items()]))
    library.groups += templates
    return library


def cell_group(plan, result, area_um2, time_scale, load_scale):
    """One cell: area, supplies, pins with capacitance and limits, its function group and its tables."""
    function = FUNCTIONS[plan.name]
    attributes = [Attribute("area", _number(area_um2))]
    gating = function.get("gating")
    if gating:
        attributes.append(Attribute("clock_gating_integrated_cell", _quoted(gating[0])))
    cell = Group("cell", [_quoted(plan.name)], attributes)
    for supply, kind, bias in SUPPLIES:
        pin_attributes = [Attribute("pg_type", kind), Attribute("voltage_name", _quoted(supply))]
        if bias:
            pin_attributes.append(Attribute("related_bias_pin", _quoted(bias)))
        cell.groups.append(Group("pg_pin", [_quoted(supply)], pin_attributes))

    group, fields = function["group"]
    cell.groups.append(Group(group, [_quoted("IQ"), _quoted("IQ_N")],
                             [Attribute(key, _quoted(value)) for key, value in fields.items()]))

    for pin in plan.inputs:
        rise = result.capacitance.get((pin, "rise"))
        fall = result.capacitance.get((pin, "fall"))
        if rise is None or fall is None:
            raise LibraryError(f"{plan.name}: pin {pin} has no measured capacitance")
        pin_attributes = [Attribute("direction", "input"), Attribute("capacitance", _number(max(rise, fall) / load_scale))]
        if pin == plan.clock:
            pin_attributes += [Attribute("clock", "true"),
                               Attribute("rise_capacitance", _number(rise / load_scale)),
                               Attribute("fall_capacitance", _number(fall / load_scale))]
        related = [result.kinds[arc.kind.name].slews[-1] for arc in plan.arcs if arc.related == pin]
        if related:
            pin_attributes.append(Attribute("max_transition", _number(min(related) / time_scale)))
        if gating and pin in gating[1]:
            pin_attributes.append(Attribute(gating[1][pin], "true"))
        pin_attributes += [Attribute("related_power_pin", _quoted("VPWR")),
                           Attribute("related_ground_pin", _quoted("VGND"))]
        cell.groups.append(Group("pin", [_quoted(pin)], pin_attributes))

    for pin in plan.outputs:
        pin_arcs = [arc for arc in plan.arcs if arc.pin == pin]
        pin_attributes = [Attribute("direction", "output"),
                          Attribute("function", _quoted(function["outputs"][pin])),
                          Attribute("max_capacitance", _number(min(result.kinds[arc.kind.name].loads[-1]
                                                                    for arc in pin_arcs) / load_scale))]
        if gating and pin in gating[1]:
            pin_attributes.append(Attribute(gating[1][pin], "true"))
        pin_attributes += [Attribute("related_power_pin", _quoted("VPWR")),
                           Attribute("related_ground_pin", _quoted("VGND"))]
        pin_group = Group("pin", [_quoted(pin)], pin_attributes)
        for arc in pin_arcs:
            kind = result.kinds[arc.kind.name]
            name = template_name(plan.name, arc.kind.name)
            timing = Group("timing", [], [Attribute("related_pin", _quoted(arc.related)),
                                          Attribute("timing_type", arc.timing_type),
                                          Attribute("timing_sense", arc.timing_sense)])
            if arc.when:
                level = "1'b0" if arc.when.startswith("!") else "1'b1"
                timing.attributes += [Attribute("when", _quoted(arc.when)),
                                      Attribute("sdf_cond", _quoted(f"{arc.when.lstrip('!')} == {level}"))]
            tables = stage.tables_of(kind)
            for edge in arc.edges:
                for table_name in arcs.TABLES[edge]:
                    timing.groups.append(_table(name, table_name, kind.slews, kind.loads, tables[pin, table_name],
                                                time_scale, load_scale))
            pin_group.groups.append(timing)
        cell.groups.append(pin_group)
    return cell


def library_text(corner_name, header, plans, results, areas):
    """The whole library of one corner, for the cells given, in plan order."""
    time_scale, load_scale = header.time_unit, header.capacitance_unit
    templates, cells = [], []
    for plan in plans:
        result = results[plan.name, corner_name]
        for arc in plan.arcs:
            kind = result.kinds[arc.kind.name]
            templates.append(_template(template_name(plan.name, arc.kind.name), kind.slews, kind.loads,
                                       time_scale, load_scale))
        cells.append(cell_group(plan, result, areas[plan.name], time_scale, load_scale))
    library = header_group(LIBRARY, header, templates)
    library.groups += cells
    comment = (f"/* {LIBRARY} at {corner_name}: written by nodred characterise from its own ngspice runs of the "
               f"cells' extracted layouts; header units, thresholds and operating conditions from the kit's "
               f"Liberty of the corner */")
    return comment + "\n" + str(library) + "\n"


def write(path, corner_name, header, plans, results, areas):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner_name, header, plans, results, areas))
    return path


def kit_header(corner_name):
    return liberty.header(liberty.kit_library(corner_name))

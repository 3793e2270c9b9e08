import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.linalg import eigh

from nodred import ngspice
from nodred.ngspice import Figure, NgspiceError
from nodred.passivity import SYMMETRY_RTOL, hybrid

GENERATOR = "nodred run"
DECK_NAME = "ac_check.sp"

# 16 digits after the point give the 17 significant digits that carry a double exactly
PRINT_DIGITS = 16

# the modal sums carry the rounding of eigh, which grows with the condition of G (up to 6e4 on
# the models built, where numpy's own modal sum is off by up to 4e-11), while ngspice solves the
# same small systems in double and prints 17 digits. 1e-8 stays well clear of that floor and far
# below the change of order one that a sign flip or a factor of 2 makes to its mode's terms.
AC_RTOL = 1e-8

_PORT = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
_INTERNAL = re.compile(r"(mode|sum)\d+(_\d+)?\Z", re.IGNORECASE)


class SubcircuitError(RuntimeError):
    pass


def name(net, order):
    return f"{net}_q{order}"


def _number(value):
    return repr(float(value))


def _pencil(model):
    G, E = model.G.toarray(), model.E.toarray()
    for label, matrix in (("G", G), ("E", E)):
        if not np.linalg.norm(matrix - matrix.T) <= SYMMETRY_RTOL * np.linalg.norm(matrix):
            raise ValueError(f"{model.name}: {label} is not symmetric")
    return (G + G.T) / 2, (E + E.T) / 2


def poles(model):
    """Poles of (G, E) in rad/s, slowest first."""
    G, E = _pencil(model)
    rates = eigh(G, E, eigvals_only=True)
    if not rates[0] > 0:
        raise ValueError(f"{model.name}: pole at {-rates[0]:.6g} rad/s is not negative")
    return -rates


def frequencies(model):
    """Check frequencies in Hz: a decade below the slowest pole, at it, and a decade above the fastest."""
    rates = -poles(model) / (2 * math.pi)
    return float(rates[0] / 10), float(rates[0]), float(rates[-1] * 10)


def modal(model):
    """Capacitance, conductance, driver gain and sink gains of each mode, with x = W z."""
    G, E = _pencil(model)
    rates, vectors = eigh(G, E)
    if not rates[0] > 0:
        raise ValueError(f"{model.name}: pole at {-rates[0]:.6g} rad/s is not negative")
    driver = vectors.T @ model.b
    sinks = vectors.T @ model.L.toarray()

    # ngspice's tolerances (vntol 1 uV, abstol 1 pA, chgtol 10 fC) are absolute and set for circuit
    # values, while a mode of unit capacitance sits near 1e-8 V. Each mode is scaled so that the larger
    # of its DC responses, to 1 V at the driver or to G_dd times 1 V into its most coupled sink, is 1 V.
    reach = np.maximum(np.abs(driver), model.G_dd * np.max(np.abs(sinks), axis=1))
    if not np.all(reach > 0):
        raise ValueError(f"{model.name}: mode {int(np.argmin(reach)) + 1} is neither driven nor seen at a port")
    scale = np.where(driver < 0, -1.0, 1.0) * reach / rates
    return {"capacitance": scale ** 2, "conductance": scale ** 2 * rates,
            "driver": scale * driver, "sinks": scale[:, None] * sinks}


def term_sizes(model, omega):
    """Sum of the magnitudes of the modal terms of each hybrid matrix entry at s = j omega.

    A decade above the fastest pole a far sink's transfer is a sum of terms that cancel to 1e-15 of
    their size, which no evaluation in double resolves, so errors are taken against this sum. It is
    the entry's own magnitude where the terms do not cancel.
    """
    G, E = _pencil(model)
    rates, vectors = eigh(G, E)
    ports = np.abs(vectors.T @ model.B.toarray())
    sizes = ports.T @ (ports / np.abs(rates + 1j * omega)[:, None])
    sizes[0, 0] += abs(model.G_dd + 1j * omega * model.C_dd)
    return sizes


def _header(model, record):
    net, corner, order = record["net"], record["corner"], record["order"]
    if order != model.G.shape[0]:
        raise ValueError(f"{model.name}: record gives q = {order}, the model has {model.G.shape[0]} states")
    points = ", ".join(f"{_number(item.point)} 1/s ({item.blocks} block{'s' * (item.blocks != 1)})"
                       for item in record["expansions"])
    deflations = "; ".join(f"s0 {_number(item['point'])} block {item['block']} column {item['column']} "
                           f"ratio {_number(item['ratio'])}" for item in record["deflations"]) or "none"
    return [f"* {GENERATOR}, net {net}, corner {corner}, q = {order}",
            f"* expansion points {points}",
            f"* deflations {deflations}",
            "* modal form of the PRIMA model with capacitors, conductances and linear controlled sources"]


def text(model, record):
    ports = [model.driver, *model.sinks]
    for port in ports:
        if not _PORT.match(port) or _INTERNAL.match(port):
            raise ValueError(f"{model.name}: port {port!r} is not a plain SPICE name apart from the internal nodes")
    if len({port.lower() for port in ports}) != len(ports):
        raise ValueError(f"{model.name}: ports {ports} repeat")
    modes = modal(model)
    count = len(modes["capacitance"])
    subckt = name(record["net"], record["order"])
    driver = model.driver
    lines = _header(model, record) + [f".subckt {subckt} {' '.join(ports)}"]

    # ngspice's G and F pass their current from n+ through the source to n-, so an element from 0
    # to a node injects into it, and E holds v(n+) - v(n-) (ngspice User's Manual, Linear
    # Dependent Sources)

    # driver pin
    lines.append(f"Gdriver {driver} 0 {driver} 0 {_number(model.G_dd)}")
    if model.C_dd != 0:
        lines.append(f"Cdriver {driver} 0 {_number(model.C_dd)}")
    lines += [f"Gout{k} {driver} 0 mode{k} 0 {_number(-modes['driver'][k - 1])}" for k in range(1, count + 1)]

    # modes
    for k in range(1, count + 1):
        lines += [f"Cmode{k} mode{k} 0 {_number(modes['capacitance'][k - 1])}",
                  f"Gmode{k} mode{k} 0 mode{k} 0 {_number(modes['conductance'][k - 1])}",
                  f"Gin{k} 0 mode{k} {driver} 0 {_number(modes['driver'][k - 1])}"]
        lines += [f"Fmode{k}_{j} 0 mode{k} Vsense{j} {_number(modes['sinks'][k - 1, j - 1])}"
                  for j in range(1, len(model.sinks) + 1)]

    # sink pins, each summed by a chain of VCVS below its current sense
    for j, sink in enumerate(model.sinks, start=1):
        lines.append(f"Vsense{j} {sink} sum{j}_0 0")
        for k in range(1, count + 1):
            low = f"sum{j}_{k}" if k < count else "0"
            lines.append(f"Esum{j}_{k} sum{j}_{k - 1} {low} mode{k} 0 {_number(modes['sinks'][k - 1, j - 1])}")
    return "\n".join(lines + [f".ends {subckt}"]) + "\n"


def write(model, record, path):
    """Write the model as one subcircuit through a temporary file, so a failed write leaves none."""
    path = Path(path)
    body = text(model, record)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(body)
    os.replace(part, path)
    return path


def _label(ports, row, column):
    return f"{'i' if row == 0 else 'v'}({ports[row]})/{'v' if column == 0 else 'i'}({ports[column]})"


def worst(errors):
    """The (error, frequency, output) of the greatest error, a NaN counting as the greatest, the first on a tie."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=lambda item: math.inf if math.isnan(item[0]) else item[0])


def _circuit(model, path, corner):
    """One instance per port of the model, the driver pin driven by 1 V or one sink by 1 A."""
    count = 1 + len(model.sinks)
    lines = [f"* {model.name} at {corner}", f'.include "{path}"']
    for column in range(count):
        nodes = [f"n{column}_{port}" for port in range(count)]
        lines += [f"X{column} {' '.join(nodes)} {model.name}",
                  f"V{column} {nodes[0]} 0 dc 0" + (" ac 1" if column == 0 else ""),
                  f".save i(V{column}) {' '.join(f'v({node})' for node in nodes[1:])}"]
        if column:
            lines.append(f"I{column} 0 {nodes[column]} dc 0 ac 1")
    return "\n".join(lines + [".end"]) + "\n"


def _errors(model, frequencies, values):
    """(error, frequency, output) of every hybrid matrix entry at every frequency."""
    ports = [model.driver, *model.sinks]
    errors = []
    for position, frequency in enumerate(frequencies):
        matrix = hybrid(model, 2 * math.pi * frequency)
        sizes = term_sizes(model, 2 * math.pi * frequency)
        for column in range(len(ports)):
            for row in range(len(ports)):
                parts = [values[Figure(model.name, f"{row}_{column}", f"{part}{position}")] for part in ("re", "im")]

                # an entry with no modal term must come back exactly zero
                error = abs(complex(*parts) - matrix[row, column])
                if sizes[row, column] > 0:
                    error /= sizes[row, column]
                elif error > 0:
                    error = math.inf
                errors.append((float(error), frequency, _label(ports, row, column)))
    return errors


def ac_check(entries, folder, corner):
    """Each subcircuit of one corner against the hybrid matrix of its model, from one ngspice AC run.

    Every port is driven in an instance of its own, so that the controlled sources of both
    directions carry current, and each model is a circuit of its own in the run.
    """
    if not entries:
        raise ValueError(f"corner {corner}: no subcircuit to check")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plans, figures, where = [], [], {}
    control = [".control", f"set numdgt={PRINT_DIGITS}", "version -s"]
    for index, (path, model) in enumerate(entries):
        path = Path(path).resolve()
        if not path.is_file():
            raise SubcircuitError(f"corner {corner}, model {model.name}: no subcircuit file {path}")
        if not _PORT.match(model.name) or "__" in model.name:
            raise ValueError(f"corner {corner}: model name {model.name!r} is not a plain SPICE name without '__'")
        if any(plan["model"].name.lower() == model.name.lower() for plan in plans):
            raise ValueError(f"corner {corner}: model {model.name} is given twice")
        ports = [model.driver, *model.sinks]
        plans.append({"path": path, "model": model, "frequencies": frequencies(model)})

        # with every model of a corner in one circuit each analysis took 35 s, most of it in
        # looking up the controlling sources of the CCCS, so each model is sourced on its own
        (folder / f"model{index}.cir").write_text(_circuit(model, path, corner))
        control.append(f"source model{index}.cir")
        for position, frequency in enumerate(plans[-1]["frequencies"]):
            control.append(f"ac lin 1 {_number(frequency)} {_number(frequency)}")
            for column in range(len(ports)):
                for row in range(len(ports)):
                    value = f"-i(V{column})" if row == 0 else f"v(n{column}_{row})"
                    for part, function in (("re", "real"), ("im", "imag")):
                        figure = Figure(model.name, f"{row}_{column}", f"{part}{position}")
                        figures.append(figure)
                        where[figure.name] = (f"model {model.name}, {frequency:.6g} Hz, "
                                              f"{_label(ports, row, column)} {function} part")
                        control += [f"let {figure.name} = {function}({value})", f"print {figure.name}"]
            control.append("destroy all")
        control.append("remcirc")
    deck = [f"* nodred subcircuit ac check at {corner}", *control, ".endc", ".end"]
    (folder / DECK_NAME).write_text("\n".join(deck) + "\n")

    # run and read back
    try:
        log = ngspice.run_ngspice(folder / DECK_NAME, corner, figures)
        values = ngspice.read_figures(log, figures, corner)
    except NgspiceError as error:
        figure = Figure(error.net, error.sink, error.quantity).name
        place = where.get(figure, f"model {error.net}, {error.quantity}")
        raise SubcircuitError(f"corner {corner}, {place}: {error.reason} (log {error.log})") from None

    # against numpy
    records, misses = {}, []
    for plan in plans:
        model = plan["model"]
        error, frequency, output = worst(_errors(model, plan["frequencies"], values))
        records[model.name] = {"path": str(plan["path"]), "worst_error": error, "frequency": frequency,
                               "output": output}
        if not error <= AC_RTOL:
            misses.append(f"corner {corner}, model {model.name}, {frequency:.6g} Hz, {output}: "
                          f"error {error:.3g} over {AC_RTOL:g}")
    if misses:
        raise SubcircuitError("; ".join(misses) + f" (log {log})")
    return records

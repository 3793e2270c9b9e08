from dataclasses import dataclass, replace

import networkx as nx
import numpy as np
import scipy.sparse as sp
from scipy.sparse.linalg import splu

from nodred.netlist import GROUND, NetlistError

# a pivot below this fraction of its diagonal entry leaves fewer than six good
# digits in a solve, while a graph Laplacian's last pivot falls near 1e-16
PIVOT_RTOL = 1e-10


class SingularNetError(ArithmeticError):
    pass


@dataclass
class Descriptor:
    """E dx/dt = -G x + B u, where u is the driver pin voltage and then the sink pin currents."""

    name: str
    driver: str
    sinks: list[str]
    states: list[str]
    E: sp.csc_matrix
    G: sp.csc_matrix
    B: sp.csc_matrix
    G_dd: float
    C_dd: float
    terminations: dict[str, float]
    sink_index: dict[str, int] | None = None

    @property
    def b(self):
        return self.B[:, 0].toarray().ravel()

    @property
    def L(self):
        """Sink columns of B, through which the sink voltages are read."""
        return sp.csc_matrix(self.B[:, 1:])

    @property
    def G_dx(self):
        return sp.csr_matrix(-self.B[:, [0]].T)


def graph(subckt):
    """Resistor graph of a net, ground included as node 0, with capacitance on the same edges."""
    for resistor in subckt.resistors:
        if not resistor.value > 0:
            raise NetlistError(f"{subckt.path}:{resistor.line}: resistor {resistor.name} is "
                               f"{resistor.value:g} ohm")
    net = nx.Graph()
    net.add_nodes_from(subckt.ports)
    for element, key, value in [(r, "conductance", 1.0 / r.value) for r in subckt.resistors] + \
                               [(c, "capacitance", c.value) for c in subckt.capacitors]:
        first, second = element.nodes
        if not net.has_edge(first, second):
            net.add_edge(first, second, conductance=0.0, capacitance=0.0)
        net.edges[first, second][key] += value
    return net


def _has_capacitance(net, node):
    return any(data["capacitance"] != 0 for data in net[node].values())


def eliminate(net, keep, name):
    """Remove every node outside keep that has no capacitance, exactly, by star-mesh steps."""
    order = {node: index for index, node in enumerate(net)}
    pending = [node for node in net
               if node not in keep and node != GROUND and not _has_capacitance(net, node)]

    while pending:
        node = min(pending, key=lambda candidate: (net.degree(candidate), order[candidate]))
        pending.remove(node)
        links = {other: data["conductance"] for other, data in net[node].items()
                 if data["conductance"] != 0}
        pivot = sum(links.values())
        scale = sum(abs(value) for value in links.values())
        if not pivot > PIVOT_RTOL * scale:
            raise SingularNetError(f"{name}: node {node} has no conductance left to eliminate "
                                   f"(pivot {pivot:.3g} S of {scale:.3g} S)")
        net.remove_node(node)
        others = list(links)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                if not net.has_edge(first, second):
                    net.add_edge(first, second, conductance=0.0, capacitance=0.0)
                net.edges[first, second]["conductance"] += links[first] * links[second] / pivot


def factorise(matrix, name, labels=None):
    """Sparse LU of a matrix that must be symmetric positive definite, with its pivots checked."""
    matrix = sp.csc_matrix(matrix)
    try:
        lu = splu(matrix, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                  options={"SymmetricMode": True})
    except RuntimeError as error:
        raise SingularNetError(f"{name}: matrix is singular ({error})") from None

    # an off-diagonal pivot means a zero diagonal, so the matrix is not definite
    if not np.array_equal(lu.perm_r, lu.perm_c):
        raise SingularNetError(f"{name}: matrix has a zero diagonal pivot")
    original = np.argsort(lu.perm_c)
    diagonal = matrix.diagonal()[original]
    pivots = lu.U.diagonal()
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(diagonal > 0, pivots / diagonal, -np.inf)
    worst = int(np.argmin(ratio))
    if not ratio[worst] > PIVOT_RTOL:
        where = labels[original[worst]] if labels is not None else original[worst]
        raise SingularNetError(f"{name}: pivot at {where} is {pivots[worst]:.3g}, "
                               f"{ratio[worst]:.3g} of its diagonal {diagonal[worst]:.3g} "
                               f"(limit {PIVOT_RTOL:g})")
    return lu


def stamp(subckt, driver, sinks, terminations):
    """Descriptor form of a net with the driver pin as voltage input and sink terminations in E."""
    if sorted(terminations) != sorted(sinks):
        raise ValueError(f"{subckt.name}: terminations are given for {sorted(terminations)}, "
                         f"sinks are {sorted(sinks)}")
    if driver in sinks or len(set(sinks)) != len(sinks):
        raise ValueError(f"{subckt.name}: driver {driver} and sinks {sinks} must all differ")
    for sink, value in terminations.items():
        if not value >= 0:
            raise ValueError(f"{subckt.name}: termination of {sink} is {value} F")
    for port in [driver, *sinks]:
        if port not in subckt.ports:
            raise NetlistError(f"{subckt.path}:{subckt.line}: {port} is not a port of "
                               f"{subckt.name}")

    # refuse a capacitor from the driver pin to a state node, because the state
    # equation would then need the driver voltage's derivative
    for capacitor in subckt.capacitors:
        if driver in capacitor.nodes and GROUND not in capacitor.nodes and capacitor.value != 0:
            raise NetlistError(f"{subckt.path}:{capacitor.line}: capacitor {capacitor.name} joins "
                               f"driver pin {driver} to a state node, which the descriptor form "
                               f"cannot take")

    net = graph(subckt)
    eliminate(net, {driver, *sinks}, subckt.name)
    states = [node for node in net if node not in (driver, GROUND)]
    index = {node: position + 1 for position, node in enumerate(states)}
    index[driver] = 0
    size = len(states) + 1

    # nodal matrices over driver and states
    rows, columns, conductances, capacitances = [], [], [], []
    for first, second, data in net.edges(data=True):
        for row, column, sign in [(first, first, 1.0), (second, second, 1.0),
                                  (first, second, -1.0), (second, first, -1.0)]:
            if GROUND in (row, column):
                continue
            rows.append(index[row])
            columns.append(index[column])
            conductances.append(sign * data["conductance"])
            capacitances.append(sign * data["capacitance"])
    for sink, value in terminations.items():
        rows.append(index[sink])
        columns.append(index[sink])
        conductances.append(0.0)
        capacitances.append(value)
    nodal_g = sp.csc_matrix((conductances, (rows, columns)), shape=(size, size))
    nodal_c = sp.csc_matrix((capacitances, (rows, columns)), shape=(size, size))
    nodal_g.eliminate_zeros()
    nodal_c.eliminate_zeros()

    sink_index = {sink: index[sink] - 1 for sink in sinks}
    incidence = sp.csc_matrix((np.ones(len(sinks)), ([sink_index[sink] for sink in sinks],
                                                     range(len(sinks)))),
                              shape=(len(states), len(sinks)))
    return Descriptor(
        name=subckt.name,
        driver=driver,
        sinks=list(sinks),
        states=states,
        E=sp.csc_matrix(nodal_c[1:, 1:]),
        G=sp.csc_matrix(nodal_g[1:, 1:]),
        B=sp.hstack([-nodal_g[1:, [0]], incidence], format="csc"),
        G_dd=float(nodal_g[0, 0]),
        C_dd=float(nodal_c[0, 0]),
        terminations=dict(terminations),
        sink_index=sink_index,
    )


def terminate(descriptor, loads):
    """The model with a grounded capacitor added at each sink port, E + L diag(loads) L^T."""
    if sorted(loads) != sorted(descriptor.sinks):
        raise ValueError(f"{descriptor.name}: loads are given for {sorted(loads)}, sinks are {sorted(descriptor.sinks)}")
    values = np.array([loads[sink] for sink in descriptor.sinks], dtype=float)
    if not np.all(np.isfinite(values) & (values >= 0)):
        raise ValueError(f"{descriptor.name}: loads {loads} are not all finite and non-negative")
    L = descriptor.L
    added = L @ sp.diags(values) @ L.T
    return replace(descriptor, E=sp.csc_matrix(descriptor.E + added),
                   terminations={sink: descriptor.terminations.get(sink, 0.0) + loads[sink] for sink in descriptor.sinks})

import math
from dataclasses import dataclass

import numpy as np

from nodred.descriptor import factorise


@dataclass
class Moments:
    name: str
    transfer: dict[str, np.ndarray]
    elmore: dict[str, float]
    admittance: tuple[float, float, float]
    terminations: dict[str, float]


def state_moments(descriptor, count, lu=None, point=0.0):
    """Columns m0, m1, ... of X(s) = sum m_k (s - point)^k for a unit driver voltage."""
    if lu is None:
        lu = factorise(descriptor.G + point * descriptor.E, descriptor.name, descriptor.states)
    columns = [lu.solve(descriptor.b)]
    for _ in range(count - 1):
        columns.append(-lu.solve(descriptor.E @ columns[-1]))
    return np.column_stack(columns)


def transfer_moments(descriptor, count, point=0.0):
    """Moments 0 to count - 1 of each sink voltage for a unit driver voltage about s = point, sinks as rows."""
    if not (np.isfinite(point) and point >= 0):
        raise ValueError(f"{descriptor.name}: expansion point {point} is not finite and non-negative")
    states = state_moments(descriptor, count, point=point)
    return descriptor.L.T @ states


def admittance_moments(descriptor, states):
    """y1, y2, y3 of the driver pin admittance from state moments m1 to m3."""
    driver_g = descriptor.G_dx.toarray().ravel()
    values = [float(driver_g @ states[:, k]) for k in (1, 2, 3)]
    values[0] += descriptor.C_dd
    return tuple(values)


def moments(descriptor, order):
    """Transfer moments m0..m_order at each sink, Elmore delays and driver admittance moments."""
    if order < 1:
        raise ValueError(f"moment order {order} is below 1")
    lu = factorise(descriptor.G, descriptor.name, descriptor.states)
    states = state_moments(descriptor, max(order, 3) + 1, lu)
    outputs = descriptor.L.T @ states
    rows = {sink: outputs[index] for index, sink in enumerate(descriptor.sinks)}
    return Moments(
        name=descriptor.name,
        transfer={sink: row[:order + 1].copy() for sink, row in rows.items()},
        elmore={sink: float(-row[1]) for sink, row in rows.items()},
        admittance=admittance_moments(descriptor, states),
        terminations=dict(descriptor.terminations),
    )


def worst_sink(delays):
    """Name of the sink with the greatest delay, the first name in sort order on a tie."""
    if not delays:
        raise ValueError("no sink delays to compare")
    for sink, delay in delays.items():
        if not math.isfinite(delay):
            raise ValueError(f"sink {sink} has delay {delay}")
    return min(delays, key=lambda sink: (-delays[sink], sink))

from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh

from nodred.descriptor import SingularNetError, factorise

BISECTION_STEPS = 100
SYMMETRY_RTOL = 1e-10
BRACKET_DOUBLINGS = 200


@dataclass
class Modes:
    """H_k(s) = sum_i residues[k, i] / (s - poles[i]) at each sink k for the driver voltage."""

    name: str
    sinks: list[str]
    poles: np.ndarray
    residues: np.ndarray
    terminations: dict[str, float]

    def final_values(self):
        return self.residues @ (1.0 / -self.poles)


def modes(descriptor):
    """Poles and residues at the sinks from the generalised eigenproblem of G and E."""
    G, E = descriptor.G.toarray(), descriptor.E.toarray()
    # eigh reads one triangle only, so a model that is not symmetric would pass unnoticed
    for label, matrix in (("G", G), ("E", E)):
        if not np.linalg.norm(matrix - matrix.T) <= SYMMETRY_RTOL * np.linalg.norm(matrix):
            raise SingularNetError(f"{descriptor.name}: {label} is not symmetric")
    factorise(descriptor.G, descriptor.name, descriptor.states)
    factorise(descriptor.E, descriptor.name, descriptor.states)
    rates, vectors = eigh(G, E)
    if not np.all(rates > 0):
        raise SingularNetError(f"{descriptor.name}: pole at {-rates.min():.6g} 1/s is not negative")

    weights = vectors.T @ descriptor.b
    return Modes(
        name=descriptor.name,
        sinks=list(descriptor.sinks),
        poles=-rates,
        residues=(descriptor.L.T @ vectors) * weights,
        terminations=dict(descriptor.terminations),
    )


def _basis(rates, rise_time, times):
    """Response of 1/(1 + s/rate) to the ramp, one row per pole."""
    rates = rates[:, None]
    times = np.maximum(np.asarray(times, dtype=float)[None, :], 0.0)
    if rise_time == 0:
        return -np.expm1(-rates * times)
    rising = (times + np.expm1(-rates * times) / rates) / rise_time
    after = np.maximum(times - rise_time, 0.0)
    settled = 1.0 + np.exp(-rates * after) * np.expm1(-rates * rise_time) / (rates * rise_time)
    return np.where(times <= rise_time, rising, settled)


def response(model, rise_time, times):
    """Voltage at every sink (rows) at the given times for a 0 to 1 input ramp of rise_time."""
    if not rise_time >= 0:
        raise ValueError(f"rise time {rise_time} is negative")
    rates = -model.poles
    gains = model.residues / rates
    return gains @ _basis(rates, rise_time, np.atleast_1d(times))


def _at_times(model, rise_time, times):
    rates = -model.poles
    gains = model.residues / rates
    return np.einsum("kn,nk->k", gains, _basis(rates, rise_time, times))


def t50(model, rise_time, *, input_threshold, output_threshold):
    """Delay at each sink from the input crossing one threshold to the output crossing the other."""
    for threshold in (input_threshold, output_threshold):
        if not 0 < threshold < 1:
            raise ValueError(f"threshold {threshold} is not a fraction of the swing")
    if not rise_time >= 0:
        raise ValueError(f"rise time {rise_time} is negative")
    finals = model.final_values()
    for sink, final in zip(model.sinks, finals):
        if not final > output_threshold:
            raise ValueError(f"{model.name}: sink {sink} settles at {final:.6g}, "
                             f"never crossing {output_threshold}")

    # bracket every crossing
    count = len(model.sinks)
    low = np.zeros(count)
    high = np.full(count, rise_time + 1.0 / np.min(-model.poles))
    for _ in range(BRACKET_DOUBLINGS):
        short = _at_times(model, rise_time, high) < output_threshold
        if not short.any():
            break
        high[short] *= 2.0
    if (_at_times(model, rise_time, high) < output_threshold).any():
        raise ValueError(f"{model.name}: no crossing of {output_threshold} bracketed")

    # bisect each bracket
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        below = _at_times(model, rise_time, middle) < output_threshold
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)

    start = input_threshold * rise_time
    return {sink: float(0.5 * (low[k] + high[k]) - start) for k, sink in enumerate(model.sinks)}

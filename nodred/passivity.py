import math
import warnings
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as la

# each port is scaled to this resistance before the relative tests, near a gating cell's drive
REFERENCE_RESISTANCE = 1e3
SYMMETRY_RTOL = 1e-10
DEFINITE_RTOL = 1e-10
DRIVER_RTOL = 1e-10
HERMITIAN_RTOL = 1e-9
SWEEP_POINTS = 200
SWEEP_MARGIN = 100.0


@dataclass
class Passivity:
    """Worst value of each test of one model, with the frequency of the worst sweep point."""

    name: str
    asymmetry: float = math.nan
    g_smallest: float = math.nan
    e_smallest: float = math.nan
    driver: float = math.nan
    hermitian_smallest: float = math.nan
    frequency: float = math.nan
    sweep: tuple[float, float] = (math.nan, math.nan)
    failures: list[str] = field(default_factory=list)

    @property
    def passive(self):
        return not self.failures

    @property
    def verdict(self):
        return f"{self.name}: " + ("passive" if self.passive else "; ".join(self.failures))


def hybrid(model, omega):
    """Matrix from (driver voltage, sink currents) to (driver current, sink voltages) at s = j omega."""
    B = model.B.toarray()
    pencil = model.G.toarray() + 1j * omega * model.E.toarray()
    sign = np.ones(B.shape[1])
    sign[0] = -1.0
    matrix = sign[:, None] * (B.T @ la.solve(pencil, B))
    matrix[0, 0] += model.G_dd + 1j * omega * model.C_dd
    return matrix


def scaled(matrix, reference=REFERENCE_RESISTANCE):
    scale = np.full(matrix.shape[0], 1.0 / math.sqrt(reference))
    scale[0] = math.sqrt(reference)
    return scale[:, None] * matrix * scale[None, :]


def _smallest_ratio(matrix):
    values = la.eigvalsh(matrix)
    return values[0] / values[-1] if values[-1] > 0 else -math.inf


def sweep_span(model):
    """Angular frequencies from well below the slowest to well above the fastest pole of (G, E)."""
    rates = la.eigvals(model.G.toarray(), model.E.toarray())
    rates = np.abs(rates[np.isfinite(rates)])
    rates = rates[rates > 0]
    if rates.size == 0:
        raise ArithmeticError("no finite pole to span the sweep")
    return rates.min() / SWEEP_MARGIN, rates.max() * SWEEP_MARGIN


# the sufficient conditions of the slides (Parasitic Extraction, Step 2: Model Order Reduction,
# "Passivity preservation") on G and E, the driver pin against the reduced network at DC, then the
# port power itself on a sweep
def check(model, points=SWEEP_POINTS, reference=REFERENCE_RESISTANCE):
    """The passivity record of a model. The sweep's worst point is the lowest frequency of those that share
    the smallest eigenvalue ratio."""
    record = Passivity(name=model.name)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", la.LinAlgWarning)
            _tests(model, record, points, reference)
    except (ArithmeticError, ValueError, la.LinAlgError, la.LinAlgWarning) as error:
        record.failures.append(f"evaluation: {error}")
    return record


def _tests(model, record, points, reference):
    G, E = model.G.toarray(), model.E.toarray()
    if G.size == 0 or E.size == 0:
        record.failures.append("evaluation: the model has no state")
        return
    if not (np.all(np.isfinite(G)) and np.all(np.isfinite(E)) and np.all(np.isfinite(model.B.toarray()))
            and math.isfinite(model.G_dd) and math.isfinite(model.C_dd)):
        record.failures.append("evaluation: a matrix entry or the driver pin's G or C is not finite")
        return
    if not (la.norm(G) > 0 and la.norm(E) > 0):
        record.failures.append("evaluation: G or E is zero")
        return

    # symmetric and definite
    record.asymmetry = max(la.norm(A - A.T) / la.norm(A) for A in (G, E))
    if not record.asymmetry <= SYMMETRY_RTOL:
        record.failures.append(f"symmetry: G or E is {record.asymmetry:.7g} from symmetric (limit {SYMMETRY_RTOL:g})")
    record.g_smallest = _smallest_ratio((G + G.T) / 2)
    record.e_smallest = _smallest_ratio((E + E.T) / 2)
    for label, value in (("G", record.g_smallest), ("E", record.e_smallest)):
        if not value > DEFINITE_RTOL:
            record.failures.append(f"definite: smallest eigenvalue of {label} is {value:.7g} of its largest "
                                   f"(limit {DEFINITE_RTOL:g})")

    # the driver pin's own conductance and capacitance against the reduced network, exact at DC
    b = model.B.toarray()[:, 0]
    record.driver = (model.G_dd - b @ la.solve((G + G.T) / 2, b, assume_a="sym")) / abs(model.G_dd) \
        if model.G_dd != 0 else -math.inf
    if not record.driver >= -DRIVER_RTOL:
        record.failures.append(f"driver: G_dd less the network's DC conductance is {record.driver:.7g} of G_dd "
                               f"(limit {-DRIVER_RTOL:g})")
    if not model.C_dd >= 0:
        record.failures.append(f"driver: C_dd is {model.C_dd:.3g} F")

    # hermitian part of the scaled hybrid matrix
    low, high = sweep_span(model)
    record.sweep = (low, high)
    for omega in np.geomspace(low, high, points):
        matrix = scaled(hybrid(model, omega), reference)
        if not np.all(np.isfinite(matrix)):
            raise ArithmeticError(f"hybrid matrix at {omega:.4g} rad/s is not finite")
        ratio = _smallest_ratio((matrix + matrix.conj().T) / 2)
        if not ratio >= record.hermitian_smallest:
            record.hermitian_smallest, record.frequency = ratio, float(omega)
    if not record.hermitian_smallest >= -HERMITIAN_RTOL:
        record.failures.append(f"sweep: hermitian part has smallest eigenvalue {record.hermitian_smallest:.7g} "
                               f"of its largest at {record.frequency:.4g} rad/s (limit {-HERMITIAN_RTOL:g})")

import math
from dataclasses import dataclass


class PiModelError(ValueError):
    pass


@dataclass(frozen=True)
class PiModel:
    """SPEF *C2_R1_C1 with C2 at the driver pin and C1 at the far end."""

    near: float
    resistance: float
    far: float

    def spef_order(self):
        return (self.near, self.resistance, self.far)


def pi_model(y1, y2, y3, name):
    """Pi model matching the driver admittance moments y1, y2 and y3 of an RC net."""
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise PiModelError(f"{name}: admittance moments {y1}, {y2}, {y3} are not finite")
    if not y2 < 0:
        raise PiModelError(f"{name}: y2 = {y2:.6g} is not negative, so the net is not an RC line")
    if not y3 > 0:
        raise PiModelError(f"{name}: y3 = {y3:.6g} is not positive, so the net is not an RC line")
    far = y2 * y2 / y3
    near = y1 - far
    if near < 0:
        raise PiModelError(f"{name}: near capacitance y1 - y2^2/y3 = {near:.6g} F is negative")
    ratio = y3 / y2
    model = PiModel(near=near, resistance=-ratio * ratio / y2, far=far)
    if not all(math.isfinite(value) for value in model.spef_order()):
        raise PiModelError(f"{name}: pi model {model} is not finite")
    return model

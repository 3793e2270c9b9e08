from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp

from nodred.descriptor import Descriptor, factorise
from nodred.krylov import block_arnoldi


@dataclass(frozen=True)
class Expansion:
    point: float
    blocks: int


@dataclass
class Reduction:
    model: Descriptor
    basis: np.ndarray
    expansions: tuple[Expansion, ...]
    deflations: list[tuple[float, int, int, float]] = field(default_factory=list)
    smallest_kept: float = 1.0

    @property
    def order(self):
        return self.basis.shape[1]


def project(descriptor, basis, name):
    """Congruence: G, E and B seen through the orthonormal columns of the basis."""
    G = basis.T @ (descriptor.G @ basis)
    E = basis.T @ (descriptor.E @ basis)
    B = basis.T @ descriptor.B.toarray()
    return Descriptor(
        name=name,
        driver=descriptor.driver,
        sinks=list(descriptor.sinks),
        states=[f"{name} column {index}" for index in range(basis.shape[1])],
        E=sp.csc_matrix(E),
        G=sp.csc_matrix(G),
        B=sp.csc_matrix(B),
        G_dd=descriptor.G_dd,
        C_dd=descriptor.C_dd,
        terminations=dict(descriptor.terminations),
    )


# PRIMA, Odabasioglu, Celik and Pileggi 1997, as the slides give it (Parasitic Extraction,
# Step 2: Model Order Reduction, "Passivity preservation"), with block Arnoldi at several real points
def prima(descriptor, expansions):
    """Reduced model matching 2k block moments about each point of k blocks."""
    expansions = tuple(expansions)
    if not expansions:
        raise ValueError(f"{descriptor.name}: no expansion point")
    points = [expansion.point for expansion in expansions]
    if len(set(points)) != len(points):
        raise ValueError(f"{descriptor.name}: expansion points {points} repeat")
    start = descriptor.B.toarray()
    columns = np.zeros((start.shape[0], 0))
    deflations = []
    kept = []
    for expansion in expansions:
        if not (np.isfinite(expansion.point) and expansion.point >= 0):
            raise ValueError(f"{descriptor.name}: expansion point {expansion.point} is not finite and non-negative")
        if not expansion.blocks >= 1:
            raise ValueError(f"{descriptor.name}: {expansion.blocks} blocks at {expansion.point}, at least one is needed")
        shifted = factorise(descriptor.G + expansion.point * descriptor.E, descriptor.name, descriptor.states)
        added, dropped = block_arnoldi(shifted.solve, descriptor.E, start, expansion.blocks, basis=list(columns.T),
                                       ratios=kept)
        columns = np.column_stack([columns, added])
        deflations += [(expansion.point, drop.block, drop.column, drop.ratio) for drop in dropped]
    if columns.shape[1] == 0:
        raise ArithmeticError(f"{descriptor.name}: every Krylov vector deflated")
    name = f"{descriptor.name}_q{columns.shape[1]}"
    return Reduction(model=project(descriptor, columns, name), basis=columns,
                     expansions=expansions, deflations=deflations, smallest_kept=min(kept))

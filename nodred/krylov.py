from dataclasses import dataclass

import numpy as np

# a vector left with less than this share of its length after orthogonalisation
# carries no new direction that survives rounding, so it is dropped
DEFLATION_RTOL = 1e-8


@dataclass(frozen=True)
class Deflation:
    block: int
    column: int
    ratio: float


def orthogonalise(vector, basis):
    """The vector less its components along the orthonormal columns given, by modified Gram-Schmidt run twice."""
    vector = np.array(vector, dtype=float)
    for _ in range(2):
        for column in basis:
            vector -= (column @ vector) * column
    return vector


def block_arnoldi(solve, operator, start, blocks, basis=(), tolerance=DEFLATION_RTOL, ratios=None):
    """Orthonormal columns spanning start, A start, ... A^(blocks-1) start with A = solve(operator @ .), appended to basis.

    Returns the new columns and the deflations, each by block and column of that block. The ratio of
    each vector kept is appended to the list ratios, where one is given.
    """
    if blocks < 1:
        raise ValueError(f"{blocks} blocks, at least one is needed")
    kept = [np.asarray(column, dtype=float) for column in basis]
    added = []
    deflations = []
    block = np.atleast_2d(np.asarray(solve(start), dtype=float).reshape(len(start), -1))
    for number in range(blocks):
        new = []
        for column, vector in enumerate(block.T):
            length = np.linalg.norm(vector)
            if not np.isfinite(length):
                raise ArithmeticError(f"block {number} column {column} is not finite")
            residual = orthogonalise(vector, kept + added + new)
            ratio = np.linalg.norm(residual) / length if length > 0 else 0.0
            if ratio <= tolerance:
                deflations.append(Deflation(number, column, float(ratio)))
                continue
            new.append(residual / np.linalg.norm(residual))
            if ratios is not None:
                ratios.append(float(ratio))
        added += new
        if not new or number == blocks - 1:
            break
        block = np.asarray(solve(operator @ np.column_stack(new)), dtype=float)
    return (np.column_stack(added) if added else np.zeros((len(start), 0))), deflations

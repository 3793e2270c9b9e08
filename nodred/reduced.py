import json
import math
from pathlib import Path

import numpy as np
import scipy.sparse as sp

from nodred.descriptor import Descriptor
from nodred.prima import Expansion

FORMAT = "nodred reduced model 1"


class ModelFileError(ValueError):
    pass


def record(reduction, net, corner):
    model = reduction.model
    return {
        "format": FORMAT,
        "generator": "nodred run, PRIMA with congruence",
        "name": model.name,
        "net": net,
        "corner": corner,
        "order": reduction.order,
        "expansions": [{"point": expansion.point, "blocks": expansion.blocks} for expansion in reduction.expansions],
        "deflations": [{"point": point, "block": block, "column": column, "ratio": ratio}
                       for point, block, column, ratio in reduction.deflations],
        "smallest_kept_ratio": reduction.smallest_kept,
        "driver": model.driver,
        "sinks": list(model.sinks),
        "G_dd": model.G_dd,
        "C_dd": model.C_dd,
        "G": model.G.toarray().tolist(),
        "E": model.E.toarray().tolist(),
        "B": model.B.toarray().tolist(),
    }


def write(reduction, net, corner, path):
    """Write a reduced model as JSON through a temporary file, so a failed write leaves none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(path.suffix + ".part")
    part.write_text(json.dumps(record(reduction, net, corner), indent=1) + "\n")
    part.replace(path)
    return path


def _matrix(data, key, rows, columns, path):
    rows_read = data.get(key)
    if not (isinstance(rows_read, list) and all(isinstance(row, list) for row in rows_read)
            and all(type(value) in (int, float) for row in rows_read for value in row)):
        raise ModelFileError(f"{path}: {key} is missing or not a table of numbers")
    try:
        matrix = np.array(rows_read, dtype=float)
    except ValueError:
        raise ModelFileError(f"{path}: {key} is not a table of numbers") from None
    if matrix.shape != (rows, columns) or not np.all(np.isfinite(matrix)):
        raise ModelFileError(f"{path}: {key} is not a finite {rows} by {columns} table")
    return matrix


def read(path):
    """The reduced model of a file as a Descriptor, with the file's record."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelFileError(f"{path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelFileError(f"{path}: not a model file ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ModelFileError(f"{path}: format is not '{FORMAT}'")
    sinks, order = data.get("sinks"), data.get("order")
    if not (isinstance(sinks, list) and sinks and all(isinstance(sink, str) for sink in sinks)
            and isinstance(order, int) and order > 0 and isinstance(data.get("name"), str)
            and isinstance(data.get("driver"), str)):
        raise ModelFileError(f"{path}: needs a name, a driver, a list of sinks and a positive order")
    for key in ("G_dd", "C_dd"):
        if not (type(data.get(key)) in (int, float) and math.isfinite(data[key])):
            raise ModelFileError(f"{path}: {key} is missing or not a finite number")
    items = data.get("expansions")
    if not (isinstance(items, list) and items and all(
            isinstance(item, dict) and type(item.get("point")) in (int, float) and math.isfinite(item["point"])
            and item["point"] >= 0 and type(item.get("blocks")) is int and item["blocks"] >= 1 for item in items)):
        raise ModelFileError(f"{path}: expansions are missing or garbled")
    expansions = tuple(Expansion(float(item["point"]), item["blocks"]) for item in items)
    model = Descriptor(
        name=data["name"],
        driver=data["driver"],
        sinks=sinks,
        states=[f"{data['name']} column {index}" for index in range(order)],
        E=sp.csc_matrix(_matrix(data, "E", order, order, path)),
        G=sp.csc_matrix(_matrix(data, "G", order, order, path)),
        B=sp.csc_matrix(_matrix(data, "B", order, 1 + len(sinks), path)),
        G_dd=float(data["G_dd"]),
        C_dd=float(data["C_dd"]),
        terminations={sink: 0.0 for sink in sinks},
    )
    return model, {**data, "expansions": expansions}

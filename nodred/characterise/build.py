import json
import re
import tomllib
from pathlib import Path

from .. import corners as corner_table
from .. import flow, playback
from ..cases import ROOT
from . import arcs, cells, library, mapping, stage

CONFIG = ROOT / "signoff" / "clock_cells.toml"
DESIGN = ROOT / "tests" / "cases" / "mapping" / "gated.v"
PENDING = ROOT / "signoff" / "pending"
LEFT_OUT = re.compile(r"clock_cells:liberty:(?:(?P<cell>[\w]+)/)?(?P<corner>\w+)/present\Z")


class BuildError(RuntimeError):
    pass


def view(config=CONFIG):
    """The cells of the configuration and how signoff is given their netlists: 'signoff' where [library] sets
    parasitics = "c", 'corner' where every cell names nodred's extraction of its corner."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"{config}: {error}") from None
    section = data.get("library", {})
    names = section.get("cells", [])
    plans = arcs.plans()
    if sorted(names) != sorted(plans):
        raise BuildError(f"{config}: [library] cells {names} are not the six cells that nodred characterises")
    entries = {entry.get("name"): entry.get("netlist") for entry in data.get("cell", [])}
    if section.get("parasitics") == "c" and not entries:
        return names, "signoff"
    wanted = {name: f"build/cells/{{corner}}/{name}.spice" for name in names}
    if "parasitics" not in section and entries == wanted:
        return names, "corner"
    raise BuildError(f"{config}: the cells must be given either by [library] parasitics = \"c\" or each by "
                     f"[[cell]] netlist = \"build/cells/{{corner}}/CELL.spice\"")


def left_out(pending=PENDING):
    """{(cell or None, corner)} that the pending list leaves out of the library."""
    found = set()
    for key, _ in flow.pending_rows(pending) if Path(pending).is_file() else []:
        match = LEFT_OUT.fullmatch(key)
        if match:
            found.add((match["cell"], match["corner"]))
    return found


def netlists(names, how, corners, out, jobs, config=CONFIG):
    """The netlist of every cell at every corner that signoff's checks simulate, after nodred's own extraction
    has passed netgen at every corner and its nominal netlist equals signoff's."""
    own = cells.extract_all(out / "cells", jobs, cells=names, corners=corners)
    theirs = playback.extract_cells(names, out / "cells" / "signoff", config)
    nominal = next(corner for corner in corners if corner.rc == "nominal")
    compared = {name: cells.compare_with_signoff(own[name, nominal.name], theirs[name]) for name in names}
    if how == "signoff":
        chosen = {(name, corner.name): theirs[name] for name in names for corner in corners}
    else:
        chosen = dict(own)
    return chosen, compared


def build(out=flow.BUILD, jobs=2, config=CONFIG, pending=PENDING, grids=None, from_results=False):
    """Extract, characterise and write the clock-cell Liberty of every corner; a cell or corner that misses is
    left out, and must stand in the pending list. From results, the libraries are written again from the last
    run's measurements without simulating."""
    out = Path(out)
    corners = corner_table.load()
    for locked in corner_table.locked_files():
        corner_table.check_pairing(corners, locked)
    names, how = view(config)
    kept = out / "characterise" / "results.json"
    if from_results:
        try:
            saved = json.loads(kept.read_text())
        except (OSError, ValueError) as error:
            raise BuildError(f"{kept}: {error}; nodred characterise writes it") from None
        results, compared = stage.results_from(saved["results"]), saved["signoff_comparison"]
    else:
        chosen, comparisons = netlists(names, how, corners, out, jobs, config)
        compared = {name: vars(figures) for name, figures in comparisons.items()}
        results = stage.characterise(corners, chosen, out / "characterise", jobs, cells=names, grids=grids)
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(json.dumps({"results": stage.results_data(results), "signoff_comparison": compared}) + "\n")

    listed = left_out(pending)
    plans = arcs.plans()
    missed = {(cell, corner) for (cell, corner), result in results.items()
              if any(kind.missed for kind in result.kinds.values())}
    areas = {name: cells.area_um2(name) for name in names}
    written, complete = {}, {}
    for corner in corners:
        # the whole library of every cell that gave values, whose pin capacitances terminate the nets of every
        # corner, shipped or not
        whole = [plans[name] for name in names if results[name, corner.name].failed is None]
        library.write(out / "characterise" / corner.name / library.FILE_NAME, corner.name,
                      library.kit_header(corner.name), whole, results, areas)
        path = out / "lib" / corner.name / library.FILE_NAME
        path.unlink(missing_ok=True)
        if (None, corner.name) in listed:
            continue
        kept = [plans[name] for name in names if (name, corner.name) not in missed | listed]
        written[corner.name] = library.write(path, corner.name, library.kit_header(corner.name), kept, results, areas)
        complete[corner.name] = len(kept) == len(names)

    # a small gated design mapped by Yosys to each library and timed by OpenSTA with it
    mapped = {}
    for corner_name, path in written.items():
        if not complete[corner_name]:
            mapped[corner_name] = "not mapped, since cells are left out of the library"
            continue
        folder = out / "characterise" / "mapping" / corner_name
        counts = mapping.map_design(DESIGN, path, folder)
        timing = mapping.time_design(folder / mapping.NETLIST_NAME, path, folder)
        mapped[corner_name] = {"cells": counts, "arrival": timing.arrival, "endpoint": timing.endpoint}

    record = {"view": how, "signoff_comparison": compared,
              "cells": stage.summary(results), "libraries": {name: str(path) for name, path in written.items()},
              "mapping": mapped}
    (out / "characterise").mkdir(parents=True, exist_ok=True)
    (out / "characterise" / "summary.json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    (out / "characterise" / "grids.toml").write_text(stage.grids_text(results.values()))

    if unlisted := unlisted_misses(results, listed):
        detail = "; ".join(_miss_text(results[key]) for key in unlisted)
        raise BuildError(f"left out of the library and not in the pending list: {detail}")
    return record


def unlisted_misses(results, listed):
    """(cell, corner) of every cell that misses or failed and that no pending row leaves out."""
    whole = {corner for cell, corner in listed if cell is None}
    missed = [key for key, result in results.items() if any(kind.missed for kind in result.kinds.values())]
    return sorted(key for key in missed if key not in listed and key[1] not in whole)


def _miss_text(result):
    if result.failed:
        return f"clock_cells:liberty:{result.cell}/{result.corner}/present (no value: {result.failed})"
    parts = []
    for name, kind in result.kinds.items():
        if kind.missed and kind.worst is not None:
            parts.append(f"{name} {kind.worst.table} {100 * kind.worst.error / abs(kind.worst.simulated):+.2f}% at "
                         f"{kind.worst.slew * 1e12:.4g} ps, {kind.worst.load * 1e15:.4g} fF")
    return f"clock_cells:liberty:{result.cell}/{result.corner}/present ({', '.join(parts)})"

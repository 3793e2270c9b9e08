import json
import os
import tempfile
from pathlib import Path

from . import moments, netlist
from .descriptor import stamp


def summarise(path, driver=None, sinks=None):
    """Ports, sizes, total capacitance and Elmore delays of every subcircuit of a net file, bare sink pins."""
    path = Path(path)
    try:
        circuits = netlist.read(path)
    except OSError as error:
        raise netlist.NetlistError(f"{path}: cannot read the file ({error.strerror})") from None

    summary = {}
    for name, subckt in circuits.items():
        driver_port = driver or subckt.ports[0]
        sink_ports = sinks or [port for port in subckt.ports if port != driver_port]

        # fixture check, leading with its first problem
        try:
            netlist.check(subckt, driver_port, sink_ports)
        except netlist.NetlistError as error:
            raise netlist.NetlistError("\n".join([*error.problems, str(error).splitlines()[0]])) from None

        # errors of stamp and moments carry no line, so the subcircuit's is added
        try:
            found = moments.moments(stamp(subckt, driver_port, sink_ports, {sink: 0.0 for sink in sink_ports}), 1)
            worst = moments.worst_sink(found.elmore)
        except netlist.NetlistError:
            raise
        except (ValueError, ArithmeticError) as error:
            raise netlist.NetlistError(f"{subckt.path}:{subckt.line}: {error}") from None

        nodes = {node for element in subckt.elements() for node in element.nodes} | set(subckt.ports)
        summary[name] = {
            "line": subckt.line,
            "driver": driver_port,
            "sinks": sink_ports,
            "nodes": len(nodes - {netlist.GROUND}),
            "resistors": len(subckt.resistors),
            "capacitors": len(subckt.capacitors),
            "total_capacitance": found.admittance[0],
            "elmore": found.elmore,
            "worst_sink": worst,
        }
    return summary


def write(out, data):
    """Write JSON through a temporary file and a rename, so a failed run leaves an older file as it was."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".tmp", dir=out.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(data, stream, indent=2)
            stream.write("\n")

        # mkstemp makes the file readable by its owner only
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        os.unlink(temporary)
        raise
    return out

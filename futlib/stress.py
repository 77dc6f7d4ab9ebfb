"""Stress fractions from operating points"""

import itertools
import re
from pathlib import Path

from . import files, netlist, spice

VOLTAGE = re.compile(r"^\s*v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)\s*$")


class StressError(RuntimeError):
    """An operating point that can't be read or a probability out of range."""


def vector_probability(levels, probabilities):
    product = 1.0
    for pin, level in levels.items():
        probability = probabilities[pin]
        product *= probability if level else 1.0 - probability
    return product


def check_probabilities(inputs, probabilities):
    missing = [pin for pin in inputs if pin not in probabilities]
    if missing:
        raise StressError(f"no signal probability for {missing}")
    for pin, value in probabilities.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StressError(f"signal probability of {pin} is {value!r}, not a number")
        if not 0.0 <= value <= 1.0:
            raise StressError(f"signal probability of {pin} is {value}, outside 0 to 1")


def inner_node(instance, name):
    return f"{instance}.{name}".lower()


def probe(node, ports):
    """The node to print for a terminal inside the cell. A port of the cell has
    no node inside the instance, so its outer node is printed instead."""
    by_name = {port.lower(): port for port in ports}
    port = by_name.get(node.lower())
    if port is None:
        return inner_node("xdut", node)
    return spice.POWER_PORTS.get(port, spice.node(port))


def operating_points(cell, ports, netlist_path, inputs, run_dir, vdd=spice.VDD, temperature=spice.TEMPERATURE):
    """Gate and source voltages of every PMOS in every input vector.

    Returns a list of (levels, {device: (gate, source)}), one per vector in
    binary order of the inputs as given.
    """
    circuit = netlist.read(netlist_path)
    pmos = circuit.pmos
    vectors = [dict(zip(inputs, levels)) for levels in itertools.product((False, True), repeat=len(inputs))]

    # write one deck with an op per vector
    lines = [f"* futlib stress: {cell}"]
    lines += spice.model_includes("tt", spice.needs_special_nfet(Path(netlist_path).read_text()))
    lines += [f'.include "{Path(netlist_path).resolve()}"', f".temp {temperature:g}", spice.SOLVER_OPTIONS, f"Vvdd vdd 0 {vdd:g}"]
    lines += [f"V_{spice.node(pin)} {spice.node(pin)} 0 0" for pin in inputs]
    lines += [f"Xdut {spice.port_nodes(ports)} {cell}", ".control", "set num_threads=1"]
    terminals = {}
    for device in pmos:
        terminals[device.name] = [probe(node, ports) for node in (device.gate, device.drain, device.source)]
    # Ground is 0 V by definition and ngspice prints no v(0)
    probes = list(dict.fromkeys(name for names in terminals.values() for name in names if name != "0"))
    for index, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter v_{spice.node(pin)} dc = {vdd if level else 0.0:g}")
        lines.append("op")
        lines.append(f"echo vector {index}")
        for start in range(0, len(probes), 8):
            lines.append("print " + " ".join(f"v({probe})" for probe in probes[start:start + 8]))
    lines += [".endc", ".end"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "stress.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = spice.run(deck)

    # read the voltages back vector by vector
    readings = []
    current = None
    for line in result.output.splitlines():
        if line.startswith("vector "):
            current = {}
            readings.append(current)
            continue
        match = VOLTAGE.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))
    if len(readings) != len(vectors):
        raise StressError(f"{deck}: {len(readings)} operating points read, {len(vectors)} expected")
    points = []
    for vector, voltages in zip(vectors, readings):
        missing = [name for name in probes if name not in voltages]
        if missing:
            raise StressError(f"{deck}: voltages missing for {missing[:4]}")
        voltages["0"] = 0.0
        devices = {}
        for device in pmos:
            gate, drain, source = (voltages[name] for name in terminals[device.name])
            devices[device.name] = (gate, max(drain, source))
        points.append((vector, devices))
    return points


def stress_table(points, probabilities, vdd=spice.VDD):
    """Stress vectors of each PMOS: (probability, |Vgs|) where its gate sits low."""
    table = {}
    for vector, devices in points:
        probability = vector_probability(vector, probabilities)
        for name, (gate, source) in devices.items():
            entry = table.setdefault(name, {"fraction": 0.0, "vectors": []})
            if gate < vdd / 2:
                entry["fraction"] += probability
                entry["vectors"].append([probability, max(source - gate, 0.0)])
    return table


def build(cell, ports, netlist_path, inputs, probabilities, out_path, run_dir, kit_name=None):
    check_probabilities(inputs, probabilities)
    points = operating_points(cell, ports, netlist_path, inputs, run_dir)
    table = stress_table(points, probabilities)
    record = {"cell": cell, "netlist": str(netlist_path), "signal_probabilities": probabilities, "devices": table}
    if kit_name is not None:
        record["kit"] = kit_name
    files.write_json(out_path, record)
    return record

"""Cell netlists, device tables and threshold transforms"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import files

# Magic writes W and L in micrometres, which the kit's models scale by 1u
SCALE = 1e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

PMOS_PREFIX = "sky130_fd_pr__pfet_"
NMOS_PREFIX = ("sky130_fd_pr__nfet_", "sky130_fd_pr__special_nfet_")
GATE_NODE = "G_nbti_{device}"
GATE_SOURCE = "Vnbti_{device}"


class NetlistError(ValueError):
    """A netlist that can't be read or doesn't hold what it must."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line_index: int

    @property
    def is_pmos(self):
        return self.model.startswith(PMOS_PREFIX)

    @property
    def is_nmos(self):
        return self.model.startswith(NMOS_PREFIX)

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def bulk(self):
        return self.nodes[3]

    def size(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"device {self.name} has no {key}")
            return default
        return spice_number(self.params[key])

    @property
    def gate_area_m2(self):
        width = self.size("w") * SCALE
        length = self.size("l") * SCALE
        fingers = self.size("nf", 1.0)
        multiplier = self.size("m", self.size("mult", 1.0))
        return width * length * fingers * multiplier


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list
    header_index: int
    end_index: int
    devices: list = field(default_factory=list)

    @property
    def pmos(self):
        return [device for device in self.devices if device.is_pmos]

    def text(self):
        return "\n".join(self.lines) + "\n"


def _join_continuations(text):
    joined = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text):
    """Read the one subcircuit of a cell netlist."""
    lines = _join_continuations(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt, found {len(starts)}")
    start = starts[0]
    ends = [i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("subcircuit has no .ends")
    header = lines[start].split()
    if len(header) < 3:
        raise NetlistError(f"subcircuit header has no ports: {lines[start]!r}")
    circuit = Subcircuit(header[1], header[2:], lines, start, ends[0])

    for index in range(start + 1, ends[0]):
        fields = lines[index].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx":
            positional = [item for item in fields[1:] if "=" not in item]
            params = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
            params = {key.lower(): value for key, value in params.items()}
            if len(positional) < 2:
                raise NetlistError(f"instance without model: {lines[index]!r}")
            model = positional[-1]
            nodes = positional[:-1]
            if model.startswith("sky130_fd_pr__") and ("fet" in model) and len(nodes) != 4:
                raise NetlistError(f"transistor {fields[0]} has {len(nodes)} terminals")
            circuit.devices.append(Device(fields[0], nodes, model, params, index))
        elif fields[0][0] in "Mm":
            raise NetlistError(f"bare MOSFET {fields[0]}: kit devices are subcircuits")
    if not any(device.is_pmos for device in circuit.devices):
        raise NetlistError(f"{circuit.name} has no PMOS device")
    return circuit


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    return parse(path.read_text())


def device_table(circuit, min_pmos_area_m2):
    """Each transistor with its size and, for a PMOS, its Aratio."""
    if not min_pmos_area_m2 > 0:
        raise NetlistError(f"minimum PMOS area must be positive, got {min_pmos_area_m2}")
    if min_pmos_area_m2 > 1e-9:
        raise NetlistError(f"minimum PMOS area {min_pmos_area_m2} is not in square metres")
    table = []
    for device in circuit.devices:
        if not (device.is_pmos or device.is_nmos):
            continue
        area = device.gate_area_m2
        entry = {
            "name": device.name,
            "model": device.model,
            "type": "pmos" if device.is_pmos else "nmos",
            "drain": device.drain,
            "gate": device.gate,
            "source": device.source,
            "bulk": device.bulk,
            "w_m": device.size("w") * SCALE,
            "l_m": device.size("l") * SCALE,
            "area_m2": area,
        }
        if device.is_pmos:
            entry["aratio"] = area / min_pmos_area_m2
        table.append(entry)
    return table


def write_device_table(netlist_path, out_path, min_pmos_area_m2, kit_name=None):
    circuit = read(netlist_path)
    table = device_table(circuit, min_pmos_area_m2)
    record = {"cell": circuit.name, "min_pmos_area_m2": min_pmos_area_m2, "devices": table}
    if kit_name is not None:
        record["kit"] = kit_name
    files.write_json(out_path, record)
    return table


def _check_shifts(circuit, shifts):
    pmos = {device.name for device in circuit.pmos}
    unknown = sorted(set(shifts) - pmos)
    if unknown:
        raise NetlistError(f"shifts name devices that are no PMOS of {circuit.name}: {unknown}")
    for name, value in shifts.items():
        if not math.isfinite(value):
            raise NetlistError(f"shift of {name} is not finite: {value}")


def with_gate_sources(text, shifts):
    """Raise each PMOS gate by its shift through a series source.

    shifts maps a PMOS instance name to dV in volts. Every PMOS gets a source,
    with 0 V where no shift is given, so every aged netlist has the same nodes.
    """
    circuit = parse(text)
    _check_shifts(circuit, shifts)
    lines = list(circuit.lines)
    added = []
    for device in circuit.pmos:
        node = GATE_NODE.format(device=device.name)
        fields = lines[device.line_index].split()
        if fields[2] != device.gate:
            raise NetlistError(f"{device.name}: gate is not the second terminal")
        fields[2] = node
        lines[device.line_index] = " ".join(fields)
        value = shifts.get(device.name, 0.0)
        added.append(f"{GATE_SOURCE.format(device=device.name)} {node} {device.gate} {value:.9e}")
    lines[circuit.end_index:circuit.end_index] = ["* NBTI gate-series sources"] + added
    return "\n".join(lines) + "\n"


def gate_sources(text):
    """The gate-series sources of an aged netlist: name -> (plus node, minus node, value)."""
    circuit = parse(text)
    found = {}
    for index in range(circuit.header_index + 1, circuit.end_index):
        fields = circuit.lines[index].split()
        if fields and fields[0][0] in "Vv":
            if len(fields) != 4:
                raise NetlistError(f"unreadable source line: {circuit.lines[index]!r}")
            found[fields[0]] = (fields[1], fields[2], spice_number(fields[3]))
    return circuit, found


def _source_counts(text):
    counts = {}
    for line in _join_continuations(text):
        fields = line.split()
        if fields and fields[0][0] in "Vv":
            counts[fields[0]] = counts.get(fields[0], 0) + 1
    return counts


def check_structure(aged_text, fresh_text, shifts, tolerance=1e-9):
    """Compare an aged netlist with its fresh one and the recorded shifts.

    Every PMOS must have exactly one gate-series source, from its new gate node
    to its old gate, of the recorded value. No other device may have one.
    Returns a list of problems, empty when the netlist is right.
    """
    fresh = parse(fresh_text)
    aged, sources = gate_sources(aged_text)
    problems = [f"{name}: written {count} times" for name, count in _source_counts(aged_text).items() if count > 1]
    fresh_devices = {device.name: device for device in fresh.devices}
    aged_devices = {device.name: device for device in aged.devices}
    if set(fresh_devices) != set(aged_devices):
        problems.append("device sets differ between the fresh and aged netlists")

    expected = set()
    for name, device in fresh_devices.items():
        aged_device = aged_devices.get(name)
        if aged_device is None:
            continue
        node = GATE_NODE.format(device=name)
        source = GATE_SOURCE.format(device=name)
        if device.is_pmos:
            expected.add(source)
            if aged_device.gate != node:
                problems.append(f"{name}: gate is {aged_device.gate}, not {node}")
            if [aged_device.drain, aged_device.source, aged_device.bulk] != [device.drain, device.source, device.bulk]:
                problems.append(f"{name}: drain, source or bulk changed")
            if source not in sources:
                problems.append(f"{name}: no gate-series source")
                continue
            plus, minus, value = sources[source]
            if (plus, minus) != (node, device.gate):
                problems.append(f"{source}: nodes {plus} {minus}, expected {node} {device.gate}")
            if name not in shifts:
                problems.append(f"{name}: no recorded shift")
            elif abs(value - shifts[name]) > tolerance:
                problems.append(f"{source}: {value:.6g} V, recorded {shifts[name]:.6g} V")
        else:
            if aged_device.nodes != device.nodes:
                problems.append(f"{name}: terminals changed on a device that is no PMOS")
    for source in sorted(set(sources) - expected):
        problems.append(f"{source}: source on no PMOS")
    return problems


def delvto_lines(instance_path, shifts, circuit):
    """Control lines that lower each PMOS's delvto by its shift.

    instance_path is the cell's instance name in the deck (xdut). The kit's
    FET subcircuit holds one BSIM4 instance whose delvto is already set by the
    model, so it is read and rewritten rather than replaced.
    """
    _check_shifts(circuit, shifts)
    lines = []
    for device in circuit.pmos:
        value = shifts.get(device.name, 0.0)
        inner = f"@m.{instance_path}.{device.name}.m{device.model}[delvto]".lower()
        variable = f"dv_{device.name}".lower()
        lines.append(f"let {variable} = {inner}")
        lines.append(f"alter {inner} = {variable} - {value:.9e}")
    return lines

"""Stress fractions from operating points"""

import itertools
import re
from pathlib import Path

from . import arcs, files, netlist, spice

VOLTAGE = re.compile(r"^\s*v\(([^)]+)\)(?:\[last\])?\s*=\s*([-+0-9.eE]+)\s*$")

# Stored states are set by one transient each, in these steps (seconds)
RELEASE = 2e-9
CAPTURE = 4e-9
APPLY = 6e-9
EDGE = 50e-12
TIME_STEP = 20e-12

# Run each state's transient on to 10 ms with Gear integration. A node held
# between two off transistors keeps the charge of the last edge for far
# longer than the edges take, and reaches the level that leakage sets, as in
# an op, only after milliseconds. Trapezoidal steps that long ring by tens of
# millivolts, so Gear is used.
SETTLE = 10e-3
MAX_STEP = SETTLE / 50
INTEGRATION = ".options method=gear"

# A state holds when the output sits within this share of the supply of the stored value
HOLD_SHARE = 0.1
SUM_TOLERANCE = 1e-9


class StressError(RuntimeError):
    """An operating point that can't be read, a stored state that does not hold or a probability out of range."""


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


def all_vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((False, True), repeat=len(inputs))]


def deck_head(cell, netlist_path, vdd, temperature):
    lines = [f"* futlib stress: {cell}"]
    lines += spice.model_includes("tt", spice.needs_special_nfet(Path(netlist_path).read_text()))
    lines += [f'.include "{Path(netlist_path).resolve()}"', f".temp {temperature:g}", spice.SOLVER_OPTIONS, f"Vvdd vdd 0 {vdd:g}"]
    return lines


def pmos_terminals(pmos, ports):
    """Printed node of each PMOS terminal, and the nodes to print once each."""
    terminals = {device.name: [probe(node, ports) for node in (device.gate, device.drain, device.source)] for device in pmos}
    # Ground is 0 V by definition and ngspice prints no v(0)
    probes = list(dict.fromkeys(name for names in terminals.values() for name in names if name != "0"))
    return terminals, probes


def print_lines(probes, suffix=""):
    return ["print " + " ".join(f"v({name}){suffix}" for name in probes[start:start + 8]) for start in range(0, len(probes), 8)]


def write_deck(run_dir, lines):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "stress.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_blocks(output, marker):
    """The voltages printed after each marker line, one dict a block."""
    readings = []
    current = None
    for line in output.splitlines():
        if line.startswith(marker + " "):
            current = {}
            readings.append(current)
            continue
        match = VOLTAGE.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))
    return readings


def device_voltages(deck, pmos, terminals, probes, voltages):
    missing = [name for name in probes if name not in voltages]
    if missing:
        raise StressError(f"{deck}: voltages missing for {missing[:4]}")
    voltages["0"] = 0.0
    devices = {}
    for device in pmos:
        gate, drain, source = (voltages[name] for name in terminals[device.name])
        devices[device.name] = (gate, max(drain, source))
    return devices


def operating_points(cell, ports, netlist_path, inputs, run_dir, vdd=spice.VDD, temperature=spice.TEMPERATURE):
    """Gate and source voltages of every PMOS in every input vector.

    Returns a list of (levels, {device: (gate, source)}), one per vector in
    binary order of the inputs as given.
    """
    circuit = netlist.read(netlist_path)
    pmos = circuit.pmos
    vectors = all_vectors(inputs)

    # write one deck with an op per vector
    lines = deck_head(cell, netlist_path, vdd, temperature)
    lines += [f"V_{spice.node(pin)} {spice.node(pin)} 0 0" for pin in inputs]
    lines += [f"Xdut {spice.port_nodes(ports)} {cell}", ".control", "set num_threads=1"]
    terminals, probes = pmos_terminals(pmos, ports)
    for index, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter v_{spice.node(pin)} dc = {vdd if level else 0.0:g}")
        lines.append("op")
        lines.append(f"echo vector {index}")
        lines += print_lines(probes)
    lines += [".endc", ".end"]
    deck = write_deck(run_dir, lines)
    result = spice.run(deck)

    # read the voltages back vector by vector
    readings = read_blocks(result.output, "vector")
    if len(readings) != len(vectors):
        raise StressError(f"{deck}: {len(readings)} operating points read, {len(vectors)} expected")
    return [(vector, device_voltages(deck, pmos, terminals, probes, voltages)) for vector, voltages in zip(vectors, readings)]


class FlipFlop:
    """The kit's ff group of a cell, its functions read against the cell's inputs."""

    def __init__(self, storage, inputs):
        if not isinstance(storage, dict):
            raise StressError(f"ff group is {storage!r}, not a dict")
        for key in ("clocked_on", "next_state"):
            if not isinstance(storage.get(key), str):
                raise StressError(f"ff group has no {key}")
        for key in ("preset", "clear_preset_var1", "clear_preset_var2"):
            if key in storage:
                raise StressError(f"ff group has {key}, which stress does not handle")
        self.storage = storage
        self.inputs = list(inputs)
        clocked_on = self.function("clocked_on")
        if len(clocked_on.variables) != 1:
            raise StressError(f"ff clocked_on {storage['clocked_on']!r} reads {len(clocked_on.variables)} pins, not 1")
        self.clock = clocked_on.variables[0]
        # Rising and falling clocks alike: idle is the level at which clocked_on is false
        self.clock_idle = clocked_on(**{self.clock: False})
        self.data = [pin for pin in self.inputs if pin != self.clock]

        # Read next_state and clear over the data inputs only, so one that reads the stored value is refused
        self.next_state = self.function("next_state")
        self.clear = self.function("clear") if "clear" in storage else None
        self.setup = {value: self.setup_levels(value) for value in (False, True)}

    def function(self, key):
        text = self.storage[key]
        try:
            function = arcs.Function(text)
        except arcs.FunctionError as error:
            raise StressError(f"ff {key} {text!r}: {error}") from error
        allowed = self.inputs if key == "clocked_on" else self.data
        unknown = [name for name in function.variables if name not in allowed]
        if unknown:
            kind = "inputs" if key == "clocked_on" else "data inputs"
            raise StressError(f"ff {key} {text!r} reads {unknown}, which are not {kind} of the cell")
        return function

    def cleared(self, levels):
        return self.clear is not None and self.clear(**{pin: levels[pin] for pin in self.clear.variables})

    def next_value(self, levels):
        return self.next_state(**{pin: levels[pin] for pin in self.next_state.variables})

    def stored_one_probability(self, probabilities):
        """P(next_state), over the signal probabilities of the pins it reads."""
        pins = self.next_state.variables
        return sum(vector_probability(levels, probabilities) for levels in all_vectors(pins) if self.next_value(levels))

    def state_probability(self, levels, value, probabilities, stored_one):
        # Clear forces IQ to 0, so a cleared vector holds 0 always and its IQ = 1 state gets probability 0
        if self.cleared(levels):
            held = 0.0 if value else 1.0
        else:
            held = stored_one if value else 1.0 - stored_one
        return vector_probability(levels, probabilities) * held

    def setup_levels(self, value):
        """Data levels that load value at a clock edge, and the levels before the edge that clear the cell."""
        for levels in all_vectors(self.data):
            if self.next_value(levels) == value and not self.cleared(levels):
                break
        else:
            raise StressError(f"ff next_state {self.storage['next_state']!r} is never {int(value)} with clear false")
        start = dict(levels)
        if self.clear is not None:
            for clear_levels in all_vectors(self.clear.variables):
                if self.cleared(clear_levels):
                    start.update(clear_levels)
                    break
        return start, levels

    def held_value(self, levels, value):
        """The value a state holds. A cleared state holds 0 whatever was loaded before the clear."""
        return False if self.cleared(levels) else value

    def label(self, levels, value):
        return " ".join(f"{pin}={int(levels[pin])}" for pin in self.inputs) + f" {self.storage.get('names', ['IQ'])[0]}={int(value)}"


def waveform(points, vdd):
    return "[ " + " ".join(f"{time:g} {vdd if level else 0.0:g}" for time, level in points) + " ]"


def state_waveforms(flip_flop, levels, value, vdd):
    """Input waveforms that clear the cell, load value at a clock edge and then hold the vector's levels."""
    start, loaded = flip_flop.setup[value]
    waves = {}
    for pin in flip_flop.data:
        waves[pin] = waveform([(0.0, start[pin]), (RELEASE, start[pin]), (RELEASE + EDGE, loaded[pin]),
                               (APPLY, loaded[pin]), (APPLY + EDGE, levels[pin])], vdd)
    idle, active = flip_flop.clock_idle, not flip_flop.clock_idle
    waves[flip_flop.clock] = waveform([(0.0, idle), (CAPTURE, idle), (CAPTURE + EDGE, active),
                                       (APPLY, active), (APPLY + EDGE, levels[flip_flop.clock])], vdd)
    return waves


def stored_operating_points(cell, ports, netlist_path, inputs, flip_flop, run_dir, vdd=spice.VDD, temperature=spice.TEMPERATURE):
    """Gate and source voltages of every PMOS in every input vector with the flip-flop holding 0 and 1.

    Each state is the end of its own transient, which clears the cell, loads
    the stored value at a clock edge and then moves every input to the
    vector's level. Returns a list of (levels, value, {device: (gate, source)})
    in binary order of the inputs, value 0 before 1.
    """
    circuit = netlist.read(netlist_path)
    pmos = circuit.pmos
    outputs = [port for port in ports if port not in inputs and port not in spice.POWER_PORTS]
    if len(outputs) != 1:
        raise StressError(f"{cell}: a stored state is checked on one output that follows the stored value, found {outputs}")
    output = probe(outputs[0], ports)
    states = [(levels, value) for levels in all_vectors(inputs) for value in (False, True)]

    # write one deck with a transient per state
    lines = deck_head(cell, netlist_path, vdd, temperature) + [INTEGRATION]
    lines += [f"V_{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"Xdut {spice.port_nodes(ports)} {cell}", ".control", "set num_threads=1"]
    terminals, probes = pmos_terminals(pmos, ports)
    probes = list(dict.fromkeys(probes + [output]))
    current = {}
    for index, (levels, value) in enumerate(states):
        # Alter only the sources whose waveform changed since the last state
        for pin, wave in state_waveforms(flip_flop, levels, value, vdd).items():
            if current.get(pin) != wave:
                lines.append(f"alter @v_{spice.node(pin)}[pwl] = {wave}")
                current[pin] = wave
        lines += [f"tran {TIME_STEP:g} {SETTLE:g} 0 {MAX_STEP:g}", "let last = length(time) - 1", f"echo state {index}"]
        lines += print_lines(probes, "[last]")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    deck = write_deck(run_dir, lines)
    result = spice.run(deck)

    # read the voltages back state by state and check the stored value
    readings = read_blocks(result.output, "state")
    if len(readings) != len(states):
        raise StressError(f"{deck}: {len(readings)} stored states read, {len(states)} expected")
    points = []
    for (levels, value), voltages in zip(states, readings):
        if output not in voltages:
            raise StressError(f"{deck}: no voltage of {outputs[0]} in state {flip_flop.label(levels, value)}")
        held = vdd if flip_flop.held_value(levels, value) else 0.0
        if abs(voltages[output] - held) > HOLD_SHARE * vdd:
            raise StressError(f"{deck}: state {flip_flop.label(levels, value)} does not hold, {outputs[0]} at "
                              f"{voltages[output]:.4g} V, not within {HOLD_SHARE * vdd:.3g} V of {held:g} V")
        points.append((levels, value, device_voltages(deck, pmos, terminals, probes, voltages)))
    return points


def weighted_table(weighted_points, vdd=spice.VDD):
    """Stress vectors of each PMOS: (probability, |Vgs|) where its gate sits low."""
    table = {}
    for probability, devices in weighted_points:
        for name, (gate, source) in devices.items():
            entry = table.setdefault(name, {"fraction": 0.0, "vectors": []})
            if gate < vdd / 2:
                entry["fraction"] += probability
                entry["vectors"].append([probability, max(source - gate, 0.0)])
    return table


def stress_table(points, probabilities, vdd=spice.VDD):
    return weighted_table(((vector_probability(vector, probabilities), devices) for vector, devices in points), vdd)


def stored_stress_table(points, flip_flop, probabilities, vdd=spice.VDD):
    """Stress vectors of each PMOS over the stored states, and P(next_state)."""
    stored_one = flip_flop.stored_one_probability(probabilities)
    weighted = [(flip_flop.state_probability(levels, value, probabilities, stored_one), devices)
                for levels, value, devices in points]
    total = sum(probability for probability, _ in weighted)
    if abs(total - 1.0) > SUM_TOLERANCE:
        raise StressError(f"probabilities of the {len(weighted)} stored states sum to {total!r}, not 1")
    return weighted_table(weighted, vdd), stored_one


def build(cell, ports, netlist_path, inputs, probabilities, out_path, run_dir, kit_name=None, storage=None):
    """Write the stress record of a cell. storage is the kit's ff group of a flip-flop, or None."""
    check_probabilities(inputs, probabilities)
    if storage is None:
        points = operating_points(cell, ports, netlist_path, inputs, run_dir)
        table = stress_table(points, probabilities)
    else:
        flip_flop = FlipFlop(storage, inputs)
        points = stored_operating_points(cell, ports, netlist_path, inputs, flip_flop, run_dir)
        table, stored_one = stored_stress_table(points, flip_flop, probabilities)
    record = {"cell": cell, "netlist": str(netlist_path), "signal_probabilities": probabilities, "devices": table}
    if storage is not None:
        record["storage"] = {"ff": dict(storage), "states": len(points), "stored_one_probability": stored_one}
    if kit_name is not None:
        record["kit"] = kit_name
    files.write_json(out_path, record)
    return record

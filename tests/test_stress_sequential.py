"""Stress fractions of sdfrtp_1"""

import json

import pytest

from futlib import arcs, extract, kit, netlist, spice, stress
from futlib.netlist import NetlistError
from futlib.stress import StressError

CELL = "sky130_fd_sc_hd__sdfrtp_1"
VDD = 1.8
TOLERANCE = 1e-9
INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE"]
FF = {"names": ["IQ", "IQ_N"], "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}
FIRST = {"CLK": 0.5, "D": 0.2, "RESET_B": 0.95, "SCD": 0.3, "SCE": 0.9}
SWAPPED = {"CLK": 0.5, "D": 0.3, "RESET_B": 0.95, "SCD": 0.2, "SCE": 0.9}

# X16 is the master's feedback pull-up, so its gate is the master's output M.
# With CLK low the master is transparent and M is next_state of the vector
# whatever is stored. With CLK high and RESET_B high M holds IQ, and with CLK
# high and RESET_B low the master's feedback NAND clears M to 0. X16 is
# stressed where M is 0, so from P(next_state) = P(D) P(!SCE) + P(SCD) P(SCE):
#   P(CLK=0) (1 - P(next_state))
#   + P(CLK=1) P(RESET_B=1) P(IQ=0), where P(IQ=0) = 1 - P(next_state)
#   + P(CLK=1) P(RESET_B=0)
MASTER_FEEDBACK = {
    "first": 0.5 * (1 - (0.2 * 0.1 + 0.3 * 0.9)) + 0.5 * 0.95 * (1 - (0.2 * 0.1 + 0.3 * 0.9)) + 0.5 * 0.05,
    "swapped": 0.5 * (1 - (0.3 * 0.1 + 0.2 * 0.9)) + 0.5 * 0.95 * (1 - (0.3 * 0.1 + 0.2 * 0.9)) + 0.5 * 0.05,
}
PROBABILITIES = {"first": FIRST, "swapped": SWAPPED}


def report(message):
    print(f"[stress sdfrtp] {message}")


def net(node):
    """The net of a terminal, without the wire-resistance suffix of a port (D.t1 is on D)."""
    return node.split(".")[0]


def channel(device):
    return {net(device.drain), net(device.source)}


def pulled_up(device):
    """The net a pull-up drives from VPWR, or None for a device with no end on VPWR."""
    ends = channel(device)
    return only(list(ends - {"VPWR"}), f"{device.name} far end") if "VPWR" in ends else None


def only(found, what):
    assert len(found) == 1, f"{what}: {[getattr(item, 'name', item) for item in found]}"
    return found[0]


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    root = tmp_path_factory.mktemp("sdfrtp")

    # Read the kit facts and extract the cell
    report(f"reading kit facts and extracting {CELL} (rc)")
    facts = kit.read_cell(kit.liberty_path(), CELL)
    path = extract.extract_cell(CELL, root / "tt", root / "extract")
    circuit = netlist.read(path)
    return {"root": root, "facts": facts, "netlist": path, "circuit": circuit, "ports": circuit.ports}


@pytest.fixture(scope="module")
def states(cell):
    report("one transient a state, 32 vectors with IQ at 0 and 1")
    run_dir = cell["root"] / "states"
    flip_flop = stress.FlipFlop(cell["facts"]["ff"], INPUTS)
    points = stress.stored_operating_points(CELL, cell["ports"], cell["netlist"], INPUTS, flip_flop, run_dir)
    return {"flip_flop": flip_flop, "points": points, "output": (run_dir / "stress.out").read_text()}


@pytest.fixture(scope="module")
def master(cell):
    """The master latch's nets and its feedback pull-up, found by their connections."""
    pmos = cell["circuit"].pmos
    gates = {device.name: net(device.gate) for device in pmos}

    # Find the clock phases: CLK drives clock_bar, and clock_bar drives clock_true
    clock_bar = only([pulled_up(device) for device in pmos if gates[device.name] == "CLK"], "pull-up gated by CLK")
    clock_true = only([pulled_up(device) for device in pmos
                       if gates[device.name] == clock_bar and pulled_up(device)], "pull-up gated by clock_bar")
    clocked = [device for device in pmos if gates[device.name] in (clock_bar, clock_true)]

    # Follow D through its pull-up to the clocked pass device that loads the master
    d_nets = set.union(*[channel(device) for device in pmos if gates[device.name] == "D"])
    pass_device = only([device for device in clocked if gates[device.name] == clock_true and channel(device) & d_nets],
                       "master pass device")
    storage = only(list(channel(pass_device) - d_nets), "master storage net")
    output = only([pulled_up(device) for device in pmos if gates[device.name] == storage and pulled_up(device)],
                  "master inverter")

    # Take the pull-up gated by the master's output that feeds the storage net through a clocked device
    feedback_nets = {node for device in clocked if storage in channel(device) for node in channel(device)} - {storage}
    feedback = only([device for device in pmos if gates[device.name] == output and pulled_up(device) in feedback_nets],
                    "master feedback pull-up")
    return {"clock_true": clock_true, "storage": storage, "output": output, "device": feedback.name}


# Cell and kit facts

def test_kit_inputs_and_storage(cell):
    assert arcs.input_pins(cell["facts"]) == INPUTS
    assert cell["facts"]["ff"] == FF
    assert cell["ports"] == ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    report(f"inputs {INPUTS}, ff {cell['facts']['ff']}")


def test_master_feedback_found_by_connections(master):
    assert master["device"] == "X16"
    report(f"master stores on {master['storage']}, drives {master['output']}, feedback pull-up {master['device']}")


# State probabilities

def test_stored_one_probability_by_hand():
    flip_flop = stress.FlipFlop(FF, INPUTS)
    assert flip_flop.stored_one_probability(FIRST) == pytest.approx(0.2 * 0.1 + 0.3 * 0.9, abs=1e-15)
    assert flip_flop.stored_one_probability(SWAPPED) == pytest.approx(0.3 * 0.1 + 0.2 * 0.9, abs=1e-15)
    report("P(IQ=1) 0.29 with D 0.2 and SCD 0.3, 0.21 with them swapped")


@pytest.mark.parametrize("order", ["first", "swapped"])
def test_state_probabilities_sum_to_one(order):
    flip_flop = stress.FlipFlop(FF, INPUTS)
    probabilities = PROBABILITIES[order]
    stored_one = flip_flop.stored_one_probability(probabilities)
    weights = {}
    for levels in stress.all_vectors(INPUTS):
        for value in (False, True):
            key = tuple(levels.values()) + (value,)
            weights[key] = flip_flop.state_probability(levels, value, probabilities, stored_one)
    assert len(weights) == 64
    assert sum(weights.values()) == pytest.approx(1.0, abs=1e-15)

    # Check that a cleared vector holds only IQ = 0
    cleared = [key for key in weights if not key[2]]
    assert all(weights[key] == 0.0 for key in cleared if key[-1])
    assert sum(weights[key] for key in cleared) == pytest.approx(1 - 0.95, abs=1e-15)
    report(f"{order} order: 64 states sum to 1, the 16 cleared IQ=1 states weigh 0")


@pytest.mark.parametrize("missing, raises", [(3.2e-8, True), (8e-9, False)])
def test_sum_check_limit(missing, raises):
    # The state left out weighs missing / 16: 2e-9 is just past the limit of 1e-9 and 0.5e-9 inside it
    flip_flop = stress.FlipFlop(FF, INPUTS)
    probabilities = {"CLK": 0.5, "D": 0.5, "RESET_B": 1 - missing, "SCD": 0.5, "SCE": 0.5}
    points = [(levels, value, {}) for levels in stress.all_vectors(INPUTS) for value in (False, True)]
    left_out = {pin: False for pin in INPUTS}
    points = [point for point in points if not (point[0] == left_out and not point[1])]
    assert len(points) == 63
    if raises:
        with pytest.raises(StressError, match="sum to"):
            stress.stored_stress_table(points, flip_flop, probabilities)
    else:
        stress.stored_stress_table(points, flip_flop, probabilities)
    report(f"a state of probability {missing / 16:.2g} left out {'raises' if raises else 'passes'}")


# Simulated states

def test_every_state_holds_and_follows_the_logic(states, master):
    assert len(states["points"]) == 64
    feedback = master["device"]
    for levels, value, devices in states["points"]:
        if not levels["CLK"]:
            master_value = arcs.Function(FF["next_state"])(D=levels["D"], SCD=levels["SCD"], SCE=levels["SCE"])
        else:
            master_value = value and levels["RESET_B"]
        gate, _ = devices[feedback]
        if master_value:
            assert gate > 0.9 * VDD, (levels, value, gate)
        else:
            assert gate < 0.1 * VDD, (levels, value, gate)
    report(f"64 states hold Q, {feedback} gate low exactly where the master holds 0")


def test_cleared_states_match_the_operating_point(cell, states, tmp_path):
    # With RESET_B low the cell has one operating point, so the end of each transient must be it
    points = stress.operating_points(CELL, cell["ports"], cell["netlist"], INPUTS, tmp_path)
    by_vector = {tuple(vector.values()): devices for vector, devices in points}
    worst = 0.0
    for levels, value, devices in states["points"]:
        if levels["RESET_B"]:
            continue
        reference = by_vector[tuple(levels.values())]
        for name, (gate, source) in devices.items():
            worst = max(worst, abs(gate - reference[name][0]), abs(source - reference[name][1]))
    assert worst < 1e-4
    report(f"32 cleared states agree with the op within {worst * 1e6:.2f} uV")


@pytest.mark.parametrize("order", ["first", "swapped"])
def test_master_feedback_fraction_by_hand(states, master, order):
    table, stored_one = stress.stored_stress_table(states["points"], states["flip_flop"], PROBABILITIES[order])
    entry = table[master["device"]]
    assert entry["fraction"] == pytest.approx(MASTER_FEEDBACK[order], abs=TOLERANCE)
    assert sum(weight for weight, _ in entry["vectors"]) == pytest.approx(MASTER_FEEDBACK[order], abs=TOLERANCE)
    report(f"{order} order: {master['device']} fraction {entry['fraction']:.12f}, by hand {MASTER_FEEDBACK[order]:.12f}")


def test_swapping_d_and_scd_moves_their_devices(cell, states, master):
    first, _ = stress.stored_stress_table(states["points"], states["flip_flop"], FIRST)
    swapped, _ = stress.stored_stress_table(states["points"], states["flip_flop"], SWAPPED)
    pmos = cell["circuit"].pmos
    d_pullup = only([device.name for device in pmos if net(device.gate) == "D"], "pull-up gated by D")
    scd_pullup = only([device.name for device in pmos if net(device.gate) == "SCD"], "pull-up gated by SCD")

    # Check that P(next_state) falls from 0.29 to 0.21, so the master holds 0 more often
    feedback = master["device"]
    assert swapped[feedback]["fraction"] > first[feedback]["fraction"] + 0.05
    assert first[d_pullup]["fraction"] == pytest.approx(1 - 0.2, abs=TOLERANCE)
    assert swapped[d_pullup]["fraction"] == pytest.approx(1 - 0.3, abs=TOLERANCE)
    assert first[scd_pullup]["fraction"] == pytest.approx(1 - 0.3, abs=TOLERANCE)
    assert swapped[scd_pullup]["fraction"] == pytest.approx(1 - 0.2, abs=TOLERANCE)
    report(f"{feedback} {first[feedback]['fraction']:.6g} -> {swapped[feedback]['fraction']:.6g}, "
           f"{d_pullup} (D) {first[d_pullup]['fraction']:.6g} -> {swapped[d_pullup]['fraction']:.6g}, "
           f"{scd_pullup} (SCD) {first[scd_pullup]['fraction']:.6g} -> {swapped[scd_pullup]['fraction']:.6g}")


def test_build_writes_the_storage(cell, master, tmp_path):
    out = tmp_path / "out.json"
    record = stress.build(CELL, cell["ports"], cell["netlist"], INPUTS, FIRST, out, tmp_path / "run", storage=cell["facts"]["ff"])
    written = json.loads(out.read_text())
    assert written == record
    assert written["storage"]["ff"] == FF
    assert written["storage"]["states"] == 64
    assert written["storage"]["stored_one_probability"] == pytest.approx(0.29, abs=1e-15)
    assert sorted(written["devices"]) == sorted(device.name for device in cell["circuit"].pmos)
    for entry in written["devices"].values():
        assert sorted(entry) == ["fraction", "vectors"]
        assert all(len(vector) == 2 for vector in entry["vectors"])
    assert written["devices"][master["device"]]["fraction"] == pytest.approx(MASTER_FEEDBACK["first"], abs=TOLERANCE)
    deck = (tmp_path / "run" / "stress.sp").read_text()
    assert deck.count("\ntran ") == 64
    assert "set num_threads=1" in deck
    assert spice.has_solver_options(deck)
    report(f"build writes {len(written['devices'])} devices and the ff functions, one deck of 64 transients")


# Output check on edited ngspice output

def edited_output(output, state, text):
    """The run's output with the Q line of one state replaced by text."""
    lines = output.splitlines()
    start = lines.index(f"state {state}")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith("v(q)[last]"):
            lines[index] = text
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no Q line in state {state}")


def rerun(cell, states, tmp_path, monkeypatch, output):
    monkeypatch.setattr(stress.spice, "run", lambda deck: stress.spice.Run(deck, output))
    return stress.stored_operating_points(CELL, cell["ports"], cell["netlist"], INPUTS, states["flip_flop"], tmp_path)


# State 8 is RESET_B=1 with the other inputs low and IQ=0, state 9 the same with IQ=1.
# State 1 is the all-low vector with IQ=1, which is cleared, so its Q must sit at 0.
@pytest.mark.parametrize("state, level, raises", [
    (9, VDD - 0.18 - 1e-6, True),
    (9, VDD - 0.18 + 1e-6, False),
    (8, 0.18 + 1e-6, True),
    (8, 0.18 - 1e-6, False),
    (1, VDD, True),
    (1, 0.0, False),
])
def test_output_check_limits(cell, states, tmp_path, monkeypatch, state, level, raises):
    output = edited_output(states["output"], state, f"v(q)[last] = {level:.7e}")
    if raises:
        with pytest.raises(StressError, match=f"state .* IQ={state % 2} does not hold"):
            rerun(cell, states, tmp_path, monkeypatch, output)
    else:
        rerun(cell, states, tmp_path, monkeypatch, output)
    report(f"state {state} with Q at {level:.7g} V {'raises' if raises else 'passes'}")


def test_missing_output_line_raises(cell, states, tmp_path, monkeypatch):
    output = edited_output(states["output"], 37, "")
    with pytest.raises(StressError, match="no voltage of Q"):
        rerun(cell, states, tmp_path, monkeypatch, output)
    report("a state without its Q line raises")


def test_missing_state_raises(cell, states, tmp_path, monkeypatch):
    output = states["output"].replace("\nstate 63\n", "\n")
    with pytest.raises(StressError, match="63 stored states read, 64 expected"):
        rerun(cell, states, tmp_path, monkeypatch, output)
    report("output with 63 states raises")


# States that can't be set and garbled inputs

def test_wrong_next_state_fails(cell, tmp_path):
    # This next_state loads IQ = 1 with D, SCD and SCE low, where the cell loads 0
    wrong = {**FF, "next_state": "(!D&!SCE) | (SCD&SCE)"}
    with pytest.raises(StressError, match="state CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 IQ=1 does not hold"):
        stress.build(CELL, cell["ports"], cell["netlist"], INPUTS, FIRST, tmp_path / "out.json", tmp_path / "run", storage=wrong)
    assert not (tmp_path / "out.json").exists()
    report("a next_state that loads the wrong value raises on the first state it can't set")


def test_missing_netlist_raises(cell, tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        stress.build(CELL, cell["ports"], tmp_path / "none.sp", INPUTS, FIRST, tmp_path / "out.json", tmp_path / "run", storage=FF)
    assert not (tmp_path / "out.json").exists()
    assert not (tmp_path / "run" / "stress.sp").exists()
    report("missing netlist raises before any ngspice run")


def test_two_outputs_raise(cell, tmp_path):
    ports = cell["ports"] + ["Q_N"]
    with pytest.raises(StressError, match="one output"):
        stress.build(CELL, ports, cell["netlist"], INPUTS, FIRST, tmp_path / "out.json", tmp_path / "run", storage=FF)
    assert not (tmp_path / "run" / "stress.sp").exists()
    report("a cell with outputs Q and Q_N raises")


def without(key):
    return {name: value for name, value in FF.items() if name != key}


@pytest.mark.parametrize("storage, message", [
    (without("next_state"), "has no next_state"),
    (without("clocked_on"), "has no clocked_on"),
    ({**FF, "next_state": ""}, "empty function"),
    ({**FF, "next_state": "(D&!SCE"}, "next_state"),
    ({**FF, "next_state": "(D&!SCE) | (IQ&SCE)"}, r"reads \['IQ'\]"),
    ({**FF, "next_state": "(D&!SCE) | (SCD&CLK)"}, r"reads \['CLK'\]"),
    ({**FF, "next_state": "0"}, "never 1"),
    ({**FF, "clocked_on": "CLK&SCE"}, "reads 2 pins"),
    ({**FF, "clocked_on": "CK"}, r"reads \['CK'\]"),
    ({**FF, "clear": "!RESET"}, r"reads \['RESET'\]"),
    ({**FF, "preset": "!SET_B"}, "preset"),
    ("(D&!SCE) | (SCD&SCE)", "not a dict"),
])
def test_garbled_storage_raises(cell, tmp_path, storage, message):
    with pytest.raises(StressError, match=message):
        stress.build(CELL, cell["ports"], cell["netlist"], INPUTS, FIRST, tmp_path / "out.json", tmp_path / "run", storage=storage)
    assert not (tmp_path / "out.json").exists()
    assert not (tmp_path / "run" / "stress.sp").exists()
    report(f"ff {storage} raises ({message})")


def test_missing_clock_probability_raises(cell, tmp_path):
    probabilities = {pin: value for pin, value in FIRST.items() if pin != "CLK"}
    with pytest.raises(StressError, match="no signal probability"):
        stress.build(CELL, cell["ports"], cell["netlist"], INPUTS, probabilities, tmp_path / "out.json", tmp_path / "run", storage=FF)
    assert not (tmp_path / "run" / "stress.sp").exists()
    report("no duty cycle for CLK raises")

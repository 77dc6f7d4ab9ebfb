"""Stress fractions of a2bb2o_1"""

import itertools
import json
import math

import pytest

from futlib import arcs, extract, kit, netlist, stress
from futlib.stress import StressError

CELL = "sky130_fd_sc_hd__a2bb2o_1"
VDD = 1.8
TOLERANCE = 1e-9
INPUTS = ["A1_N", "A2_N", "B1", "B2"]
GATES = {"X0": "A2_N", "X1": "B1", "X2": "A1_N", "X3": "B2", "X4": "a_226_47#", "X10": "a_76_199#"}
FIRST = {"A1_N": 0.2, "A2_N": 0.9, "B1": 0.3, "B2": 0.6}
SWAPPED = {"A1_N": 0.9, "A2_N": 0.2, "B1": 0.3, "B2": 0.6}

# Fractions worked by hand from P(pin = 1), so P(pin = 0) is 1 - P(pin = 1).
# X4 is on when the NOR of A1_N and A2_N is low and X10 when X is high,
# with P(X) = P(nor) + P(B1 B2) - P(nor) P(B1 B2) because the terms are independent.
EXPECTED = {
    "first": {
        "X0": 1 - 0.9,
        "X1": 1 - 0.3,
        "X2": 1 - 0.2,
        "X3": 1 - 0.6,
        "X4": 1 - 0.8 * 0.1,
        "X10": 0.8 * 0.1 + 0.3 * 0.6 - 0.8 * 0.1 * 0.3 * 0.6,
    },
    "swapped": {
        "X0": 1 - 0.2,
        "X1": 1 - 0.3,
        "X2": 1 - 0.9,
        "X3": 1 - 0.6,
        "X4": 1 - 0.1 * 0.8,
        "X10": 0.1 * 0.8 + 0.3 * 0.6 - 0.1 * 0.8 * 0.3 * 0.6,
    },
}
PROBABILITIES = {"first": FIRST, "swapped": SWAPPED}


def report(message):
    print(f"[stress a2bb2o] {message}")


def output_high(levels):
    return (not levels["A1_N"] and not levels["A2_N"]) or (levels["B1"] and levels["B2"])


@pytest.fixture(scope="module")
def cell_files(tmp_path_factory):
    root = tmp_path_factory.mktemp("a2bb2o")

    # Read the kit record and extract the cell
    report(f"reading kit facts and extracting {CELL} (rc)")
    kit.write_kit(root / "kit", [CELL])
    record = json.loads((root / "kit" / "cells" / f"{CELL}.json").read_text())
    path = extract.extract_cell(CELL, root / "tt", root / "extract")
    return {"root": root, "record": record, "ports": record["ports"], "netlist": path}


@pytest.fixture(scope="module")
def builds(cell_files):
    records = {}
    for order, probabilities in PROBABILITIES.items():
        report(f"stress build, {order} order {probabilities}")
        out = cell_files["root"] / "stress" / f"{order}.json"
        records[order] = stress.build(CELL, cell_files["ports"], cell_files["netlist"], INPUTS, probabilities,
                                      out, cell_files["root"] / "stress" / f"run_{order}")
    return records


def build_with(cell_files, tmp_path, probabilities, inputs=INPUTS):
    return stress.build(CELL, cell_files["ports"], cell_files["netlist"], inputs, probabilities,
                        tmp_path / "out.json", tmp_path / "run")


# Cell and devices

def test_kit_inputs_and_function(cell_files):
    record = cell_files["record"]
    assert arcs.input_pins(record) == INPUTS
    output = [pin for pin in record["pins"] if pin["direction"] == "output"]
    assert [pin["name"] for pin in output] == ["X"]
    assert output[0]["function"].replace(" ", "") == "(B1&B2)|(!A1_N&!A2_N)"
    report(f"inputs {INPUTS}, X = {output[0]['function']}")


def test_pmos_gates(cell_files):
    circuit = netlist.read(cell_files["netlist"])
    gates = {device.name: device.gate.split(".")[0] for device in circuit.pmos}
    assert gates == GATES
    report("PMOS gates: " + ", ".join(f"{name} {gate}" for name, gate in gates.items()))


# Operating points against the logic

def test_operating_points_follow_the_logic(cell_files, tmp_path):
    points = stress.operating_points(CELL, cell_files["ports"], cell_files["netlist"], INPUTS, tmp_path)
    expected_vectors = [dict(zip(INPUTS, levels)) for levels in itertools.product((False, True), repeat=4)]
    assert [vector for vector, _ in points] == expected_vectors

    # Check every gate is a clean logic level on the expected side of Vdd/2
    for vector, devices in points:
        low = {name: not vector[pin] for name, pin in GATES.items() if pin in INPUTS}
        low["X4"] = vector["A1_N"] or vector["A2_N"]
        low["X10"] = output_high(vector)
        for name, gate_low in low.items():
            gate, _ = devices[name]
            if gate_low:
                assert gate < 0.1 * VDD, (name, vector, gate)
            else:
                assert gate > 0.9 * VDD, (name, vector, gate)
    report("16 vectors: X4 gate low exactly when A1_N or A2_N is high, X10 gate low exactly when X is high")


# Fractions by hand

@pytest.mark.parametrize("order", ["first", "swapped"])
def test_fractions_by_hand(builds, order):
    devices = builds[order]["devices"]
    assert sorted(devices) == sorted(GATES)
    for name, fraction in EXPECTED[order].items():
        assert devices[name]["fraction"] == pytest.approx(fraction, abs=TOLERANCE), name
        assert sum(weight for weight, _ in devices[name]["vectors"]) == pytest.approx(fraction, abs=TOLERANCE), name
    measured = ", ".join(f"{name} {devices[name]['fraction']:.6g}" for name in GATES)
    report(f"{order} order {PROBABILITIES[order]}: {measured}")


@pytest.mark.parametrize("order", ["first", "swapped"])
def test_internal_gates_not_taken_from_an_input(builds, order):
    devices = builds[order]["devices"]
    probabilities = PROBABILITIES[order]

    # Keep X4 and X10 clear of any single input's low or high probability
    singles = {value for pin in INPUTS for value in (probabilities[pin], 1 - probabilities[pin])}
    for name in ("X4", "X10"):
        nearest = min(abs(devices[name]["fraction"] - value) for value in singles)
        assert nearest > 0.01, (name, devices[name]["fraction"])
    report(f"{order} order: X4 {devices['X4']['fraction']:.6g} vs P(A1_N=0) {1 - probabilities['A1_N']:.6g}"
           f" and P(A2_N=0) {1 - probabilities['A2_N']:.6g}, X10 {devices['X10']['fraction']:.6g}")


def test_swap_moves_only_the_a_inputs(builds):
    first, swapped = builds["first"]["devices"], builds["swapped"]["devices"]
    assert first["X4"]["fraction"] == pytest.approx(swapped["X4"]["fraction"], abs=TOLERANCE)
    assert first["X10"]["fraction"] == pytest.approx(swapped["X10"]["fraction"], abs=TOLERANCE)
    assert first["X0"]["fraction"] == pytest.approx(swapped["X2"]["fraction"], abs=TOLERANCE)
    assert first["X2"]["fraction"] == pytest.approx(swapped["X0"]["fraction"], abs=TOLERANCE)
    assert abs(first["X0"]["fraction"] - swapped["X0"]["fraction"]) > 0.5
    report(f"X0 {first['X0']['fraction']:.6g} -> {swapped['X0']['fraction']:.6g}, "
           f"X2 {first['X2']['fraction']:.6g} -> {swapped['X2']['fraction']:.6g}, X4 and X10 unchanged")


def test_input_order_reversed(cell_files, builds, tmp_path):
    reversed_record = build_with(cell_files, tmp_path, FIRST, list(reversed(INPUTS)))
    for name, entry in builds["first"]["devices"].items():
        assert reversed_record["devices"][name]["fraction"] == pytest.approx(entry["fraction"], abs=TOLERANCE), name
    report("inputs given as B2, B1, A2_N, A1_N give the same fractions")


def test_probabilities_at_the_limits(cell_files, tmp_path):
    # Hold both A inputs low and both B inputs high, so X is always high
    record = build_with(cell_files, tmp_path, {"A1_N": 0.0, "A2_N": 0.0, "B1": 1.0, "B2": 1.0})
    fractions = {name: entry["fraction"] for name, entry in record["devices"].items()}
    expected = {"X0": 1.0, "X1": 0.0, "X2": 1.0, "X3": 0.0, "X4": 0.0, "X10": 1.0}
    for name, fraction in expected.items():
        assert fractions[name] == pytest.approx(fraction, abs=TOLERANCE), name
    report(f"probabilities 0 and 1 pass: {fractions}")


# Missing and garbled probabilities

@pytest.mark.parametrize("pin", ["A1_N", "B2"])
@pytest.mark.parametrize("value", [1.0001, -0.0001, math.nan])
def test_probability_out_of_range_raises(cell_files, tmp_path, pin, value):
    probabilities = {**FIRST, pin: value}
    with pytest.raises(StressError, match="outside 0 to 1"):
        build_with(cell_files, tmp_path, probabilities)
    assert not (tmp_path / "out.json").exists()
    assert not (tmp_path / "run" / "stress.sp").exists()
    report(f"{pin} = {value} raises before any ngspice run")


@pytest.mark.parametrize("pin", ["A2_N", "B1"])
def test_missing_probability_raises(cell_files, tmp_path, pin):
    probabilities = {name: value for name, value in FIRST.items() if name != pin}
    with pytest.raises(StressError, match="no signal probability"):
        build_with(cell_files, tmp_path, probabilities)
    assert not (tmp_path / "out.json").exists()
    assert not (tmp_path / "run" / "stress.sp").exists()
    report(f"no probability for {pin} raises")


def test_text_probability_raises(cell_files, tmp_path):
    with pytest.raises(StressError, match="not a number"):
        build_with(cell_files, tmp_path, {**FIRST, "B1": "0.3"})
    assert not (tmp_path / "out.json").exists()
    report("B1 = '0.3' as text raises")

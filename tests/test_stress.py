"""Stress fraction tests"""

import json
import math
from pathlib import Path

import pytest

from futlib import extract, netlist, stress
from futlib.netlist import NetlistError
from futlib.stress import StressError

CASES = Path(__file__).parent / "cases" / "stress"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
VDD = 1.8


def report(message):
    print(f"[stress] {message}")


@pytest.fixture(scope="module")
def clkinv_points(tmp_path_factory):
    root = tmp_path_factory.mktemp("stress")
    report(f"extracting {CLKINV} and running one operating point a vector")
    path = extract.extract_cell(CLKINV, root / "tt", root / "work")
    circuit = netlist.read(path)
    points = stress.operating_points(CLKINV, circuit.ports, path, ["A"], root / "run")
    return circuit, points, path


# Vector probability

def test_vector_probability_both_pin_orders():
    probabilities = {"A": 0.3, "B": 0.8}
    assert stress.vector_probability({"A": True, "B": False}, probabilities) == pytest.approx(0.3 * 0.2)
    assert stress.vector_probability({"B": False, "A": True}, probabilities) == pytest.approx(0.3 * 0.2)
    assert stress.vector_probability({"A": False, "B": True}, probabilities) == pytest.approx(0.7 * 0.8)
    assert stress.vector_probability({"B": True, "A": False}, probabilities) == pytest.approx(0.7 * 0.8)
    assert stress.vector_probability({"A": False, "B": True}, {"B": 0.3, "A": 0.8}) == pytest.approx(0.2 * 0.3)
    report("P(A=1, B=0) 0.06 and P(A=0, B=1) 0.56 in either pin order")


def test_vector_probabilities_sum_to_one():
    probabilities = {"A": 0.3, "B": 0.8, "C": 0.45}
    total = sum(stress.vector_probability({"A": a, "B": b, "C": c}, probabilities)
                for a in (False, True) for b in (False, True) for c in (False, True))
    assert total == pytest.approx(1.0, abs=1e-15)
    report("eight vectors of three pins sum to 1")


def test_vector_probability_missing_pin_raises():
    with pytest.raises(KeyError):
        stress.vector_probability({"A": True, "B": False}, {"A": 0.5})
    report("vector with a pin of no probability raises")


# Probability check

@pytest.mark.parametrize("value", [0.0, 1.0, 0.5])
def test_probability_in_range_passes(value):
    stress.check_probabilities(["A", "B"], {"A": value, "B": 0.5})
    stress.check_probabilities(["A", "B"], {"A": 0.5, "B": value})
    report(f"probability {value} passes")


@pytest.mark.parametrize("value", [1.0001, -0.0001, math.nan, math.inf])
def test_probability_out_of_range_raises(value):
    with pytest.raises(StressError):
        stress.check_probabilities(["A", "B"], {"A": 0.5, "B": value})
    report(f"probability {value} raises")


def test_missing_probability_raises():
    with pytest.raises(StressError, match="no signal probability"):
        stress.check_probabilities(["A", "B"], {"A": 0.5})
    report("missing pin raises")


# Stress table on made-up operating points

def test_stress_table_threshold():
    just_below, just_above = VDD / 2 - 1e-6, VDD / 2 + 1e-6
    points = [
        ({"A": False}, {"M1": (just_below, 1.8), "M2": (just_above, 1.8)}),
        ({"A": True}, {"M1": (just_above, 1.8), "M2": (just_below, 1.8)}),
    ]
    table = stress.stress_table(points, {"A": 0.3})
    assert table["M1"]["fraction"] == pytest.approx(0.7)
    assert table["M2"]["fraction"] == pytest.approx(0.3)
    assert table["M1"]["vectors"] == [[pytest.approx(0.7), pytest.approx(1.8 - just_below)]]
    assert table["M2"]["vectors"] == [[pytest.approx(0.3), pytest.approx(1.8 - just_below)]]
    report("gate 1 uV below Vdd/2 stressed, 1 uV above not")


def test_stress_table_unequal_vectors():
    # Two inputs: M1 is low on A=0 (either B) with a source that differs with B,
    # M2 is low only on A=0 and B=0, M3 never
    points = []
    for a in (False, True):
        for b in (False, True):
            m1 = (0.0, 1.8 if b else 1.2) if not a else (1.8, 1.8)
            m2 = (0.1, 1.7) if not (a or b) else (1.8, 1.8)
            points.append(({"A": a, "B": b}, {"M1": m1, "M2": m2, "M3": (1.5, 1.8)}))
    probabilities = {"A": 0.2, "B": 0.9}
    table = stress.stress_table(points, probabilities)

    assert table["M1"]["fraction"] == pytest.approx(0.8)
    assert table["M1"]["vectors"] == [[pytest.approx(0.8 * 0.1), pytest.approx(1.2)],
                                      [pytest.approx(0.8 * 0.9), pytest.approx(1.8)]]
    assert table["M2"]["fraction"] == pytest.approx(0.8 * 0.1)
    assert table["M2"]["vectors"] == [[pytest.approx(0.08), pytest.approx(1.6)]]
    assert table["M3"] == {"fraction": 0.0, "vectors": []}

    # Swap the probabilities of the pins
    swapped = stress.stress_table(points, {"A": 0.9, "B": 0.2})
    assert swapped["M1"]["fraction"] == pytest.approx(0.1)
    assert swapped["M2"]["fraction"] == pytest.approx(0.1 * 0.8)
    assert swapped["M1"]["vectors"] == [[pytest.approx(0.1 * 0.8), pytest.approx(1.2)],
                                        [pytest.approx(0.1 * 0.2), pytest.approx(1.8)]]
    report("unequal |Vgs| and probabilities, both orders of P(A) and P(B)")


def test_stress_table_source_below_gate():
    table = stress.stress_table([({"A": False}, {"M1": (0.5, 0.3)})], {"A": 0.4})
    assert table["M1"]["vectors"] == [[pytest.approx(0.6), 0.0]]
    report("source below a low gate gives |Vgs| 0")


# Real clkinv_8

def test_clkinv_8_operating_points(clkinv_points):
    circuit, points, _ = clkinv_points
    assert [vector for vector, _ in points] == [{"A": False}, {"A": True}]
    names = [device.name for device in circuit.pmos]
    assert len(names) == 12
    for vector, devices in points:
        assert sorted(devices) == sorted(names)
        for gate, source in devices.values():
            assert source == pytest.approx(VDD, abs=1e-3)
            assert gate == pytest.approx(VDD if vector["A"] else 0.0, abs=1e-3)
    report("A=0: every PMOS gate at 0 V, A=1: at 1.8 V, sources at 1.8 V")


@pytest.mark.parametrize("probability, fraction", [(0.5, 0.5), (0.8, 0.2), (0.2, 0.8)])
def test_clkinv_8_stress_fraction(clkinv_points, probability, fraction):
    circuit, points, _ = clkinv_points
    table = stress.stress_table(points, {"A": probability})
    assert sorted(table) == sorted(device.name for device in circuit.pmos)
    for name, entry in table.items():
        assert entry["fraction"] == pytest.approx(fraction, abs=1e-12), name
        assert len(entry["vectors"]) == 1
        weight, vgs = entry["vectors"][0]
        assert weight == pytest.approx(fraction, abs=1e-12)
        assert vgs == pytest.approx(VDD, abs=1e-3)
    worst = max(abs(entry["vectors"][0][1] - VDD) for entry in table.values())
    report(f"P(A=1) {probability}: fraction {fraction} on 12 PMOS, |Vgs| within {worst * 1e6:.1f} uV of 1.8 V")


def test_build_writes_record(clkinv_points, tmp_path):
    circuit, _, path = clkinv_points
    record = stress.build(CLKINV, circuit.ports, path, ["A"], {"A": 0.8}, tmp_path / "out.json", tmp_path / "run")
    written = json.loads((tmp_path / "out.json").read_text())
    assert written["signal_probabilities"] == {"A": 0.8}
    assert len(record["devices"]) == 12
    assert [entry["fraction"] for entry in written["devices"].values()] == [pytest.approx(0.2)] * 12
    report("build writes the stress record")


# Missing and garbled inputs

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        stress.operating_points(CLKINV, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], tmp_path / "none.sp", ["A"], tmp_path)
    report("missing netlist raises")


def test_garbled_netlist_raises(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_text((CASES / "garbled.sp").read_text())
    with pytest.raises(NetlistError):
        stress.operating_points("case_inv", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], path, ["A"], tmp_path)
    assert not (tmp_path / "stress.sp").exists()
    report("garbled netlist raises before any ngspice run")


def test_build_missing_probability_raises(tmp_path):
    with pytest.raises(StressError):
        stress.build(CLKINV, ["A"], tmp_path / "none.sp", ["A", "B"], {"A": 0.5}, tmp_path / "out.json", tmp_path)
    assert not (tmp_path / "out.json").exists()
    report("build with a pin of no probability raises")


@pytest.mark.parametrize("printed, message", [
    ("vector 0\nv(xdut.a.t14) = 0.0\n", "operating points read"),
    ("vector 0\nvector 1\n", "voltages missing"),
])
def test_short_ngspice_output_raises(clkinv_points, tmp_path, monkeypatch, printed, message):
    circuit, _, path = clkinv_points
    monkeypatch.setattr(stress.spice, "run", lambda deck: stress.spice.Run(deck, printed))
    with pytest.raises(StressError, match=message):
        stress.operating_points(CLKINV, circuit.ports, path, ["A"], tmp_path)
    report(f"ngspice output without every vector or voltage raises ({message})")

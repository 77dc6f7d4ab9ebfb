"""Netlist parser and transform tests"""

import math
from pathlib import Path

import pytest

from futlib import extract, kit, netlist
from futlib.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
NMOS = "sky130_fd_pr__nfet_01v8"
MIN_AREA = 6.3e-14


def report(message):
    print(f"[netlist] {message}")


def case(name):
    return (CASES / name).read_text()


def edit_line(text, start, change):
    """Apply change to the one line that begins with start."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    lines[found[0]] = change(lines[found[0]])
    return "\n".join(lines) + "\n"


def drop_line(text, start):
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"{len(lines) - len(kept)} lines start with {start!r}"
    return "\n".join(kept) + "\n"


def set_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


def nmos_of(circuit):
    return [device for device in circuit.devices if device.is_nmos]


def source_start(device):
    return f"Vnbti_{device.name} "


def instance_start(device):
    return f"{device.name} "


@pytest.fixture(scope="module")
def clkinv_text(tmp_path_factory):
    root = tmp_path_factory.mktemp("netlist")
    report(f"extracting {CLKINV}")
    path = extract.extract_cell(CLKINV, root / "tt", root / "work")
    return path.read_text()


@pytest.fixture(scope="module")
def clkinv(clkinv_text):
    return netlist.parse(clkinv_text)


@pytest.fixture(scope="module")
def shifts(clkinv):
    # Give every PMOS its own value so a swapped source shows
    return {device.name: 0.04 + 0.002 * number for number, device in enumerate(clkinv.pmos)}


@pytest.fixture(scope="module")
def aged_text(clkinv_text, shifts):
    return netlist.with_gate_sources(clkinv_text, shifts)


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("1e+06u", 1.0),
    ("0.15", 0.15),
    ("42f", 42e-15),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("1M", 1e-3),
    ("2mil", 50.8e-6),
    ("-2.5n", -2.5e-9),
    (".5p", 0.5e-12),
    ("3e-3k", 3.0),
])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)
    report(f"{text} reads as {value:g}")


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "--1", "u1", "nan", "1e5.5", "w=1"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(NetlistError):
        netlist.spice_number(text)
    report(f"{text!r} raises")


# Parser

def test_parse_clkinv_8(clkinv):
    assert clkinv.name == CLKINV
    assert clkinv.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    pmos = [device for device in clkinv.devices if device.is_pmos]
    nmos = [device for device in clkinv.devices if device.is_nmos]
    assert len(pmos) == 12 and len(nmos) == 8
    assert len(clkinv.devices) == 20
    for device in pmos:
        assert device.model == PMOS
        assert device.gate.split(".")[0] == "A"
        assert device.bulk.split(".")[0] == "VPB"
        assert {device.drain.split(".")[0], device.source.split(".")[0]} == {"VPWR", "Y"}
        assert device.size("w") == 1.0 and device.size("l") == 0.15
    for device in nmos:
        assert device.model == NMOS
        assert device.bulk.split(".")[0] == "VNB"
    report(f"{CLKINV}: 12 PMOS, 8 NMOS, ports {' '.join(clkinv.ports)}")


def test_parse_case_joins_continuation():
    circuit = netlist.parse(case("nand2.sp"))
    assert circuit.name == "case_nand2"
    assert circuit.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in circuit.devices] == ["X0", "X1", "X2", "X3"]
    assert [device.name for device in circuit.pmos] == ["X0", "X1"]
    assert circuit.devices[1].params["m"] == "3"
    assert circuit.devices[1].nodes == ["VPWR", "B.t1", "Y", "VPB"]
    report("case_nand2: continuation joined, 2 PMOS of 4 devices")


GARBLED = {
    "no .subckt": lambda text: drop_line(text, ".subckt"),
    "two .subckt": lambda text: text + text[text.index(".subckt"):].replace("case_nand2", "case_other"),
    "no .ends": lambda text: drop_line(text, ".ends"),
    "header without ports": lambda text: edit_line(text, ".subckt", lambda line: ".subckt case_nand2"),
    "transistor with 3 terminals": lambda text: edit_line(text, "X2 ", lambda line: line.replace(" a_n1 ", " ")),
    "transistor with 5 terminals": lambda text: edit_line(text, "X0 ", lambda line: line.replace(" VPB ", " VPB VPB ")),
    "instance without model": lambda text: edit_line(text, "X3 ", lambda line: "X3 a_n1"),
    "bare M device": lambda text: edit_line(text, "X3 ", lambda line: "M" + line[1:]),
    "no PMOS": lambda text: text.replace("pfet_01v8_hvt", "nfet_01v8"),
}


@pytest.mark.parametrize("fault", list(GARBLED))
def test_garbled_netlist_raises(fault):
    text = GARBLED[fault](case("nand2.sp"))
    assert text != case("nand2.sp")
    with pytest.raises(NetlistError):
        netlist.parse(text)
    report(f"{fault}: raises")


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        netlist.read(tmp_path / "none.sp")
    report("missing netlist raises")


# Device table

def test_clkinv_8_aratio(clkinv):
    kit_area = kit.min_pmos_area(kit.models_fet_path())
    assert kit_area == pytest.approx(MIN_AREA, rel=1e-9)
    table = netlist.device_table(clkinv, kit_area)
    pmos = [entry for entry in table if entry["type"] == "pmos"]
    nmos = [entry for entry in table if entry["type"] == "nmos"]
    assert len(pmos) == 12 and len(nmos) == 8
    for entry in pmos:
        assert entry["w_m"] == pytest.approx(1e-6, rel=1e-12)
        assert entry["l_m"] == pytest.approx(0.15e-6, rel=1e-12)
        assert entry["area_m2"] == pytest.approx(1.5e-13, rel=1e-12)
        assert entry["aratio"] == pytest.approx(2.38, abs=0.005)
    assert all("aratio" not in entry for entry in nmos)
    report(f"clkinv_8 PMOS Aratio {pmos[0]['aratio']:.4f} over {kit_area:.3g} m2")


def test_device_area_counts_fingers_and_multiplier():
    table = {entry["name"]: entry for entry in netlist.device_table(netlist.parse(case("nand2.sp")), MIN_AREA)}
    assert table["X0"]["area_m2"] == pytest.approx(1.5e-13, rel=1e-12)
    assert table["X1"]["area_m2"] == pytest.approx(0.84e-6 * 0.15e-6 * 2 * 3, rel=1e-12)
    assert table["X1"]["aratio"] == pytest.approx(0.84 * 0.15 * 6 / 0.063, rel=1e-12)
    assert table["X2"]["type"] == "nmos"
    report(f"nf=2 m=3 device: Aratio {table['X1']['aratio']:.3f}")


@pytest.mark.parametrize("area", [6.3e-2, 1.0001e-9, 0.0, -6.3e-14, math.nan])
def test_bad_minimum_area_raises(clkinv, area):
    with pytest.raises(NetlistError):
        netlist.device_table(clkinv, area)
    report(f"minimum area {area} raises")


def test_minimum_area_at_limit_passes(clkinv):
    table = netlist.device_table(clkinv, 1e-9)
    assert len(table) == 20
    report("minimum area 1e-9 m2 passes")


def test_device_without_width_raises():
    text = edit_line(case("nand2.sp"), "X0 ", lambda line: line.replace(" w=1", ""))
    with pytest.raises(NetlistError, match="no w"):
        netlist.device_table(netlist.parse(text), MIN_AREA)
    report("device without w raises")


# Gate-series sources

def test_with_gate_sources(clkinv, aged_text, shifts):
    aged = netlist.parse(aged_text)
    lines = aged_text.splitlines()
    sources = [line.split() for line in lines if line.startswith("V")]
    assert len(sources) == 12
    by_name = {fields[0]: fields for fields in sources}
    fresh = {device.name: device for device in clkinv.devices}
    for device in aged.devices:
        original = fresh[device.name]
        if original.is_pmos:
            node = f"G_nbti_{device.name}"
            assert device.gate == node
            assert [device.drain, device.source, device.bulk] == [original.drain, original.source, original.bulk]
            plus, minus, value = by_name[f"Vnbti_{device.name}"][1:]
            assert (plus, minus) == (node, original.gate)
            assert float(value) == pytest.approx(shifts[device.name], abs=1e-12)
        else:
            assert device.nodes == original.nodes
            assert f"Vnbti_{device.name}" not in by_name
    assert aged.ports == clkinv.ports
    source_rows = [index for index, line in enumerate(lines) if line.startswith("V")]
    assert aged.header_index < min(source_rows) and max(source_rows) < aged.end_index
    report("12 sources, one per PMOS, none on NMOS")


def test_gate_sources_default_to_zero(clkinv, clkinv_text):
    first = clkinv.pmos[0].name
    _, sources = netlist.gate_sources(netlist.with_gate_sources(clkinv_text, {first: 0.05}))
    assert len(sources) == 12
    assert sources[f"Vnbti_{first}"][2] == pytest.approx(0.05, abs=1e-12)
    assert [value for name, (_, _, value) in sources.items() if name != f"Vnbti_{first}"] == [0.0] * 11
    report("PMOS without a shift gets 0 V")


@pytest.mark.parametrize("device, value", [("unknown", 0.01), ("nmos", 0.01), ("pmos", math.nan),
                                           ("pmos", math.inf), ("pmos", -math.inf)])
def test_bad_shifts_raise(clkinv_text, clkinv, device, value):
    names = {"unknown": "X99", "nmos": nmos_of(clkinv)[0].name, "pmos": clkinv.pmos[0].name}
    with pytest.raises(NetlistError):
        netlist.with_gate_sources(clkinv_text, {names[device]: value})
    report(f"shift {value} on {device} device {names[device]} raises")


# Structure check

def test_structure_of_correct_netlist(aged_text, clkinv_text, shifts):
    assert netlist.check_structure(aged_text, clkinv_text, shifts) == []
    report("correct aged netlist: no problem")


@pytest.mark.parametrize("offset, problems", [(1.1e-9, 1), (-1.1e-9, 1), (0.9e-9, 0), (-0.9e-9, 0)])
def test_structure_value_tolerance(clkinv, aged_text, clkinv_text, shifts, offset, problems):
    device = clkinv.pmos[0]
    value = f"{shifts[device.name] + offset:.15e}"
    text = edit_line(aged_text, source_start(device), lambda line: set_field(line, 3, value))
    found = netlist.check_structure(text, clkinv_text, shifts)
    assert len(found) == problems, found
    report(f"source off by {offset:+.2g} V: {len(found)} problem")


def test_structure_source_on_nmos(clkinv, aged_text, clkinv_text, shifts):
    # Give an NMOS the same edit that a PMOS gets
    device = nmos_of(clkinv)[0]
    source = f"Vnbti_{device.name} G_nbti_{device.name} {device.gate} 5e-2"
    moved = edit_line(aged_text, instance_start(device), lambda line: set_field(line, 2, f"G_nbti_{device.name}"))
    found = netlist.check_structure(moved.replace("\n.ends", f"\n{source}\n.ends"), clkinv_text, shifts)
    assert any(f"Vnbti_{device.name}" in problem and "no PMOS" in problem for problem in found), found
    assert any(problem.startswith(f"{device.name}:") and "terminals changed" in problem for problem in found), found

    # The source alone, with the NMOS gate left where it was
    found = netlist.check_structure(aged_text.replace("\n.ends", f"\n{source}\n.ends"), clkinv_text, shifts)
    assert found == [f"Vnbti_{device.name}: source on no PMOS"], found
    report(f"source on NMOS {device.name}: found, with and without the gate moved")


def test_structure_pmos_without_source(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[3]
    found = netlist.check_structure(drop_line(aged_text, source_start(device)), clkinv_text, shifts)
    assert found == [f"{device.name}: no gate-series source"], found
    report(f"PMOS {device.name} without its source: found")


def test_structure_swapped_source_nodes(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[4]

    def swap(line):
        name, plus, minus, value = line.split()
        return " ".join([name, minus, plus, value])

    found = netlist.check_structure(edit_line(aged_text, source_start(device), swap), clkinv_text, shifts)
    assert len(found) == 1 and f"Vnbti_{device.name}" in found[0], found
    report(f"swapped source nodes on {device.name}: found")


def test_structure_pmos_gate_not_moved(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[5]
    text = edit_line(aged_text, instance_start(device), lambda line: set_field(line, 2, device.gate))
    found = netlist.check_structure(text, clkinv_text, shifts)
    assert any(problem.startswith(f"{device.name}: gate") for problem in found), found
    report(f"PMOS {device.name} gate left on {device.gate}: found")


def test_structure_nmos_terminals_changed(clkinv, aged_text, clkinv_text, shifts):
    device = nmos_of(clkinv)[1]
    text = edit_line(aged_text, instance_start(device), lambda line: set_field(line, 1, device.source))
    found = netlist.check_structure(text, clkinv_text, shifts)
    assert found == [f"{device.name}: terminals changed on a device that is no PMOS"], found
    report(f"NMOS {device.name} drain moved: found")


@pytest.mark.parametrize("terminal, role", [(1, "source"), (3, "drain"), (4, "drain")])
def test_structure_pmos_terminals_changed(clkinv, aged_text, clkinv_text, shifts, terminal, role):
    device = clkinv.pmos[1]
    node = getattr(device, role)
    text = edit_line(aged_text, instance_start(device), lambda line: set_field(line, terminal, node))
    assert text != aged_text
    found = netlist.check_structure(text, clkinv_text, shifts)
    assert any(problem.startswith(f"{device.name}:") for problem in found), found
    report(f"PMOS {device.name} terminal {terminal} moved to {node}: found")


def test_structure_device_added(clkinv, aged_text, clkinv_text, shifts):
    device = nmos_of(clkinv)[0]
    extra = f"Xextra {' '.join(device.nodes)} {device.model} w=0.42 l=0.15"
    found = netlist.check_structure(aged_text.replace("\n.ends", f"\n{extra}\n.ends"), clkinv_text, shifts)
    assert found == ["device sets differ between the fresh and aged netlists"], found
    report("added device: found")


def test_structure_second_source_on_pmos(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[6]
    line = next(line for line in aged_text.splitlines() if line.startswith(source_start(device)))
    found = netlist.check_structure(aged_text.replace(line, line + "\n" + line), clkinv_text, shifts)
    assert found, f"PMOS {device.name} with two gate-series sources gave no problem"
    report(f"PMOS {device.name} with two sources: found")


def test_structure_shift_not_recorded(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[7]
    fewer = {name: value for name, value in shifts.items() if name != device.name}
    found = netlist.check_structure(aged_text, clkinv_text, fewer)
    assert found == [f"{device.name}: no recorded shift"], found
    report(f"unrecorded shift of {device.name}: found")


def test_structure_garbled_input_raises(clkinv, aged_text, clkinv_text, shifts):
    device = clkinv.pmos[0]
    with pytest.raises(NetlistError):
        netlist.check_structure(drop_line(aged_text, ".ends"), clkinv_text, shifts)
    with pytest.raises(NetlistError):
        netlist.check_structure(aged_text, drop_line(clkinv_text, ".subckt"), shifts)
    text = edit_line(aged_text, source_start(device), lambda line: line + " dc")
    with pytest.raises(NetlistError, match="unreadable source"):
        netlist.check_structure(text, clkinv_text, shifts)
    text = edit_line(aged_text, source_start(device), lambda line: set_field(line, 3, "5e-2.x"))
    with pytest.raises(NetlistError):
        netlist.check_structure(text, clkinv_text, shifts)
    report("garbled aged or fresh netlist raises")

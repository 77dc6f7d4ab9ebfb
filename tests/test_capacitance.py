"""Net capacitance check tests"""

from pathlib import Path

import pytest

from futlib import capacitance, cli, flow
from futlib.capacitance import CapacitanceError

CASES = Path(__file__).parent / "cases" / "capacitance"
CELL = "sky130_fd_sc_hd__clkinv_8"
FEMTO = 1e-15

# Every capacitor line of clkinv_8_rc.sp with Y at one end, in fF
CLKINV_Y_LINES = {"VGND Y": 0.56763, "VPB Y": 0.02868, "VPWR Y": 1.08213, "A Y": 1.25589, "VNB Y": 0.14322}


def netlist(*lines, ports="A Y VGND"):
    # VGND carries a large capacitance to VNB, so the nets under test decide the worst
    return "\n".join([f".subckt case {ports}", *lines, "C99 VGND VNB 1000f", ".ends"]) + "\n"


def c_only(a_fF):
    return netlist(f"C0 A VGND {a_fF}f", "C1 Y VGND 1f")


def rc(a_fF):
    # A resisted into two nodes, its capacitance split between them
    return netlist("R0 A A.n0 12.5", "R1 A.n0 A.t1 40", f"C0 A.n0 VGND {a_fF / 2}f", f"C1 A.t1 VGND {a_fF / 2}f",
                   "C2 Y VGND 1f")


def a_row(rows):
    return next(row for row in rows if row["net"] == "A")


# The clkinv_8 extractions

def test_clkinv_8_y_by_hand():
    print("clkinv_8 Y: the sum of its five capacitor lines, against the check's total")
    text = (CASES / "clkinv_8_rc.sp").read_text()
    for nodes, value in CLKINV_Y_LINES.items():
        assert any(line.split()[1:] == nodes.split() + [f"{value}f"] for line in text.splitlines()), nodes
    by_hand = 0.56763 + 0.02868 + 1.08213 + 1.25589 + 0.14322
    assert by_hand == pytest.approx(3.07755)
    totals = capacitance.net_totals(text)
    assert totals["Y"] == pytest.approx(by_hand * FEMTO, rel=1e-9)
    print(f"Y holds {totals['Y'] / FEMTO:.5f} fF, {by_hand:.5f} fF by hand")


def test_clkinv_8_two_pass_passes():
    print("clkinv_8: two-pass RC extraction against the C-only one")
    record = capacitance.check_cell(CELL, CASES / "clkinv_8_rc.sp", CASES / "clkinv_8_c.sp")
    assert {row["net"] for row in record["nets"]} == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
    assert all(row["passed"] for row in record["nets"])


def test_clkinv_8_one_pass_fails_by_a_factor_of_two():
    print("clkinv_8: the former one-pass extraction counts Y's coupling twice and fails")
    with pytest.raises(CapacitanceError, match=r"Y: RC 6\.01\d* fF, C-only 3\.07755 fF"):
        capacitance.check_cell(CELL, CASES / "clkinv_8_one_pass.sp", CASES / "clkinv_8_c.sp")
    rows = capacitance.compare((CASES / "clkinv_8_one_pass.sp").read_text(), (CASES / "clkinv_8_c.sp").read_text())
    y = next(row for row in rows if row["net"] == "Y")
    assert y["rc_f"] / y["c_f"] == pytest.approx(1.95, abs=0.01)


# Limits

@pytest.mark.parametrize("c_fF, rc_fF, bound_fF, passed", [
    (10, 10.049, 0.05, True), (10, 10.051, 0.05, False),       # relative bound, RC larger
    (10, 9.951, 0.05, True), (10, 9.949, 0.05, False),         # relative bound, RC smaller
    (1, 1.0099, 0.01, True), (1, 1.0101, 0.01, False),         # absolute bound, RC larger
    (1, 0.9901, 0.01, True), (1, 0.9899, 0.01, False),         # absolute bound, RC smaller
])
def test_limits(c_fF, rc_fF, bound_fF, passed):
    print(f"A: C-only {c_fF} fF, RC {rc_fF} fF, bound {bound_fF} fF")
    row = a_row(capacitance.compare(rc(rc_fF), c_only(c_fF)))
    assert row["bound_f"] == pytest.approx(bound_fF * FEMTO)
    assert row["passed"] is passed


def test_failure_names_the_net(tmp_path):
    (tmp_path / "rc.sp").write_text(rc(2))
    (tmp_path / "c.sp").write_text(c_only(1))
    with pytest.raises(CapacitanceError, match=r"1 nets differ .*: A: RC 2\.00000 fF, C-only 1\.00000 fF"):
        capacitance.check_cell("case", tmp_path / "rc.sp", tmp_path / "c.sp")


def test_worst_in_both_orders():
    print("the worst net is found whichever net comes first")
    first = netlist("C0 A VGND 1.02f", "C1 Y VGND 1.5f")
    second = netlist("C0 A VGND 1.5f", "C1 Y VGND 1.02f")
    reference = netlist("C0 A VGND 1f", "C1 Y VGND 1f")
    assert capacitance.worst(capacitance.compare(first, reference))["net"] == "Y"
    assert capacitance.worst(capacitance.compare(second, reference))["net"] == "A"


def test_capacitor_inside_one_net_is_no_load():
    totals = capacitance.net_totals(netlist("R0 A A.n1 10", "C0 A A.n1 5f", "C1 A VGND 1f"))
    assert totals["A"] == pytest.approx(1 * FEMTO)


# Missing and garbled input

def test_net_missing_from_rc():
    rows = capacitance.compare(netlist("C0 A VGND 1f"), netlist("C0 A VGND 1f", "C1 B VGND 1f"))
    missing = [row for row in rows if not row["passed"]]
    assert [row["net"] for row in missing] == ["B"]
    assert "missing from the RC netlist" in missing[0]["problem"]
    assert capacitance.worst(rows)["net"] == "B"


def test_net_missing_from_c_only():
    rows = capacitance.compare(netlist("C0 A VGND 1f", "C1 B VGND 1f"), netlist("C0 A VGND 1f"))
    assert [row["net"] for row in capacitance.failures(rows)] == ["B"]
    assert "missing from the C-only netlist" in capacitance.failures(rows)[0]["problem"]


@pytest.mark.parametrize("line, message", [
    ("C0 A VGND 1.2xf", "garbled value"),
    ("C0 A VGND", "unparsed capacitor"),
    ("C0 A VGND -1f", "negative value"),
    ("R0 A A.n0", "unparsed resistor"),
    ("R0 A Y 10", "resistor joins nets A and Y"),
    ("L0 A VGND 1n", "unparsed line"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.net_totals(netlist(line))


@pytest.mark.parametrize("text, message", [
    ("C0 A VGND 1f\n", "0 subcircuits"),
    (".subckt case A\nC0 A VGND 1f\n", "no .ends"),
    (netlist("C0 A VGND 1f") + netlist("C0 A VGND 1f"), "2 subcircuits"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.net_totals(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="missing netlist"):
        capacitance.check_cell(CELL, tmp_path / "none.sp", CASES / "clkinv_8_c.sp")
    with pytest.raises(CapacitanceError, match="missing netlist"):
        capacitance.check_cell(CELL, CASES / "clkinv_8_rc.sp", tmp_path / "none.sp")


def test_command_line(tmp_path, capsys):
    print("futlib capacitance: passes on a fresh extraction, fails on a former one-pass netlist and on no layout")
    build = tmp_path / "build"
    assert cli.main(["capacitance", "--cells", "clkinv_8", "--build", str(build)]) == 0
    assert "check passed on 1 cells" in capsys.readouterr().out
    assert (build / flow.KIT / "reports" / f"capacitance_{CELL}.json").is_file()

    (build / flow.KIT / "tt" / f"{CELL}.sp").write_text((CASES / "clkinv_8_one_pass.sp").read_text())
    assert cli.main(["capacitance", "--cells", "clkinv_8", "--build", str(build)]) == 1
    assert "check failed on 1 of 1 cells" in capsys.readouterr().err

    assert cli.main(["capacitance", "--cells", "nokit_1", "--build", str(build)]) == 1
    assert "no layout" in capsys.readouterr().err


# Message figures

@pytest.mark.parametrize("c_fF, rc_fF, text", [
    (10, 10.051, "A: RC 10.05100 fF, C-only 10.00000 fF, +0.05100 fF against a bound of 0.05000 fF"),
    (10, 10.049, "A: RC 10.04900 fF, C-only 10.00000 fF, +0.04900 fF against a bound of 0.05000 fF"),
    (10, 9.949, "A: RC 9.94900 fF, C-only 10.00000 fF, -0.05100 fF against a bound of 0.05000 fF"),
    (1, 1.0101, "A: RC 1.01010 fF, C-only 1.00000 fF, +0.01010 fF against a bound of 0.01000 fF"),
    (1, 0.9901, "A: RC 0.99010 fF, C-only 1.00000 fF, -0.00990 fF against a bound of 0.01000 fF"),
])
def test_description_gives_difference_and_bound(c_fF, rc_fF, text):
    print(f"A: C-only {c_fF} fF, RC {rc_fF} fF, described as {text!r}")
    row = a_row(capacitance.compare(rc(rc_fF), c_only(c_fF)))
    assert capacitance.describe(row) == text


def test_failure_message_gives_difference_and_bound(tmp_path):
    print("a net just past its relative bound is reported with its own difference and bound")
    (tmp_path / "rc.sp").write_text(rc(10.051))
    (tmp_path / "c.sp").write_text(c_only(10))
    with pytest.raises(CapacitanceError) as raised:
        capacitance.check_cell("case", tmp_path / "rc.sp", tmp_path / "c.sp")
    assert str(raised.value) == ("case: 1 nets differ from the C-only extraction: "
                                 "A: RC 10.05100 fF, C-only 10.00000 fF, +0.05100 fF against a bound of 0.05000 fF")

"""Supply resistance study tests"""

import json
import math
from pathlib import Path

import pytest

from futlib import arcs, flow, liberty, montecarlo, supplies
from futlib.arcs import Arc, SideState
from futlib.supplies import StudyError

CLKINV = "sky130_fd_sc_hd__clkinv_8"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
SLEWS = (0.01, 1.5)
LOADS = (0.001, 0.2)


def report(message):
    print(f"[supplies] {message}")


def arc(output="Z", related="A", side=(("TE_B", False),), cell="case_ebufn"):
    return Arc(cell, output, SideState(related, "positive_unate", tuple(side)), "combinational", SLEWS, LOADS, SLEWS, LOADS)


def ebufn_cell(three_state="(TE_B)"):
    pins = [{"name": "A", "direction": "input", "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
            {"name": "TE_B", "direction": "input", "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
            {"name": "Z", "direction": "output", "function": "(A)", "related_power_pin": "VPWR", "related_ground_pin": "VGND"}]
    if three_state is not None:
        pins[2]["three_state"] = three_state
    return {"name": "case_ebufn", "pins": pins, "lef_area": 10.0, "pg_pins": [],
            "arcs": [{"pin": "Z", "related_pin": "A", "timing_type": "combinational"},
                     {"pin": "Z", "related_pin": "TE_B", "timing_type": "three_state_enable"},
                     {"pin": "Z", "related_pin": "TE_B", "timing_type": "three_state_disable"}]}


# Arcs of an enabled output

@pytest.mark.parametrize("order", [1, -1])
def test_enabled_arcs_leave_the_disabled_state_out(order):
    given = [arc(side=(("TE_B", False),)), arc(side=(("TE_B", True),))][::order]
    kept, left = supplies.enabled_arcs(ebufn_cell(), given)
    assert [item.name for item in kept] == ["Z_A_TE_B0"]
    assert left == ["Z_A_TE_B1"]
    report("ebufn-like cell: A to Z kept with TE_B low and left out with TE_B high, in both orders")


def test_enabled_arcs_keep_every_arc_of_a_plain_output():
    given = [arc(side=(("TE_B", True),)), arc(side=(("TE_B", False),))]
    kept, left = supplies.enabled_arcs(ebufn_cell(three_state=None), given)
    assert (len(kept), left) == (2, [])


@pytest.mark.parametrize("three_state, error, message", [
    ("(EN)", StudyError, "reads EN"),
    ("(TE_B) &", arcs.FunctionError, "unexpected"),
    ("(!TE_B) | TE_B", StudyError, "no arc drives an enabled output"),
])
def test_enabled_arcs_refuse(three_state, error, message):
    with pytest.raises(error, match=message):
        supplies.enabled_arcs(ebufn_cell(three_state), [arc()])


def test_unbuilt_arcs_are_named():
    assert supplies.unbuilt_arcs(ebufn_cell()) == ["TE_B to Z three_state_enable", "TE_B to Z three_state_disable"]


# Supply nets of a C-only netlist

NETLIST = """* case
.subckt case_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VGND 1f
.ends
"""


def test_supply_terminals_counted():
    assert supplies.supply_terminals(NETLIST) == {"VPWR": 1, "VGND": 1, "VPB": 1, "VNB": 1}


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("X1 Y A VPWR VPB", "X1 Y A VPWR VPWR"), "VPB have no device terminal"),
    (NETLIST.replace(" VNB VPB VPWR Y", " VPB VPWR Y"), "VNB are not ports"),
    (NETLIST.replace(".ends\n", ""), "has no .ends"),
    ("", "0 subcircuits"),
])
def test_supply_terminals_refuse(text, message):
    with pytest.raises(StudyError, match=message):
        supplies.supply_terminals(text)


# Change of each entry

def points(value, changed=None):
    found = {}
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            found[f"Z_A_TE_B0/{i}/{j}"] = {table: value for table in supplies.TABLE_KINDS}
    if changed:
        key, table, number = changed
        found[key][table] = number
    return found


def test_changes_by_hand():
    rows = supplies.changes([arc()], points(100e-12), points(110e-12, ("Z_A_TE_B0/1/0", "cell_fall", 90e-12)))
    assert len(rows) == 4 * 4
    by_key = {(row["table"], row["slew_ns"], row["load_pf"]): row["change_pct"] for row in rows}
    assert by_key["cell_rise", 0.01, 0.001] == pytest.approx(10.0)
    assert by_key["cell_fall", 1.5, 0.001] == pytest.approx(-10.0)
    report("110 ps against 100 ps is +10%, 90 ps is -10%")


@pytest.mark.parametrize("value, message", [
    (None, "missing at Z_A_TE_B0/0/1"),
    (0.0, "is 0.0"),
    (-1e-12, "is -1e-12"),
    (math.nan, "is nan"),
])
def test_changes_refuse_a_missing_or_unusable_entry(value, message):
    resisted = points(110e-12, ("Z_A_TE_B0/0/1", "rise_transition", value))
    if value is None:
        del resisted["Z_A_TE_B0/0/1"]["rise_transition"]
    with pytest.raises(StudyError, match=message):
        supplies.changes([arc()], points(100e-12), resisted)
    with pytest.raises(StudyError, match="lumped"):
        supplies.changes([arc()], resisted, points(100e-12))


def rows_of(changes):
    return [{"arc": "Z_A", "table": table, "slew_ns": index, "load_pf": 0.0, "change_pct": change}
            for index, change in enumerate(changes) for table in supplies.TABLE_KINDS]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_by_magnitude_in_both_orders(order):
    found = supplies.summary(rows_of([3.0, -12.0, 11.0][::order]))
    for table in supplies.TABLE_KINDS:
        assert found[table]["worst"]["change_pct"] == -12.0
        assert found[table]["median_pct"] == 3.0
        assert found[table]["entries"] == 3
    report("-12% is worse than +11% whichever comes first; median 3%")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_tie_takes_the_first_row(order):
    changes = [5.0, -5.0][::order]
    found = supplies.summary(rows_of(changes))
    assert found["cell_rise"]["worst"]["change_pct"] == changes[0]


def test_summary_refuses_a_missing_table_kind():
    rows = [row for row in rows_of([1.0]) if row["table"] != "fall_transition"]
    with pytest.raises(StudyError, match="no fall_transition"):
        supplies.summary(rows)


# Study libraries

def fake_result(arc_list, value):
    found = {}
    for item in arc_list:
        for i in range(len(item.slews)):
            for j in range(len(item.loads)):
                found[f"{item.name}/{i}/{j}"] = {table: value for table in supplies.TABLE_KINDS}
    found[f"{arc_list[0].name}/0/0"]["charge"] = {"rise": 3.6e-15, "fall": 3.6e-15}
    return {"non_switching": [], "points": found, "transients": len(found), "core_seconds": 1.0}


def test_library_record_writes_unmeasured_input_bare(tmp_path):
    kit_cell = ebufn_cell()
    record = supplies.library_record(kit_cell, [arc()], fake_result([arc()], 1e-10))
    assert [pin["name"] for pin in record["pins"]] == ["A", "TE_B", "Z"]
    assert record["pins"][0]["capacitance"] == pytest.approx(0.002)
    assert record["pins"][1] == {"name": "TE_B", "direction": "input", "related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    assert record["pins"][2]["three_state"] == "(TE_B)"
    header = json.loads((Path(__file__).parent / "cases" / "liberty" / "header.json").read_text())
    text = liberty.write("case_lib", header, [record], ["case"])
    assert 'pin ("TE_B")' in text and 'when : "!TE_B"' in text
    report("TE_B, which no studied arc measures, is written with no capacitance")


# The whole study, with a stand-in for ngspice

def test_study_writes_record_and_libraries(tmp_path, monkeypatch):
    def fake_fresh(kit_cell, netlist, root, header, arc_list):
        value = 110e-12 if "resisted" in str(netlist) else 100e-12
        return {}, fake_result(arc_list, value)

    monkeypatch.setattr(montecarlo, "fresh", fake_fresh)
    record = supplies.study(tmp_path, [CLKINV, EBUFN], 2, "case")
    assert json.loads((tmp_path / "supplies.json").read_text()) == record
    ebufn = record["cells"][EBUFN]
    # futlib.arcs leaves the disabled state out itself, so the study finds none to drop
    assert ebufn["arcs"] == ["Z_A_TE_B0"] and ebufn["disabled_arcs"] == []
    assert ebufn["resisted"] == ["A", "TE_B", "Z", "VGND", "VNB", "VPB", "VPWR"]
    for cell in (CLKINV, EBUFN):
        entry = record["cells"][cell]
        assert entry["grids"] == ["7 x 7"]
        assert set(entry["supply_terminals"]) == {"VPWR", "VGND", "VPB", "VNB"}
        assert all(entry["capacitance"][variant]["failed"] == 0 for variant in supplies.VARIANTS)
        assert entry["changes"]["cell_rise"]["median_pct"] == pytest.approx(10.0)
        assert entry["changes"]["fall_transition"]["entries"] == 49 * len(entry["arcs"])
    for variant in supplies.VARIANTS:
        text = (tmp_path / record["libraries"][variant]).read_text()
        assert "supply resistance study of futlib, not a release library" in text
        assert text.count("cell (") == 2
    assert "on VPWR, VGND, VPB and VNB, internal nets lumped" in (tmp_path / "resisted" / "lib" / "tt" /
                                                        f"{supplies.library_name('resisted')}.lib").read_text()
    report(f"study of clkinv_8 and ebufn_4 on stand-in results: {record['cost']['total_core_seconds']:.1f} core-seconds")


def test_command_refuses_bad_jobs_before_work(tmp_path, capsys):
    assert supplies.main(["--out", str(tmp_path / "study"), "--cells", "clkinv_8", "--jobs", "0"]) == 1
    assert "jobs must be" in capsys.readouterr().err
    assert not (tmp_path / "study").exists()


def test_command_refuses_a_repeated_cell(tmp_path):
    with pytest.raises(SystemExit):
        supplies.main(["--out", str(tmp_path / "study"), "--cells", "clkinv_8", "sky130_fd_sc_hd__clkinv_8"])


def test_library_name_of_each_variant():
    names = [supplies.library_name(variant) for variant in supplies.VARIANTS]
    report(f"library names {names}")
    for variant, name in zip(supplies.VARIANTS, names):
        assert name == f"{flow.KIT_LIBRARY}_supplies_{variant}"
    assert len(set(names)) == len(supplies.VARIANTS)

"""Committed grid tests"""

import json
from pathlib import Path

import pytest

from futlib import extract, flow, gridstore
from futlib.gridstore import GridError

CELL = "sky130_fd_sc_hd__case_1"
COMMITTED = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__mux2i_2"]
NETLIST = """* case
.subckt sky130_fd_sc_hd__case_1 A VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t0 10
C0 Y VGND 1f
C1 A VPWR 2f
.ends
"""
GROUPS = [{"kit_slews": [0.01, 0.1], "kit_loads": [0.001, 0.01], "slews": [0.01, 0.05, 0.1], "loads": [0.001, 0.01]}]


def committed(tmp_path, text=NETLIST):
    return gridstore.write(CELL, text, GROUPS, {"strong": {"p": 0.01}}, tmp_path)


def test_hash_ignores_capacitor_order_and_names():
    swapped = NETLIST.replace("C0 Y VGND 1f\nC1 A VPWR 2f", "C0 A VPWR 2f\nC1 Y VGND 1f")
    comment = NETLIST.replace("* case", "* another title")
    assert gridstore.netlist_hash(swapped) == gridstore.netlist_hash(NETLIST) == gridstore.netlist_hash(comment)


@pytest.mark.parametrize("old, new", [
    ("C0 Y VGND 1f", "C0 Y VGND 1.01f"),
    ("R0 A A.t0 10", "R0 A A.t0 11"),
    ("A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A"),
    ("w=0.42", "w=0.65"),
])
def test_hash_sees_a_changed_element(old, new):
    assert gridstore.netlist_hash(NETLIST.replace(old, new)) != gridstore.netlist_hash(NETLIST)


def test_round_trip(tmp_path):
    path = committed(tmp_path)
    record = gridstore.load(CELL, NETLIST, tmp_path)
    assert record["groups"] == GROUPS
    assert record["generator"] == gridstore.GENERATOR
    assert json.loads(path.read_text())["strong"] == {"p": 0.01}


def test_grid_of_another_netlist_stops_naming_the_cell(tmp_path):
    committed(tmp_path)
    with pytest.raises(GridError, match=f"{CELL}: the committed grid .* was made from another netlist"):
        gridstore.load(CELL, NETLIST.replace("2f", "2.5f"), tmp_path)


def test_missing_grid_names_the_cell(tmp_path):
    with pytest.raises(GridError, match=f"{CELL}: no committed grid"):
        gridstore.load(CELL, NETLIST, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("{", "not readable JSON"),
    (json.dumps({"cell": CELL, "generator": "x", "groups": []}), "has no netlist_hash"),
    (json.dumps({"cell": "sky130_fd_sc_hd__other_1", "generator": "x", "netlist_hash": "0", "groups": []}),
     "holds the grid of sky130_fd_sc_hd__other_1"),
])
def test_garbled_grid_fails(tmp_path, text, message):
    gridstore.path_of(CELL, tmp_path).write_text(text)
    with pytest.raises(GridError, match=message):
        gridstore.load(CELL, NETLIST, tmp_path)


def test_garbled_netlist_fails():
    with pytest.raises(GridError, match="cannot hash"):
        gridstore.netlist_hash(NETLIST.replace(".ends\n", ""))


@pytest.mark.parametrize("cell", COMMITTED)
def test_committed_grid_matches_this_extraction(cell, tmp_path):
    print(f"extracting {cell} and checking its committed grid")
    path = extract.extract_cell(cell, tmp_path / "rc", tmp_path / "work")
    record = gridstore.load(cell, path.read_text())
    for group in record["groups"]:
        assert set(group["kit_slews"]) <= set(group["slews"]) and set(group["kit_loads"]) <= set(group["loads"])
        print(f"{cell}: {len(group['slews'])} x {len(group['loads'])}")


def test_build_stops_on_a_grid_of_another_netlist(tmp_path):
    committed(tmp_path / "grids")
    build = flow.Build(tmp_path / "build", grid_dir=tmp_path / "grids")
    build.fresh_netlist(CELL).parent.mkdir(parents=True)
    build.fresh_netlist(CELL).write_text(NETLIST.replace("1f", "1.5f"))
    with pytest.raises(flow.FlowError, match=f"{CELL}: the committed grid"):
        build.arcs(CELL)


def test_header_names_the_strongly_aged_netlist_of_each_grid():
    strong = {"p": 0.01, "age_years": 16.0, "eta_years": 10.0, "beta": 2.0}
    grids = {"sky130_fd_sc_hd__clkinv_8": {"strong": strong}, "sky130_fd_sc_hd__a2bb2o_1": {"strong": strong},
             "sky130_fd_sc_hd__mux2i_2": {"strong": dict(strong, beta=1.5)}}
    lines = flow.grid_lines(grids)
    assert "p = 0.01 and 16 years (eta = 10 years, beta = 2): clkinv_8, a2bb2o_1," in lines
    assert "p = 0.01 and 16 years (eta = 10 years, beta = 1.5): mux2i_2," in lines
    assert not any("points an axis" in line for line in lines)


def test_header_names_the_cap_of_each_grid():
    strong = {"p": 0.01, "age_years": 16.0, "eta_years": 10.0, "beta": 2.0}
    grids = {"sky130_fd_sc_hd__clkinv_8": {"strong": strong, "limits": {"max_index": 16}},
             "sky130_fd_sc_hd__a2bb2o_1": {"strong": strong, "limits": {"max_index": 12}}}
    lines = flow.grid_lines(grids)
    assert lines[-2].endswith("furthest past that bound first, up to 12 or 16 points an axis,")

"""Playback gate tests"""

import copy
import json
import math
from pathlib import Path

import pytest

from futlib import arcs, kit, montecarlo, netlist, playback, spice
from futlib import liberty as futlib_liberty
from futlib.playback import PlaybackError

CASES = Path(__file__).parent / "cases"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.001, 0.01, 0.1]

# Corners all differ, so a transposed or misread table shows
VALUES = {
    "cell_rise": [[0.020, 0.045, 0.300], [0.050, 0.080, 0.360], [0.210, 0.260, 0.520]],
    "rise_transition": [[0.015, 0.050, 0.400], [0.060, 0.090, 0.420], [0.250, 0.270, 0.600]],
    "cell_fall": [[0.016, 0.033, 0.205], [0.052, 0.071, 0.262], [0.190, 0.230, 0.410]],
    "fall_transition": [[0.012, 0.037, 0.280], [0.096, 0.108, 0.301], [0.200, 0.215, 0.450]],
}


def report(message):
    print(f"[playback] {message}")


def inverter_arc():
    state = arcs.sensitising_states("!A", "A", ["A"])[0]
    return arcs.Arc("case_inv", "Y", state, "combinational", tuple(SLEWS), tuple(LOADS))


def case_cell(values=VALUES, sense="negative_unate", when=None, extra=False):
    timing = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": sense, "when": when,
              "tables": {name: {"index_1": SLEWS, "index_2": LOADS, "values": copy.deepcopy(rows)} for name, rows in values.items()}}
    cell = {
        "name": "case_inv", "area": 3.75, "cell_footprint": "case_inv",
        "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                    {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}],
        "pins": [{"name": "A", "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002,
                  "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
                 {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.1,
                  "related_power_pin": "VPWR", "related_ground_pin": "VGND"}],
        "arcs": [timing],
    }
    if extra:
        cell["arcs"].append(dict(copy.deepcopy(timing), when="B"))
    return cell


def write_case(tmp_path, **options):
    header = json.loads((CASES / "liberty" / "header.json").read_text())
    path = tmp_path / "case.lib"
    path.write_text(futlib_liberty.write("case_lib", header, [case_cell(**options)], ["playback case"]))
    return path


def measured_at(points, arc, scale=1.0):
    """Entries that equal the library's own lookup, times scale."""
    entries = {}
    for slew, load in points:
        key = f"{arc.name}/s{slew:.6e}/l{load:.6e}"
        entries[key] = {name: scale * playback.library_value(
            (SLEWS, LOADS, VALUES[name]), name, slew, load) * 1e-9 for name in VALUES}
    return entries


# Unseen points

def test_unseen_points_are_off_grid_and_off_midpoints():
    report("two points in every grid cell, none on a grid line or a midpoint")
    points = playback.unseen_points(SLEWS, LOADS)
    assert len(points) == 2 * (len(SLEWS) - 1) * (len(LOADS) - 1)
    def has(slew, load):
        return any(abs(slew - a) < 1e-12 and abs(load - b) < 1e-12 for a, b in points)

    assert has(0.01 + 0.25 * 0.09, 0.001 + 0.7 * 0.009)
    assert has(0.01 + 0.7 * 0.09, 0.001 + 0.25 * 0.009)
    assert has(0.1 + 0.7 * 1.4, 0.01 + 0.25 * 0.09)
    last = [(slew, load) for slew, load in points if slew > SLEWS[-2] and load > LOADS[-2]]
    assert len(last) == 2
    midpoints = {(a + b) / 2 for a, b in zip(SLEWS, SLEWS[1:])} | {(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])}
    for slew, load in points:
        assert slew not in SLEWS and load not in LOADS
        assert all(abs(slew - mid) > 1e-12 and abs(load - mid) > 1e-12 for mid in midpoints)


def test_unseen_points_need_two_grid_points():
    report("a one-point axis can't be played back")
    with pytest.raises(PlaybackError):
        playback.unseen_points([0.1], LOADS)
    with pytest.raises(PlaybackError):
        playback.unseen_points(SLEWS, [])


# Bound

def test_bound_just_past_relative_limit():
    report("5% of the simulated value where that exceeds 2 ps")
    arc = inverter_arc()
    assert playback.judge("c", arc, "cell_rise", 0.1, 0.01, 0.10499, 0.1)["verdict"] == "pass"
    assert playback.judge("c", arc, "cell_rise", 0.1, 0.01, 0.10501, 0.1)["verdict"] == "miss"
    assert playback.judge("c", arc, "cell_rise", 0.1, 0.01, 0.09501, 0.1)["verdict"] == "pass"
    assert playback.judge("c", arc, "cell_rise", 0.1, 0.01, 0.09499, 0.1)["verdict"] == "miss"


def test_bound_just_past_absolute_limit():
    report("2 ps where 5% is smaller, negative delays included")
    arc = inverter_arc()
    assert playback.judge("c", arc, "cell_fall", 0.1, 0.01, 0.01199, 0.010)["verdict"] == "pass"
    assert playback.judge("c", arc, "cell_fall", 0.1, 0.01, 0.01201, 0.010)["verdict"] == "miss"
    assert playback.judge("c", arc, "cell_fall", 1.5, 0.001, -0.00801, -0.010)["verdict"] == "pass"
    assert playback.judge("c", arc, "cell_fall", 1.5, 0.001, -0.00799, -0.010)["verdict"] == "miss"
    assert playback.judge("c", arc, "cell_fall", 0.1, 0.01, 0.01201, 0.010)["error_ps"] == pytest.approx(2.01)


def test_non_finite_value_fails():
    report("a NaN from the library or from ngspice fails")
    with pytest.raises(PlaybackError):
        playback.judge("c", inverter_arc(), "cell_rise", 0.1, 0.01, math.nan, 0.1)
    with pytest.raises(PlaybackError):
        playback.judge("c", inverter_arc(), "cell_rise", 0.1, 0.01, 0.1, math.inf)


def test_worst_in_both_orders():
    report("the worst row wins whichever comes first")
    arc = inverter_arc()
    small = playback.judge("c", arc, "cell_rise", 0.1, 0.01, 0.101, 0.1)
    large = playback.judge("c", arc, "cell_fall", 0.1, 0.01, 0.103, 0.1)
    assert playback.worst([small, large])["table"] == "cell_fall"
    assert playback.worst([large, small])["table"] == "cell_fall"
    with pytest.raises(PlaybackError):
        playback.worst([])


# Library lookup

def test_transition_clipped_delay_not():
    report("a negative transition lookup reads as zero, as OpenSTA clips it; a delay stays negative")
    table = ([0.1, 1.0], [0.01, 0.1], [[0.01, 0.02], [-0.05, 0.03]])
    assert playback.library_value(table, "rise_transition", 1.0, 0.01) == 0.0
    assert playback.library_value(table, "cell_rise", 1.0, 0.01) == pytest.approx(-0.05)


def test_written_library_agrees_with_itself(tmp_path):
    report("entries equal to the lookup pass; 6% slower entries miss everywhere")
    arc = inverter_arc()
    written = playback.library_arcs(write_case(tmp_path), "case_inv")
    points = {arc.name: playback.unseen_points(SLEWS, LOADS)}
    rows = playback.compare("case_inv", [arc], written, measured_at(points[arc.name], arc), points)
    assert len(rows) == 4 * len(points[arc.name]) and not playback.misses(rows)
    slow = playback.compare("case_inv", [arc], written, measured_at(points[arc.name], arc, 1.06), points)
    assert len(playback.misses(slow)) > 0
    worst = playback.worst(slow)
    assert worst["error_pct"] < 0 and worst["verdict"] == "miss"


def test_missing_point_and_table_fail(tmp_path):
    report("a point or table that was not measured fails")
    arc = inverter_arc()
    written = playback.library_arcs(write_case(tmp_path), "case_inv")
    points = {arc.name: playback.unseen_points(SLEWS, LOADS)}
    measured = measured_at(points[arc.name], arc)
    first = next(iter(measured))
    with pytest.raises(PlaybackError, match="not measured"):
        playback.compare("case_inv", [arc], written, {key: value for key, value in measured.items() if key != first}, points)
    del measured[first]["fall_transition"]
    measured_full = measured_at(points[arc.name], arc)
    measured_full[first] = measured[first] if first in measured else {"cell_rise": 1e-10}
    with pytest.raises(PlaybackError, match="has no"):
        playback.compare("case_inv", [arc], written, measured_full, points)


def test_arc_set_must_match(tmp_path):
    report("an arc missing from the library, an extra arc and a wrong sense fail")
    arc = inverter_arc()
    points = {arc.name: playback.unseen_points(SLEWS, LOADS)}
    measured = measured_at(points[arc.name], arc)
    extra = playback.library_arcs(write_case(tmp_path, extra=True), "case_inv")
    with pytest.raises(PlaybackError, match="did not measure"):
        playback.compare("case_inv", [arc], extra, measured, points)
    (tmp_path / "other").mkdir()
    wrong_sense = playback.library_arcs(write_case(tmp_path / "other", sense="positive_unate"), "case_inv")
    with pytest.raises(PlaybackError, match="written as positive_unate"):
        playback.compare("case_inv", [arc], wrong_sense, measured, points)
    with pytest.raises(PlaybackError, match="no arc"):
        playback.compare("case_inv", [arc], {}, measured, points)


def test_missing_or_garbled_library_fails(tmp_path):
    report("a missing library, an unreadable one and a missing cell fail")
    with pytest.raises(PlaybackError, match="missing"):
        playback.library_arcs(tmp_path / "none.lib", "case_inv")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (case_lib) { cell (case_inv) { pin (Y) { timing ( {")
    with pytest.raises(PlaybackError, match="can't be parsed"):
        playback.library_arcs(garbled, "case_inv")
    with pytest.raises(PlaybackError, match="0 cells"):
        playback.library_arcs(write_case(tmp_path), "case_buf")


# Playback netlist

NETLIST = """* case cell
.subckt case_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 Y.t1 A.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
R0 Y Y.t1 10
.ends
"""


def test_playback_source_raises_each_gate():
    report("each shifted PMOS gate is fed through its own source of the shift, NMOS untouched")
    text = playback.aged_netlist(NETLIST, {"X0": 0.0761, "X2": 0.0012})
    lines = text.splitlines()
    assert "X0 Y pb_gate_X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15" in lines
    assert "Vpb_X0 pb_gate_X0 A DC 7.610000000e-02" in lines
    assert "Vpb_X2 pb_gate_X2 A.t2 DC 1.200000000e-03" in lines
    assert "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15" in lines
    assert not any(line.startswith("Vpb_X1") for line in lines)
    unshifted = playback.aged_netlist(NETLIST, {"X0": 0.0761, "X2": 0.0})
    assert "X2 Y.t1 A.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15" in unshifted.splitlines()
    assert not any(line.startswith("Vpb_X2") for line in unshifted.splitlines())


@pytest.mark.parametrize("shifts, named", [({"X0": 0.0761}, "X2"), ({"X2": 0.0}, "X0"), ({}, "X0, X2")])
def test_playback_source_needs_every_pmos(shifts, named):
    with pytest.raises(PlaybackError, match=f"no shift recorded for PMOS {named} of case_inv"):
        playback.aged_netlist(NETLIST, shifts)
    report(f"shifts {shifts} raise, naming {named}")


def test_fresh_playback_adds_no_source():
    text = playback.aged_netlist(NETLIST, None)
    assert text.splitlines() == NETLIST.splitlines()
    assert "Vpb_" not in text and "pb_gate_" not in text
    report("fresh playback keeps the netlist as extracted")


def test_playback_source_refuses_bad_shifts():
    report("a shift on an NMOS, a negative shift and a NaN fail")
    with pytest.raises(PlaybackError, match="no PMOS"):
        playback.aged_netlist(NETLIST, {"X1": 0.05})
    with pytest.raises(PlaybackError, match="shift of X0"):
        playback.aged_netlist(NETLIST, {"X0": -0.05, "X2": 0.0})
    with pytest.raises(PlaybackError, match="shift of X0"):
        playback.aged_netlist(NETLIST, {"X0": math.nan, "X2": 0.0})


def test_playback_source_matches_characterisation_source(tmp_path):
    """One clkinv_8 point through both edits: the same delays, and slower than fresh."""
    report("second simulation: playback's source against characterisation's on clkinv_8")
    cell = "sky130_fd_sc_hd__clkinv_8"
    kit.write_kit(tmp_path / "kit", [cell])
    record = json.loads((tmp_path / "kit" / "cells" / f"{cell}.json").read_text())
    kit_netlist = Path(spice.pdk_root()) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = kit_netlist.read_text()
    start = text.index(f".subckt {cell} ")
    cell_text = text[start:text.index(".ends", start) + len(".ends")] + "\n"
    pmos = [device.name for device in netlist.parse(cell_text).pmos]
    shifts = {name: 0.05 + 0.01 * index for index, name in enumerate(pmos)}

    arc = arcs.combinational_arcs(record)[0]
    limits = montecarlo.thresholds(json.loads((tmp_path / "kit" / "header.json").read_text()))
    points = [(arc, "mid", 0.12e-9, 0.02e-12)]
    delays = {}
    for label, body in (("fresh", cell_text), ("playback", playback.aged_netlist(cell_text, shifts)),
                        ("characterisation", netlist.with_gate_sources(cell_text, shifts))):
        path = tmp_path / f"{label}.sp"
        path.write_text(body)
        result = montecarlo.characterise(record, path, tmp_path / label, points, limits, label=label)
        delays[label] = result["points"]["mid"]
        report(f"{label}: cell_rise {delays[label]['cell_rise'] * 1e12:.3f} ps, cell_fall {delays[label]['cell_fall'] * 1e12:.3f} ps")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert delays["playback"][table] == pytest.approx(delays["characterisation"][table], rel=1e-6)
    assert delays["playback"]["cell_rise"] > 1.02 * delays["fresh"]["cell_rise"]


# Plans from the library's lookup

LIMITS = {"lower": 0.2, "upper": 0.8, "input": 0.5, "output": 0.5, "derate": 1.0}


def planned(tmp_path, values=VALUES, point=(0.5, 0.05)):
    arc = inverter_arc()
    written = playback.library_arcs(write_case(tmp_path, values=values), "case_inv")
    return playback.library_plans("case_inv", [arc], written, {arc.name: [point]}, LIMITS)


def test_plan_from_library_lookup(tmp_path):
    # The inverter takes the input's rise first, so its first window holds cell_fall and fall_transition
    slew, load = 0.5, 0.05
    plan = next(iter(planned(tmp_path, point=(slew, load)).values()))
    looked = {name: playback.lookup.interpolate(SLEWS, LOADS, rows, slew, load) * 1e-9 for name, rows in VALUES.items()}
    half_ramp = slew * 1e-9 / 0.6 / 2
    first = 1.5 * (half_ramp + looked["cell_fall"] + montecarlo.SETTLE_TRANSITIONS * looked["fall_transition"])
    second = 1.5 * (half_ramp + looked["cell_rise"] + looked["rise_transition"])
    report(f"plan at {slew} ns, {load} pF: windows {(plan['t_second'] - plan['t0']) * 1e12:.1f} and "
           f"{(plan['tstop'] - plan['t_second']) * 1e12:.1f} ps, by hand {first * 1e12:.1f} and {second * 1e12:.1f} ps")
    assert plan["t_second"] - plan["t0"] == pytest.approx(first, rel=1e-9)
    assert plan["tstop"] - plan["t_second"] == pytest.approx(second, rel=1e-9)
    assert plan["tmax"] == pytest.approx(montecarlo.STEP_FRACTION * min(looked["fall_transition"], looked["rise_transition"]))


def test_plan_refuses_a_transition_that_is_not_positive(tmp_path):
    values = copy.deepcopy(VALUES)
    values["rise_transition"] = [[-0.5, -0.5, -0.5]] * 3
    with pytest.raises(PlaybackError, match="rise_transition .* which plans no window"):
        planned(tmp_path, values=values)
    report("a library with a negative rise_transition plans no playback window")


def test_plan_refuses_a_missing_arc(tmp_path):
    arc = arcs.Arc("case_inv", "Y", arcs.SideState("A", "negative_unate", (("B", True),)), "combinational",
                   tuple(SLEWS), tuple(LOADS))
    written = playback.library_arcs(write_case(tmp_path), "case_inv")
    with pytest.raises(PlaybackError, match="has no arc"):
        playback.library_plans("case_inv", [arc], written, {arc.name: [(0.5, 0.05)]}, LIMITS)
    report("an arc the library lacks plans nothing")

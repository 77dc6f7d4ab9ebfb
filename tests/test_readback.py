"""Read-back check tests"""

import copy
import json
import math
import re
from pathlib import Path

import pytest

from futlib import kit, liberty, netlist, readback, tables
from futlib.arcs import Arc, SideState
from futlib.readback import ReadbackError

CASES = Path(__file__).parent / "cases" / "readback"
CELL = "case_nand2"
EBUFN = "case_ebufn"
PS = 1e-12
VDD = 1.8
COUNT = 100
DEVICES = ("XP1", "XP2", "XP3", "XP4", "XP5")
STRESS_YEARS = (8.0, 8.0, 8.0, 8.0, 0.0)
RANKING = ((0, 0), (0, 2), (1, 0), (1, 2), (0, 1))
GROUP_TABLES = {"Y A rise": ("cell_rise", "rise_transition"), "Y A fall": ("cell_fall", "fall_transition")}
FALL_STRIDE = 37

# Push-out of each edge's tables, on both arcs, in accuracy bounds per volt of
# shift. In "rise alone" XP1 correlates fully with Y rise, which it alone
# drives, but moves Y fall eight times harder; "fall alone" is the same case
# mirrored.
WEIGHTS = {
    "split": {"Y A rise": {"XP1": 10.0, "XP2": 10.0}, "Y A fall": {"XP3": 10.0, "XP4": 10.0}},
    "rise alone": {"Y A rise": {"XP1": 0.5}, "Y A fall": {"XP1": 4.0, "XP3": 400.0, "XP4": 400.0}},
    "fall alone": {"Y A rise": {"XP3": 4.0, "XP1": 400.0, "XP2": 400.0}, "Y A fall": {"XP3": 0.5}},
    "mirrored": {"Y A rise": {"XP1": 10.0, "XP2": 10.0}, "Y A fall": {"XP1": -10.0, "XP2": -10.0}},
}
SPLIT = {"XP1": "Y A rise", "XP2": "Y A rise", "XP3": "Y A fall", "XP4": "Y A fall", "XP5": None}


def progress(message):
    print(f"[readback] {message}")


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "fresh_tables.json").read_text())


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.liberty_path())


# Made-up cell

def arc_list(case, loads=None):
    slews, loads = tuple(case["slews"]), tuple(loads or case["loads"])
    if case["cell"] == EBUFN:
        return [Arc(EBUFN, "Z", SideState("A", "positive_unate", (("TE_B", False),)), "combinational", slews, loads),
                Arc(EBUFN, "Z", SideState("TE_B", "negative_unate", ()), "three_state_enable", slews, loads,
                    sides=((("A", True),), (("A", False),))),
                Arc(EBUFN, "Z", SideState("TE_B", "positive_unate", ()), "three_state_disable", slews, loads,
                    sides=((("A", False),), (("A", True),)))]
    return [Arc(case["cell"], "Y", SideState("A", "negative_unate", (("B", True),)), "combinational", slews, loads),
            Arc(case["cell"], "Y", SideState("B", "negative_unate", (("A", True),)), "combinational", slews, loads)]


def arc_dicts(arcs):
    return [{"name": arc.name, "pin": arc.output, "related_pin": arc.related_pin, "when": arc.when,
             "rows": len(arc.slews), "columns": len(arc.loads), "timing_type": arc.timing_type,
             "tables": list(arc.tables())} for arc in arcs]


def kit_cell(case):
    pins = [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
            {"name": "Y", "direction": "output", "function": "!(A&B)"}]
    return {"name": case["cell"], "lef_area": 3.75, "cell_footprint": case.get("footprint", "nand2"),
            "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}],
            "pins": case.get("pins", pins)}


def fresh_result(case):
    points = {}
    for name, grids in case["arcs"].items():
        for table, rows in grids.items():
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    points.setdefault(f"{name}/{i}/{j}", {})[table] = value * PS
        charge = case["charge_fc"]
        points[f"{name}/1/1"]["charge"] = {"rise": charge["rise"] * 1e-15, "fall": charge["fall"] * 1e-15}
    for name in case.get("charge_points", []):
        points[f"{name}/0/0"] = {"charge": {"rise": charge["rise"] * 1e-15, "fall": charge["fall"] * 1e-15}}
    return {"points": points, "non_switching": []}


def ranking_keys(case):
    return [f"{name}/{i}/{j}" for name in case["arcs"] for i, j in RANKING]


# Stored samples

def levels(count, order):
    """(rise level, fall level) of each stored sample; both run through 0 .. count - 1."""
    rises = range(count) if order == "ascending" else range(count - 1, -1, -1)
    return [(rise, FALL_STRIDE * rise % count) for rise in rises]


def shift_rows(pairs):
    """Shifts whose pair sums follow the levels; the wiggle keeps the linear model's columns apart."""
    return [{"XP1": 0.040 + 2e-4 * rise + 1e-5 * (13 * rise % 7), "XP2": 0.050 + 1e-4 * rise - 1e-5 * (13 * rise % 7),
             "XP3": 0.045 + 2e-4 * fall + 1e-5 * (11 * fall % 5), "XP4": 0.055 + 1e-4 * fall - 1e-5 * (11 * fall % 5),
             "XP5": 0.0} for rise, fall in pairs]


def at_position(pairs, position):
    """Sample of each group at a 1-based rank, where the weights order samples by level."""
    return {group: next(k for k, pair in enumerate(pairs) if pair[side] == position - 1)
            for side, group in enumerate(GROUP_TABLES)}


def instance_shifts(rows, picks, groups=SPLIT):
    return {device: rows[picks[group]][device] if group else 0.0 for device, group in groups.items()}


def bound(value):
    return max(0.05 * abs(value), 2 * PS)


def aged_result(fresh, weights, shifts, keys):
    """Each entry of a group moved by the group's push-out times the entry's accuracy bound.

    weights may hold an arc's own weights under its name.
    """
    points = {}
    for key in keys:
        entry = copy.deepcopy(fresh["points"][key])
        arc_weights = weights.get(key.rsplit("/", 2)[0], weights)
        for group, names in GROUP_TABLES.items():
            push_out = sum(weight * shifts[device] for device, weight in arc_weights[group].items())
            for name in names:
                if name in entry:
                    entry[name] += push_out * bound(entry[name])
        points[key] = entry
    return {"points": points, "non_switching": []}


def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def write_library(path, case, header, result, arcs=None):
    record = tables.cell_record(kit_cell(case), arcs or arc_list(case), result, VDD)
    path.write_text(liberty.write("case_readback", header, [record], ["read-back test library"]))
    return path


def store(root, case, header, rows, weights, instance, flagged=()):
    """Write a run as the build leaves it: samples, fresh and instance results, netlists and library."""
    cell = case["cell"]
    fresh = fresh_result(case)
    keys = ranking_keys(case)
    for k, shifts in enumerate(rows):
        sample = aged_result(fresh, weights, shifts, keys)
        if k in flagged:
            del sample["points"][keys[0]]["cell_rise"], sample["points"][keys[0]]["rise_transition"]
            sample["non_switching"] = [f"{keys[0]}/rise"]
        write_json(root / "run" / f"s{k:03d}" / "result.json", sample)
    write_json(root / "run" / "shifts.json",
               {"cell": cell, "age_years": 16.0, "eta_years": 10.0, "beta": 2.0, "seed": 1, "samples": len(rows),
                "vtp_nom": 0.83, "devices": list(DEVICES), "stress_time_years": list(STRESS_YEARS),
                "p": [[0.5] * len(DEVICES) for _ in rows], "shifts": rows})
    write_json(root / "fresh" / "result.json", fresh)

    result = aged_result(fresh, weights, instance, fresh["points"])
    write_json(root / "instance" / "result.json", result)
    text = netlist.with_gate_sources((CASES / f"{cell}.sp").read_text(), instance)
    (root / "instance" / f"{cell}.sp").write_text(text)
    (root / "build" / "tt").mkdir(parents=True)
    (root / "build" / "tt" / f"{cell}.sp").write_text(text)
    write_library(root / "case.lib", case, header, result)
    return {"root": root, "run": root / "run", "fresh": root / "fresh", "instance": root / "instance",
            "netlist": root / "build" / "tt" / f"{cell}.sp", "library": root / "case.lib", "rows": rows,
            "result": result, "fresh_result": fresh}


def run(stored, case, percentile, arcs=None, records=None):
    return readback.check(stored["library"], case["cell"], percentile, stored["run"], stored["fresh"], stored["instance"],
                          stored["netlist"], records or arc_dicts(arcs or arc_list(case)))


def groups_of(report):
    return {entry["name"]: entry["group"] for entry in report["devices"]}


def samples_of(report):
    return {entry["name"]: entry["sample"] for entry in report["groups"]}


def both_arcs(picks):
    """The samples of the A groups, which the B groups share because both arcs move alike in bounds."""
    return {**picks, "Y B rise": picks["Y A rise"], "Y B fall": picks["Y A fall"]}


@pytest.fixture
def good(tmp_path, case, header):
    """Ascending samples and the right 99th percentile instance."""
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    return store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, at_position(pairs, 99)))


# Right instances

@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("percentile, position", [(99, 99), (1, 1), (50, 50)])
def test_percentile_instance_passes(tmp_path, case, header, order, percentile, position):
    pairs = levels(COUNT, order)
    rows = shift_rows(pairs)
    picks = at_position(pairs, position)
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, picks))
    report = run(stored, case, percentile)
    progress(f"{order}: p{percentile} takes rise sample {picks['Y A rise']} and fall sample {picks['Y A fall']}")
    assert samples_of(report) == both_arcs(picks)
    assert [entry["rank"] for entry in report["groups"]] == [position] * 4
    assert groups_of(report) == SPLIT
    assert report["moves"] == []
    for entry in report["devices"]:
        assert entry["written"] == pytest.approx(entry["expected"], abs=1e-12)
    json.dumps(report, allow_nan=False)


def test_statistic_and_rank_by_hand(good, case):
    report = run(good, case, 99)
    rise = report["groups"][0]

    # Work the Y A rise statistic of every sample from the stored files
    fresh = json.loads((good["fresh"] / "result.json").read_text())["points"]
    statistics = []
    for k in range(COUNT):
        points = json.loads((good["run"] / f"s{k:03d}" / "result.json").read_text())["points"]
        terms = [(points[key][name] - fresh[key][name]) / max(0.05 * abs(fresh[key][name]), 2e-12)
                 for key in points if key.startswith("Y_A_") for name in ("cell_rise", "rise_transition")]
        assert len(terms) == 10
        statistics.append(sum(terms) / len(terms))

    # Sample 98 has XP1 = 0.0596 V and XP2 = 0.0598 V, so 10 bounds a volt make 1.194
    assert statistics[98] == pytest.approx(1.194, rel=1e-9)
    # Its Y_A_B1/1/0 cell_rise is 12.5 ps fresh, so the 2 ps floor bounds it
    aged = json.loads((good["run"] / "s098" / "result.json").read_text())["points"]["Y_A_B1/1/0"]["cell_rise"]
    assert aged == pytest.approx(12.5e-12 + 1.194 * 2e-12, rel=1e-9)
    # Samples 0 to 97 are faster and ceil(0.99 * 100) = 99
    rank = 1 + sum(1 for k in range(COUNT) if (statistics[k], k) < (statistics[98], 98))
    progress(f"Y A rise: sample 98 at {statistics[98]:.6f} bounds, rank {rank}")
    assert rank == 99
    assert rise["name"] == "Y A rise" and rise["sample"] == 98 and rise["rank"] == rank
    assert rise["statistic"] == pytest.approx(statistics[98], rel=1e-12)
    assert rise["tables"] == ["Y_A_B1 cell_rise", "Y_A_B1 rise_transition"]


# Wrong instances

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_first_percentile_instance_raises(tmp_path, case, header, order):
    pairs = levels(COUNT, order)
    rows = shift_rows(pairs)
    wrong, right = at_position(pairs, 1), at_position(pairs, 99)
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, wrong))
    with pytest.raises(ReadbackError, match="but the 99th percentile gives") as caught:
        run(stored, case, 99)
    progress(f"{order}: {caught.value}")
    written, expected = rows[wrong["Y A rise"]]["XP1"], rows[right["Y A rise"]]["XP1"]
    assert str(caught.value) == (f"{CELL}: XP1 is written with {written:.6g} V, but the 99th percentile gives "
                                 f"{expected:.6g} V (group Y A rise, sample {right['Y A rise']})")


@pytest.mark.parametrize("factor, passes", [(1.2, False), (0.8, True)])
def test_shift_tolerance(tmp_path, case, header, factor, passes):
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    instance = instance_shifts(rows, at_position(pairs, 99))
    instance["XP3"] += factor * (1e-9 + 1e-7 * abs(instance["XP3"]))
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance)
    progress(f"XP3 written {factor} tolerances off")
    if passes:
        run(stored, case, 99)
    else:
        with pytest.raises(ReadbackError, match=r"XP3 is written with .* \(group Y A fall, sample \d+\)"):
            run(stored, case, 99)


# Attribution

def slope_by_hand(rows, device, weights):
    """Least-squares slope of a group's push-out, the weighted sum of shifts, against one device's shift."""
    xs = [row[device] for row in rows]
    ys = [sum(weight * row[name] for name, weight in weights.items()) for row in rows]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("scenario, device, group", [("rise alone", "XP1", "Y A fall"), ("fall alone", "XP3", "Y A rise")])
def test_attribution_follows_slope_not_correlation(tmp_path, case, header, order, scenario, device, group):
    pairs = levels(COUNT, order)
    rows = shift_rows(pairs)
    picks = at_position(pairs, 99)
    weights = WEIGHTS[scenario]
    attribution, slopes = {}, {}
    for name, years in zip(DEVICES, STRESS_YEARS):
        slopes[name] = {edge: slope_by_hand(rows, name, weights[edge]) for edge in GROUP_TABLES} if years else {}
        attribution[name] = max(slopes[name], key=lambda edge: abs(slopes[name][edge])) if years else None
    progress(f"{scenario}, {order}: {device} slopes by hand {slopes[device]}, attribution {attribution}")
    assert attribution[device] == group

    stored = store(tmp_path, case, header, rows, weights, instance_shifts(rows, picks, attribution))
    report = run(stored, case, 99)
    entry = next(entry for entry in report["devices"] if entry["name"] == device)
    assert groups_of(report) == attribution
    assert entry["slope"] == pytest.approx(slopes[device][group], rel=1e-6)

    # The correlation's choice gives the wrong shift
    stored = store(tmp_path / "correlation", case, header, rows, weights, instance_shifts(rows, picks))
    with pytest.raises(ReadbackError, match=rf"{device} is written with .* \(group {group}, "):
        run(stored, case, 99)


def test_attribution_tie_goes_to_first_group(tmp_path, case, header):
    # Y fall mirrors Y rise, so every stressed device has slopes of equal magnitude on both
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    picks = {"Y A rise": 98, "Y A fall": 1}
    first = {**SPLIT, "XP3": "Y A rise", "XP4": "Y A rise"}
    stored = store(tmp_path / "first", case, header, rows, WEIGHTS["mirrored"], instance_shifts(rows, picks, first))
    report = run(stored, case, 99)
    progress(f"mirrored groups: devices go to {sorted(set(groups_of(report).values()) - {None})}, samples {samples_of(report)}")
    assert samples_of(report) == both_arcs(picks)
    assert groups_of(report) == first

    last = {device: group and "Y A fall" for device, group in first.items()}
    stored = store(tmp_path / "last", case, header, rows, WEIGHTS["mirrored"], instance_shifts(rows, picks, last))
    with pytest.raises(ReadbackError, match=r"\(group Y A rise, sample 98\)"):
        run(stored, case, 99)


@pytest.mark.parametrize("rise_sample, passes", [(49, True), (50, False)])
def test_rank_tie_goes_to_lower_index(tmp_path, case, header, rise_sample, passes):
    # Sample 50 swaps sample 49's XP1 and XP2, whose equal weights give it the same Y rise statistic
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    rows[50]["XP1"], rows[50]["XP2"] = rows[49]["XP2"], rows[49]["XP1"]
    picks = {"Y A rise": rise_sample, "Y A fall": at_position(pairs, 50)["Y A fall"]}
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, picks))
    progress(f"tie between samples 49 and 50 at p50, instance from sample {rise_sample}")
    if passes:
        report = run(stored, case, 50)
        assert report["groups"][0]["sample"] == 49 and report["groups"][0]["rank"] == 50
    else:
        with pytest.raises(ReadbackError, match=r"\(group Y A rise, sample 49\)"):
            run(stored, case, 50)


@pytest.mark.parametrize("written", [0.0, 1e-3])
def test_unstressed_device(tmp_path, case, header, written):
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    instance = {**instance_shifts(rows, at_position(pairs, 99)), "XP5": written}
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance)
    progress(f"XP5 written with {written} V")
    if written == 0.0:
        entry = run(stored, case, 99)["devices"][4]
        assert entry == {"name": "XP5", "group": None, "sample": None, "expected": 0.0, "written": 0.0, "slope": None}
    else:
        with pytest.raises(ReadbackError, match=r"XP5 is written with 0\.001 V, but .* gives 0 V \(group none, sample none\)"):
            run(stored, case, 99)


def test_non_switching_sample_ranks_slowest(tmp_path, case, header):
    # With sample 10 last in every group, rank 99 falls on level 99 of each
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    picks = at_position(pairs, 100)
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, picks), (10,))
    report = run(stored, case, 99)
    progress(f"non-switching sample 10: p99 takes {samples_of(report)}")
    assert samples_of(report) == both_arcs(picks)
    assert all(math.isfinite(entry["statistic"]) for entry in report["groups"])


def test_quantile_of_non_switching_samples_raises(tmp_path, case, header):
    # Two samples that don't switch at the first point put its 99th percentile among them
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    picks = {"Y A rise": 10, "Y A fall": 10}
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, picks), (10, 20))
    with pytest.raises(ReadbackError, match="99th percentile of cell_rise at Y_A_B1/0/0 is a sample that does not switch"):
        run(stored, case, 99)


def test_degenerate_attribution(tmp_path, case, header):
    pairs = levels(COUNT, "ascending")
    rows = shift_rows(pairs)
    picks = at_position(pairs, 99)
    first = {**SPLIT, "XP3": "Y A rise", "XP4": "Y A rise"}

    # Hold Y fall constant, so its slopes are 0 and every stressed device goes to Y rise
    weights = {"Y A rise": WEIGHTS["split"]["Y A rise"], "Y A fall": {}}
    report = run(store(tmp_path / "flat", case, header, rows, weights, instance_shifts(rows, picks, first)), case, 99)
    progress(f"constant Y fall: groups {groups_of(report)}")
    assert groups_of(report) == first

    # Hold XP2 still, which a stressed device must not be
    still = [{**row, "XP2": 0.05} for row in rows]
    stored = store(tmp_path / "still", case, header, still, WEIGHTS["split"], instance_shifts(still, picks))
    with pytest.raises(ReadbackError, match="XP2 is stressed but its shift does not vary"):
        run(stored, case, 99)

    # Leave two finite samples of four at the median
    few = shift_rows(levels(4, "ascending"))
    stored = store(tmp_path / "few", case, header, few, WEIGHTS["split"], instance_shifts(few, {"Y A rise": 1, "Y A fall": 1}), (2, 3))
    with pytest.raises(ReadbackError, match="2 samples have finite statistics"):
        run(stored, case, 50)


@pytest.mark.parametrize("count, percentile, passes", [(99, 99, False), (99, 1, False), (100, 99, True), (100, 1, True)])
def test_sample_count(tmp_path, case, header, count, percentile, passes):
    pairs = levels(count, "ascending")
    rows = shift_rows(pairs)
    position = math.ceil(percentile * count / 100 - 1e-9)
    stored = store(tmp_path, case, header, rows, WEIGHTS["split"], instance_shifts(rows, at_position(pairs, position)))
    progress(f"{count} samples at p{percentile}")
    if passes:
        run(stored, case, percentile)
    else:
        with pytest.raises(ReadbackError, match="too few"):
            run(stored, case, percentile)


@pytest.mark.parametrize("percentile", [0, 100, -1, 100.5, math.nan])
def test_percentile_outside_open_interval_raises(good, case, percentile):
    with pytest.raises(ReadbackError, match="outside"):
        run(good, case, percentile)


# Library and netlist against the instance

@pytest.mark.parametrize("offset_ns, passes", [(2e-5, False), (1e-6, True)])
def test_library_off_by_one_entry(good, case, header, offset_ns, passes):
    edited = copy.deepcopy(good["result"])
    edited["points"]["Y_B_A1/1/2"]["fall_transition"] += offset_ns * 1e-9
    write_library(good["library"], case, header, edited)
    progress(f"library entry {offset_ns} ns off the instance")
    if passes:
        run(good, case, 99)
    else:
        with pytest.raises(ReadbackError, match="does not hold the instance's tables"):
            run(good, case, 99)


def test_library_of_fresh_tables_raises(good, case, header):
    write_library(good["library"], case, header, good["fresh_result"])
    with pytest.raises(ReadbackError, match="does not hold the instance's tables"):
        run(good, case, 99)


@pytest.mark.parametrize("side", ["library", "check"])
def test_library_with_other_columns_raises(good, case, header, side):
    short_arcs = arc_list(case, loads=case["loads"][:2])
    if side == "library":
        write_library(good["library"], case, header, good["result"], short_arcs)
        short_arcs = None
    with pytest.raises(ReadbackError):
        run(good, case, 99, arcs=short_arcs)


def test_instance_netlist_differs_raises(good, case):
    good["netlist"].write_text(good["netlist"].read_text() + "* edited\n")
    with pytest.raises(ReadbackError, match="differs from the netlist the instance was simulated on"):
        run(good, case, 99)


def drop_source(text):
    return re.sub(r"^Vnbti_XP3 .*\n", "", text, flags=re.MULTILINE)


def add_source(text):
    return text.replace(".ends", "Vnbti_XP9 G_nbti_XP9 A 0.0\n.ends")


def reverse_source(text):
    return re.sub(r"^Vnbti_XP1 (\S+) (\S+)", r"Vnbti_XP1 \2 \1", text, flags=re.MULTILINE)


@pytest.mark.parametrize("edit, message", [(drop_source, "XP3 has no gate-series source"),
                                           (add_source, "Vnbti_XP9 names no device"),
                                           (reverse_source, "Vnbti_XP1 does not drive G_nbti_XP1")])
def test_netlist_sources_must_match_devices(good, case, edit, message):
    text = edit(good["netlist"].read_text())
    for path in (good["netlist"], good["instance"] / f"{CELL}.sp"):
        path.write_text(text)
    with pytest.raises(ReadbackError, match=message):
        run(good, case, 99)


# Missing and garbled inputs

STORED_FILES = {
    "library": lambda stored: stored["library"],
    "shifts": lambda stored: stored["run"] / "shifts.json",
    "sample": lambda stored: stored["run"] / "s042" / "result.json",
    "fresh": lambda stored: stored["fresh"] / "result.json",
    "instance result": lambda stored: stored["instance"] / "result.json",
    "instance netlist": lambda stored: stored["instance"] / f"{CELL}.sp",
    "netlist": lambda stored: stored["netlist"],
}


@pytest.mark.parametrize("which", list(STORED_FILES))
def test_missing_file_raises(good, case, which):
    path = STORED_FILES[which](good)
    path.unlink()
    with pytest.raises(ReadbackError, match="missing") as caught:
        run(good, case, 99)
    progress(f"{which}: {caught.value}")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("which", ["shifts", "sample", "fresh", "instance result"])
def test_garbled_json_raises(good, case, which):
    path = STORED_FILES[which](good)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ReadbackError, match="can't be read"):
        run(good, case, 99)


def edit_record(path, edit):
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record))


EDITS = {
    "ranking point missing": ("sample", lambda record: record["points"].pop("Y_B_A1/1/2"), "other ranking points"),
    "extra point": ("sample", lambda record: record["points"].update({"Y_B_A1/1/1": record["points"]["Y_B_A1/1/2"]}),
                    "other ranking points"),
    "table missing": ("sample", lambda record: record["points"]["Y_A_B1/0/1"].pop("cell_fall"), "has no cell_fall"),
    "sample not finite": ("sample", lambda record: record["points"]["Y_A_B1/0/1"].update(rise_transition=math.nan),
                          "not finite"),
    "no non_switching": ("sample", lambda record: record.pop("non_switching"), "has no non_switching"),
    "fresh entry missing": ("fresh", lambda record: record["points"].pop("Y_A_B1/0/2"), "has no Y_A_B1/0/2"),
    "fresh not finite": ("fresh", lambda record: record["points"]["Y_B_A1/1/0"].update(cell_fall=math.inf), "not finite"),
    "instance not finite": ("instance result", lambda record: record["points"]["Y_B_A1/1/1"].update(cell_rise=math.nan),
                            "not finite"),
    "instance point missing": ("instance result", lambda record: record["points"].pop("Y_B_A1/1/1"), "has no Y_B_A1/1/1"),
    "instance non-switching": ("instance result", lambda record: record.update(non_switching=["Y_A_B1/0/0/rise"]),
                               "did not switch"),
    "shift not finite": ("shifts", lambda record: record["shifts"][7].update(XP2=math.nan), "not finite"),
    "shift missing": ("shifts", lambda record: record["shifts"][7].pop("XP4"), "do not name exactly"),
    "sample count": ("shifts", lambda record: record.update(samples=101), "does not hold 101 samples"),
    "stress list short": ("shifts", lambda record: record["stress_time_years"].pop(), "one entry a device"),
    "other cell": ("shifts", lambda record: record.update(cell="case_nor2"), "belongs to case_nor2"),
}


@pytest.mark.parametrize("how", list(EDITS))
def test_bad_stored_entry_raises(good, case, how):
    which, edit, message = EDITS[how]
    edit_record(STORED_FILES[which](good), edit)
    with pytest.raises(ReadbackError, match=message) as caught:
        run(good, case, 99)
    progress(f"{how}: {caught.value}")


def test_unknown_arc_in_every_sample_raises(good, case):
    for k in range(COUNT):
        edit_record(good["run"] / f"s{k:03d}" / "result.json",
                    lambda record: record["points"].update({"Y_C_A1/0/0": record["points"]["Y_A_B1/0/0"]}))
    with pytest.raises(ReadbackError, match="no point of a listed arc"):
        run(good, case, 99)


def garble(text, how):
    if how == "truncated":
        return text[: len(text) // 2]
    if how == "brace":
        return text.replace("timing () {", "timing () ", 1)
    if how == "cell name":
        return text.replace('cell ("case_nand2")', 'cell ("case_nand3")')
    if how == "no timing":
        return re.sub(r"timing \(\) \{", "timing_off () {", text)
    if how == "table dropped":
        return text.replace("cell_fall (", "cell_fall_off (", 1)
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated", "brace", "cell name", "no timing", "table dropped"])
def test_garbled_library_raises(good, case, how):
    text = good["library"].read_text()
    garbled = garble(text, how)
    assert garbled != text
    good["library"].write_text(garbled)
    with pytest.raises(ReadbackError):
        run(good, case, 99)


@pytest.mark.parametrize("how", ["ragged row", "not a number"])
def test_garbled_values_raise(good, case, how):
    text = good["library"].read_text()
    row = re.compile(r'values \("([^"]+)"').search(text, text.index("cell_rise ("))
    first = row.group(1)
    replacement = ", ".join(first.split(", ")[:-1]) if how == "ragged row" else first.replace(",", ", x", 1)
    good["library"].write_text(text[:row.start(1)] + replacement + text[row.end(1):])
    with pytest.raises((ReadbackError, ValueError)):
        run(good, case, 99)


def test_five_missing_ranking_points_list_four(good, case):
    dropped = ["Y_A_B1/0/0", "Y_A_B1/0/2", "Y_A_B1/1/0", "Y_A_B1/1/2", "Y_B_A1/0/0"]
    edit_record(good["run"] / "s005" / "result.json", lambda record: [record["points"].pop(key) for key in dropped])
    with pytest.raises(ReadbackError, match="other ranking points") as caught:
        run(good, case, 99)
    progress(f"five points dropped: {caught.value}")
    listed = re.search(r"missing \[(.*?)\]", str(caught.value)).group(1).split(", ")
    assert listed == [repr(key) for key in dropped[:4]]


# Repair

# Ten samples worked by hand, as in the percentile tests. Every entry moves alike
# in bounds: rise by 100 XP1, fall by -50 XP1 + 100 XP2. XP2 is uncorrelated with
# XP1, so XP1 goes to rise (sample 8, 0.10 V) and XP2 to fall (sample 1, 0.09 V),
# which leaves the fall entries 3.5 bounds below their 90th percentile. Moving XP2
# to sample 6 (0.125 V) puts them on it. XP3 and XP4 move nothing.
REPAIR_XP1 = [0.02 + 0.01 * k for k in range(10)]
REPAIR_XP2 = [0.07, 0.09, 0.055, 0.03, 0.05, 0.025, 0.125, 0.02, 0.065, 0.08]
REPAIR_WEIGHTS = {"Y A rise": {"XP1": 100.0}, "Y A fall": {"XP1": -50.0, "XP2": 100.0}}


def repair_rows(order):
    indices = list(range(10)) if order == "ascending" else list(range(10))[::-1]
    rows = [{"XP1": REPAIR_XP1[k], "XP2": REPAIR_XP2[k], "XP3": 0.03 + 0.002 * (3 * k % 10),
             "XP4": 0.04 + 0.001 * (7 * k % 10), "XP5": 0.0} for k in indices]
    return rows, indices


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_readback_redoes_the_repair(tmp_path, case, header, order):
    rows, indices = repair_rows(order)
    attribution = {"XP1": "Y A rise", "XP2": "Y A fall", "XP5": None}
    for name in ("XP3", "XP4"):
        slopes = {edge: slope_by_hand(rows, name, REPAIR_WEIGHTS[edge]) for edge in GROUP_TABLES}
        attribution[name] = max(slopes, key=lambda edge: abs(slopes[edge]))
    picks = {"Y A rise": indices.index(8), "Y A fall": indices.index(1)}
    repaired = {**instance_shifts(rows, picks, attribution), "XP2": 0.125}

    report = run(store(tmp_path / "repaired", case, header, rows, REPAIR_WEIGHTS, repaired), case, 90)
    progress(f"{order}: moves {report['moves']}, predicted worst {report['predicted_worst']:.2e} bounds")
    assert samples_of(report) == both_arcs(picks)
    assert report["moves"] == [{"device": "XP2", "from_sample": indices.index(1), "sample": indices.index(6)}]
    assert report["predicted_worst"] == pytest.approx(0.0, abs=1e-6)

    unrepaired = instance_shifts(rows, picks, attribution)
    stored = store(tmp_path / "unrepaired", case, header, rows, REPAIR_WEIGHTS, unrepaired)
    with pytest.raises(ReadbackError, match=rf"XP2 is written with 0.09 V, but the 90th percentile gives 0.125 V "
                                            rf"\(group Y A fall, sample {indices.index(6)}\)"):
        run(stored, case, 90)


@pytest.mark.parametrize("switching, fails", [(5, True), (6, False)])
def test_too_few_switching_samples_for_the_model(tmp_path, case, header, switching, fails):
    """Four stressed devices need six samples that switch everywhere."""
    rows, _ = repair_rows("ascending")
    flagged = tuple(range(switching, 10))
    picks = {"Y A rise": 8, "Y A fall": 1}
    stored = store(tmp_path, case, header, rows, REPAIR_WEIGHTS, instance_shifts(rows, picks, SPLIT), flagged)
    with pytest.raises(ReadbackError) as caught:
        run(stored, case, 10)
    progress(f"{switching} switching: {caught.value}")
    assert ("needs at least 6" in str(caught.value)) == fails


def test_lower_score_ties_within_tolerance():
    tie = readback.TIE

    # Check first figures within the tolerance, decided by the second
    score, best = (0.8 + tie / 2, 2.0), (0.8, 3.0)
    progress(f"first figures {tie / 2:.1e} apart: lower {readback._lower(score, best)}, "
             f"reversed {readback._lower(best, score)}")
    assert readback._lower(score, best)
    assert not readback._lower(best, score)

    # Check first figures clearly apart, decided by the first
    score, best = (0.8, 5.0), (0.8 + 3 * tie, 2.0)
    progress(f"first figures {3 * tie:.1e} apart: lower {readback._lower(score, best)}, "
             f"reversed {readback._lower(best, score)}")
    assert readback._lower(score, best)
    assert not readback._lower(best, score)


# Three-state arcs

ENABLE, DISABLE = "Z TE_B three_state_enable", "Z TE_B three_state_disable"
THREE_STATE_GROUPS = [("Z A rise", ["Z_A_TE_B0"], ("cell_rise", "rise_transition")),
                      ("Z A fall", ["Z_A_TE_B0"], ("cell_fall", "fall_transition")),
                      (f"{ENABLE} rise", ["Z_TE_B_enable"], ("cell_rise", "rise_transition")),
                      (f"{ENABLE} fall", ["Z_TE_B_enable"], ("cell_fall", "fall_transition")),
                      (f"{DISABLE} rise", ["Z_TE_B_disable"], ("cell_rise", "rise_transition")),
                      (f"{DISABLE} fall", ["Z_TE_B_disable"], ("cell_fall", "fall_transition"))]

# Split weights on every arc, but the disable arc's 1 to Z edge leans on XP3, so
# XP3 and XP4 have their largest slope on the disable fall group.
THREE_STATE_WEIGHTS = {**WEIGHTS["split"],
                       "Z_TE_B_disable": {"Y A rise": WEIGHTS["split"]["Y A rise"],
                                          "Y A fall": {"XP3": 40.0, "XP4": 10.0}}}


@pytest.fixture(scope="module")
def three_state_case():
    return json.loads((CASES / "three_state_tables.json").read_text())


def three_state_store(root, case, header, order="ascending", position=99):
    pairs = levels(COUNT, order)
    rows = shift_rows(pairs)
    picks = at_position(pairs, position)
    return store(root, case, header, rows, THREE_STATE_WEIGHTS, instance_shifts(rows, picks)), rows, picks


def disable_record(record):
    return next(arc for arc in record["arcs"] if arc["timing_type"] == "three_state_disable")


def enable_record(record):
    return next(arc for arc in record["arcs"] if arc["timing_type"] == "three_state_enable")


@pytest.mark.parametrize("order", ["kit", "reversed"])
def test_three_state_groups(three_state_case, order):
    arcs = arc_list(three_state_case)
    expected = THREE_STATE_GROUPS
    if order == "reversed":
        arcs = arcs[::-1]
        expected = THREE_STATE_GROUPS[4:] + THREE_STATE_GROUPS[2:4] + THREE_STATE_GROUPS[:2]
    found = readback.arc_groups(arc_dicts(arcs))
    progress(f"{order} arc order: groups {[group['name'] for group in found]}")
    assert [(group["name"], group["arcs"], group["tables"]) for group in found] == expected

    # Check the same names and tables as the reduction's own groups
    assert [(group["name"], group["tables"]) for group in found] == \
        [(group["name"], group["tables"]) for group in tables.groups(arcs)]


def edited_records(records, how):
    disable = next(record for record in records if record["timing_type"] == "three_state_disable")
    if how == "unknown timing type":
        disable["timing_type"] = "setup_rising"
    elif how == "tables as text":
        disable["tables"] = "cell_rise"
    elif how == "unknown table":
        disable["tables"] = ["cell_rise", "cell_rize"]
    elif how == "no tables":
        disable["tables"] = []
    elif how == "table twice":
        disable["tables"] = ["cell_rise", "cell_fall", "cell_rise"]
    elif how == "delays alone":
        disable["tables"] = ["cell_rise", "cell_fall"]
    elif how == "no fall_transition":
        disable["tables"] = ["cell_rise", "rise_transition", "cell_fall"]
    return records


@pytest.mark.parametrize("how, message", [("unknown timing type", "read-back of setup_rising arcs is not built"),
                                          ("tables as text", "not a list of distinct NLDM tables"),
                                          ("unknown table", "not a list of distinct NLDM tables"),
                                          ("no tables", "not a list of distinct NLDM tables"),
                                          ("table twice", "not a list of distinct NLDM tables"),
                                          ("delays alone", r"lists \['cell_fall', 'cell_rise'\], a three_state_disable arc holds"),
                                          ("no fall_transition", r"lists \['cell_fall', 'cell_rise', 'rise_transition'\], "
                                                                 r"a three_state_disable arc holds \['cell_fall', 'cell_rise', "
                                                                 r"'fall_transition', 'rise_transition'\]")])
def test_three_state_arc_records_must_fit(three_state_case, how, message):
    records = edited_records(arc_dicts(arc_list(three_state_case)), how)
    with pytest.raises(ReadbackError, match=message) as caught:
        readback.arc_groups(records)
    progress(f"{how}: {caught.value}")


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_three_state_percentile_instance_passes(tmp_path, three_state_case, header, order):
    stored, rows, picks = three_state_store(tmp_path, three_state_case, header, order)
    groups = [name for name, _, _ in THREE_STATE_GROUPS]
    weights = {name: THREE_STATE_WEIGHTS["Y A rise" if name.endswith("rise") else "Y A fall"] for name in groups}
    weights[f"{DISABLE} fall"] = THREE_STATE_WEIGHTS["Z_TE_B_disable"]["Y A fall"]

    # Attribute by hand; equal slopes go to the first group
    attribution = {}
    for name, years in zip(DEVICES, STRESS_YEARS):
        if not years:
            attribution[name] = None
            continue
        slopes = {group: slope_by_hand(rows, name, weights[group]) for group in groups}
        attribution[name] = max(slopes, key=lambda group: abs(slopes[group]))

    report = run(stored, three_state_case, 99)
    progress(f"{order}: samples {samples_of(report)}, groups {groups_of(report)}")
    assert [entry["name"] for entry in report["groups"]] == groups
    assert samples_of(report) == {name: picks["Y A rise" if name.endswith("rise") else "Y A fall"] for name in groups}
    assert groups_of(report) == attribution
    assert attribution == {"XP1": "Z A rise", "XP2": "Z A rise", "XP3": f"{DISABLE} fall", "XP4": f"{DISABLE} fall",
                           "XP5": None}
    assert report["groups"][4]["tables"] == ["Z_TE_B_disable cell_rise", "Z_TE_B_disable rise_transition"]
    assert report["groups"][5]["tables"] == ["Z_TE_B_disable cell_fall", "Z_TE_B_disable fall_transition"]
    assert report["groups"][2]["tables"] == ["Z_TE_B_enable cell_rise", "Z_TE_B_enable rise_transition"]
    assert report["moves"] == []

    # Check the reduction's own choice on the same stored run
    samples = [json.loads((stored["run"] / f"s{k:03d}" / "result.json").read_text()) for k in range(COUNT)]
    shift_record = json.loads((stored["run"] / "shifts.json").read_text())
    reduced = tables.percentile_groups(tables.groups(arc_list(three_state_case)), stored["fresh_result"]["points"],
                                       samples, shift_record, 0.99)
    assert [(row["name"], row["sample"]) for row in reduced["groups"]] == \
        [(entry["name"], entry["sample"]) for entry in report["groups"]]
    assert {device["name"]: (device["group"], device["shift"]) for device in reduced["devices"]} == \
        {entry["name"]: (entry["group"], entry["expected"]) for entry in report["devices"]}


def test_three_state_first_percentile_instance_raises(tmp_path, three_state_case, header):
    stored, rows, _ = three_state_store(tmp_path, three_state_case, header, position=1)
    with pytest.raises(ReadbackError, match="but the 99th percentile gives") as caught:
        run(stored, three_state_case, 99)
    progress(f"p1 instance at p99: {caught.value}")


def write_edited_library(path, case, header, result, edit):
    record = tables.cell_record(kit_cell(case), arc_list(case), result, VDD)
    edit(record)
    path.write_text(liberty.write("case_readback", header, [record], ["read-back test library"]))


def drop_tables(*names):
    def edit(record):
        for name in names:
            disable_record(record)["tables"].pop(name)
    return edit


ALL_TABLES = r"\['cell_fall', 'cell_rise', 'fall_transition', 'rise_transition'\]"
LIBRARY_EDITS = {
    "disable lacks cell_fall": (drop_tables("cell_fall"),
                                rf"holds \['cell_rise', 'fall_transition', 'rise_transition'\], a three_state_disable arc holds {ALL_TABLES}"),
    "disable lacks fall_transition": (drop_tables("fall_transition"),
                                      rf"holds \['cell_fall', 'cell_rise', 'rise_transition'\], a three_state_disable arc holds {ALL_TABLES}"),
    "disable lacks rise_transition": (drop_tables("rise_transition"),
                                      r"holds \['cell_fall', 'cell_rise', 'fall_transition'\], a three_state_disable arc holds"),
    "disable holds delays alone": (drop_tables("rise_transition", "fall_transition"),
                                   r"holds \['cell_fall', 'cell_rise'\], a three_state_disable arc holds"),
    "enable lacks fall_transition": (lambda record: enable_record(record)["tables"].pop("fall_transition"),
                                     r"a three_state_enable arc holds \['cell_fall', 'cell_rise', 'fall_transition'"),
    "disable written as enable": (lambda record: disable_record(record).update(timing_type="three_state_enable"),
                                  "three_state_enable'\\): written twice"),
}


@pytest.mark.parametrize("how", list(LIBRARY_EDITS))
def test_three_state_library_tables_must_fit(tmp_path, three_state_case, header, how):
    stored, _, _ = three_state_store(tmp_path, three_state_case, header)
    edit, message = LIBRARY_EDITS[how]
    write_edited_library(stored["library"], three_state_case, header, stored["result"], edit)
    with pytest.raises(ReadbackError, match=message) as caught:
        run(stored, three_state_case, 99)
    progress(f"{how}: {caught.value}")


@pytest.mark.parametrize("table", ["cell_fall", "fall_transition"])
@pytest.mark.parametrize("offset_ns, passes", [(2e-5, False), (1e-6, True)])
def test_three_state_library_off_by_one_entry(tmp_path, three_state_case, header, table, offset_ns, passes):
    # The disable fall_transition is 1.52 ns here, so 5e-6 relative allows 7.6 fs
    stored, _, _ = three_state_store(tmp_path, three_state_case, header)
    edited = copy.deepcopy(stored["result"])
    edited["points"]["Z_TE_B_disable/1/2"][table] += offset_ns * 1e-9
    write_library(stored["library"], three_state_case, header, edited)
    progress(f"disable {table} {offset_ns} ns off the instance")
    if passes:
        run(stored, three_state_case, 99)
    else:
        with pytest.raises(ReadbackError, match="does not hold the instance's tables"):
            run(stored, three_state_case, 99)


@pytest.mark.parametrize("indices, message", [((1,), "does not hold the instance's tables"),
                                              ((1, 2), "two arcs are listed as")])
def test_three_state_arc_records_need_their_type(tmp_path, three_state_case, header, indices, message):
    # Without its type an arc is taken to be combinational
    stored, _, _ = three_state_store(tmp_path, three_state_case, header)
    records = arc_dicts(arc_list(three_state_case))
    for index in indices:
        records[index].pop("timing_type")
    with pytest.raises(ReadbackError, match=message) as caught:
        run(stored, three_state_case, 99, records=records)
    progress(f"{[records[index]['name'] for index in indices]} without timing_type: {caught.value}")


@pytest.mark.parametrize("tables, message", [(None, None),
                                             (["fall_transition", "cell_fall", "rise_transition", "cell_rise"], None),
                                             (["cell_rise", "cell_fall"], "Z_TE_B_disable: its record lists"),
                                             (["cell_rise", "rise_transition", "cell_fall"], "Z_TE_B_disable: its record lists")])
def test_three_state_disable_record_tables(tmp_path, three_state_case, header, tables, message):
    # Without its tables a disable arc is taken to hold all four, in any order
    stored, _, _ = three_state_store(tmp_path, three_state_case, header)
    records = arc_dicts(arc_list(three_state_case))
    if tables is None:
        records[2].pop("tables")
    else:
        records[2]["tables"] = tables
    if message is None:
        report = run(stored, three_state_case, 99, records=records)
        progress(f"disable record tables {tables}: groups {[entry['name'] for entry in report['groups']][4:]}")
        assert [entry["tables"] for entry in report["groups"][4:]] == \
            [["Z_TE_B_disable cell_rise", "Z_TE_B_disable rise_transition"],
             ["Z_TE_B_disable cell_fall", "Z_TE_B_disable fall_transition"]]
        return
    with pytest.raises(ReadbackError, match=message) as caught:
        run(stored, three_state_case, 99, records=records)
    progress(f"disable record tables {tables}: {caught.value}")


def test_combinational_records_default_their_fields(good, case):
    records = arc_dicts(arc_list(case))
    for record in records:
        del record["timing_type"], record["tables"]
    report = run(good, case, 99, records=records)
    progress(f"records without timing_type and tables: groups {[entry['name'] for entry in report['groups']]}")
    assert [entry["name"] for entry in report["groups"]] == ["Y A rise", "Y A fall", "Y B rise", "Y B fall"]


THREE_STATE_ENTRY_EDITS = {
    "disable transition missing": ("sample", lambda record: record["points"]["Z_TE_B_disable/1/0"].pop("fall_transition"),
                                   "s042/result.json Z_TE_B_disable/1/0 has no fall_transition"),
    "disable transition not finite": ("sample",
                                      lambda record: record["points"]["Z_TE_B_disable/0/2"].update(rise_transition=math.inf),
                                      "Z_TE_B_disable/0/2 rise_transition is not finite"),
    "fresh disable transition missing": ("fresh",
                                         lambda record: record["points"]["Z_TE_B_disable/1/2"].pop("rise_transition"),
                                         "Z_TE_B_disable/1/2 has no rise_transition"),
    "instance disable transition missing": ("instance result",
                                            lambda record: record["points"]["Z_TE_B_disable/0/1"].pop("fall_transition"),
                                            "Z_TE_B_disable/0/1 has no fall_transition"),
    "enable transition missing": ("sample", lambda record: record["points"]["Z_TE_B_enable/1/0"].pop("rise_transition"),
                                  "has no rise_transition"),
    "disable not finite": ("sample", lambda record: record["points"]["Z_TE_B_disable/0/1"].update(cell_fall=math.nan),
                           "not finite"),
    "fresh disable delay missing": ("fresh", lambda record: record["points"]["Z_TE_B_disable/1/2"].pop("cell_fall"),
                                    "has no cell_fall"),
    "instance disable delay missing": ("instance result",
                                       lambda record: record["points"]["Z_TE_B_disable/1/1"].pop("cell_rise"),
                                       "has no cell_rise"),
}


@pytest.mark.parametrize("how", list(THREE_STATE_ENTRY_EDITS))
def test_three_state_bad_stored_entry_raises(tmp_path, three_state_case, header, how):
    stored, _, _ = three_state_store(tmp_path, three_state_case, header)
    which, edit, message = THREE_STATE_ENTRY_EDITS[how]
    path = {"sample": stored["run"] / "s042" / "result.json", "fresh": stored["fresh"] / "result.json",
            "instance result": stored["instance"] / "result.json"}[which]
    edit_record(path, edit)
    with pytest.raises(ReadbackError, match=message) as caught:
        run(stored, three_state_case, 99)
    progress(f"{how}: {caught.value}")


@pytest.mark.parametrize("side", ["library", "grid"])
def test_same_tables_needs_the_same_table_names(side):
    key = ("Z", "TE_B", None, "three_state_disable")
    fewer = {"cell_rise": [[1.0, 2.0]], "rise_transition": [[0.5, 0.75]], "cell_fall": [[1.5, 2.5]]}
    more = {**fewer, "fall_transition": [[0.25, 0.5]]}
    first, second = (fewer, more) if side == "library" else (more, fewer)
    with pytest.raises(ReadbackError, match="the library holds") as caught:
        readback.same_tables({key: first}, {key: second})
    progress(f"fall_transition missing on the {side} side: {caught.value}")
    assert readback.same_tables({key: more}, {key: copy.deepcopy(more)})


@pytest.mark.parametrize("flag, passes", [("fall", True), ("rise", False)])
def test_three_state_non_switching_edge(tmp_path, three_state_case, header, flag, passes):
    # Sample 10 leaves Z in place on the disable's 1 to Z edge, so it ranks slowest in every group
    stored, _, picks = three_state_store(tmp_path, three_state_case, header, position=100)
    key = "Z_TE_B_disable/0/0"

    def lose_edge(record):
        record["points"][key].pop("cell_fall")
        record["points"][key].pop("fall_transition")
        record["non_switching"] = [f"{key}/{flag}"]

    edit_record(stored["run"] / "s010" / "result.json", lose_edge)
    progress(f"sample 10 flagged {key}/{flag} without its cell_fall and fall_transition")
    if passes:
        report = run(stored, three_state_case, 99)
        assert samples_of(report)[f"{DISABLE} fall"] == picks["Y A fall"]
        assert all(math.isfinite(entry["statistic"]) for entry in report["groups"])
    else:
        with pytest.raises(ReadbackError, match=f"has no cell_fall at {key}"):
            run(stored, three_state_case, 99)

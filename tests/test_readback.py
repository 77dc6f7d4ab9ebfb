"""Read-back check tests"""

import copy
import json
import re
from pathlib import Path

import pytest

from futlib import kit, liberty, readback, tables
from futlib.arcs import Arc, SideState
from futlib.readback import ReadbackError

CASES = Path(__file__).parent / "cases" / "readback"
PS = 1e-12
VDD = 1.8
COUNT = 12
# Unequal push-outs of the stored samples, in storage order when ascending
PUSH_OUTS = [-0.02, 0.013, 0.031, 0.047, 0.052, 0.068, 0.071, 0.089, 0.094, 0.12, 0.135, 0.19]


def progress(message):
    print(f"[readback] {message}")


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "fresh_tables.json").read_text())


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.liberty_path())


def arc_list(case, loads=None):
    slews, loads = tuple(case["slews"]), tuple(loads or case["loads"])
    return [Arc(case["cell"], "Y", SideState("A", "negative_unate", (("B", True),)), "combinational", slews, loads),
            Arc(case["cell"], "Y", SideState("B", "negative_unate", (("A", True),)), "combinational", slews, loads)]


def arc_dicts(arcs):
    return [{"name": arc.name, "pin": arc.output, "related_pin": arc.related_pin, "when": arc.when,
             "rows": len(arc.slews), "columns": len(arc.loads)} for arc in arcs]


def kit_cell(case):
    return {"name": case["cell"], "lef_area": 3.75, "cell_footprint": "nand2",
            "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}],
            "pins": [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
                     {"name": "Y", "direction": "output", "function": "!(A&B)"}]}


def fresh_result(case):
    points = {}
    for name, grids in case["arcs"].items():
        for table, rows in grids.items():
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    points.setdefault(f"{name}/{i}/{j}", {})[table] = value * PS
        charge = case["charge_fc"]
        points[f"{name}/1/1"]["charge"] = {"rise": charge["rise"] * 1e-15, "fall": charge["fall"] * 1e-15}
    return {"points": points, "non_switching": []}


def aged_result(fresh, push_out):
    """A sample whose every delay moves by push_out fresh output transitions."""
    sample = copy.deepcopy(fresh)
    for entry in sample["points"].values():
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            entry[delay] += push_out * entry[transition]
        for transition in ("rise_transition", "fall_transition"):
            entry[transition] *= 1 + push_out
    return sample


def store(root, fresh, samples):
    run_dir, fresh_dir = root / "run", root / "fresh"
    for k, sample in enumerate(samples):
        (run_dir / f"s{k:03d}").mkdir(parents=True)
        (run_dir / f"s{k:03d}" / "result.json").write_text(json.dumps(sample))
    (run_dir / "shifts.json").write_text(json.dumps({"samples": len(samples)}))
    fresh_dir.mkdir(parents=True)
    (fresh_dir / "result.json").write_text(json.dumps(fresh))
    return run_dir, fresh_dir


def write_library(path, case, header, result, arcs=None):
    record = tables.cell_record(kit_cell(case), arcs or arc_list(case), result, VDD)
    path.write_text(liberty.write("case_readback", header, [record], ["read-back test library"]))
    return path


@pytest.fixture(params=["ascending", "descending"])
def stored(request, tmp_path, case):
    """Twelve stored samples with unequal push-outs, in both storage orders."""
    push_outs = PUSH_OUTS if request.param == "ascending" else PUSH_OUTS[::-1]
    fresh = fresh_result(case)
    samples = [aged_result(fresh, value) for value in push_outs]
    run_dir, fresh_dir = store(tmp_path, fresh, samples)
    by_score = sorted(range(COUNT), key=lambda k: push_outs[k])
    return {"order": request.param, "root": tmp_path, "run": run_dir, "fresh": fresh_dir, "samples": samples,
            "fresh_result": fresh, "slowest": by_score[-1], "fastest": by_score[0], "median": by_score[5],
            "push_outs": push_outs}


def check(stored, case, lib_path, percentile, arcs=None):
    return readback.check(lib_path, case["cell"], percentile, stored["run"], stored["fresh"], arc_dicts(arcs or arc_list(case)))


# Correct libraries

@pytest.mark.parametrize("percentile, pick, rank", [(99, "slowest", 12), (1, "fastest", 1), (50, "median", 6)])
def test_percentile_instance_passes(stored, case, header, percentile, pick, rank):
    index = stored[pick]
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][index])
    written, expected, found_rank = check(stored, case, lib_path, percentile)
    progress(f"{stored['order']}: p{percentile} library holds sample {written}, rank {found_rank}")
    assert (written, expected, found_rank) == (index, index, rank)


def test_push_out_matches_reduction(stored, case):
    arcs = arc_list(case)
    for k, sample in enumerate(stored["samples"]):
        ours = readback.push_out(stored["fresh_result"], sample, arc_dicts(arcs))
        theirs = tables.slowdown(arcs, stored["fresh_result"], sample)
        assert ours == pytest.approx(stored["push_outs"][k], abs=1e-12)
        assert ours == pytest.approx(theirs, abs=1e-12)


# Wrong instance

def test_first_percentile_written_for_99th_raises(stored, case, header):
    fast, slow = stored["fastest"], stored["slowest"]
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][fast])
    with pytest.raises(ReadbackError) as caught:
        check(stored, case, lib_path, 99)
    message = str(caught.value)
    progress(f"{stored['order']}: {message}")
    assert re.search(rf"holds sample {fast}\b", message)
    assert re.search(rf"percentile is sample {slow}\b", message)


def test_neighbour_rank_raises(stored, case, header):
    by_score = sorted(range(COUNT), key=lambda k: stored["push_outs"][k])
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][by_score[-2]])
    with pytest.raises(ReadbackError, match=rf"at rank 11 of {COUNT}"):
        check(stored, case, lib_path, 99)


def test_non_switching_sample_ranks_slowest(tmp_path, case, header):
    fresh = fresh_result(case)
    samples = [aged_result(fresh, value) for value in PUSH_OUTS]
    samples[4] = {"points": {}, "non_switching": ["Y_A_B1/1/2/rise"]}
    run_dir, fresh_dir = store(tmp_path, fresh, samples)
    layout = {"run": run_dir, "fresh": fresh_dir}
    lib_path = write_library(tmp_path / "case.lib", case, header, samples[COUNT - 1])
    written, _, rank = check(layout, case, lib_path, 90)
    progress(f"with sample 4 non-switching, p90 holds sample {written} at rank {rank}")
    assert (written, rank) == (COUNT - 1, COUNT - 1)
    with pytest.raises(ReadbackError, match="percentile is sample 4,"):
        check(layout, case, lib_path, 99)


# Libraries that match no sample or several

@pytest.mark.parametrize("offset_ns, matches", [(2e-5, False), (1e-6, True)])
def test_library_off_by_one_entry(stored, case, header, offset_ns, matches):
    index = stored["slowest"]
    edited = copy.deepcopy(stored["samples"][index])
    edited["points"]["Y_B_A1/1/2"]["fall_transition"] += offset_ns * 1e-9
    lib_path = write_library(stored["root"] / "case.lib", case, header, edited)
    if matches:
        assert check(stored, case, lib_path, 99)[0] == index
    else:
        with pytest.raises(ReadbackError, match="match 0 stored samples"):
            check(stored, case, lib_path, 99)


def test_library_of_fresh_tables_raises(stored, case, header):
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["fresh_result"])
    with pytest.raises(ReadbackError, match="match 0 stored samples"):
        check(stored, case, lib_path, 99)


def test_library_matching_two_samples_raises(tmp_path, case, header):
    fresh = fresh_result(case)
    samples = [aged_result(fresh, value) for value in PUSH_OUTS]
    samples[3] = copy.deepcopy(samples[COUNT - 1])
    run_dir, fresh_dir = store(tmp_path, fresh, samples)
    lib_path = write_library(tmp_path / "case.lib", case, header, samples[COUNT - 1])
    with pytest.raises(ReadbackError, match="match 2 stored samples"):
        check({"run": run_dir, "fresh": fresh_dir}, case, lib_path, 99)


def test_library_with_a_column_fewer_raises(stored, case, header):
    # The library keeps the first two loads of every table, so every entry it
    # holds equals the slowest sample's.
    index = stored["slowest"]
    short_arcs = arc_list(case, loads=case["loads"][:2])
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][index], short_arcs)
    with pytest.raises(ReadbackError):
        check(stored, case, lib_path, 99)


def test_library_with_a_column_more_raises(stored, case, header):
    index = stored["slowest"]
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][index])
    with pytest.raises(ReadbackError):
        check(stored, case, lib_path, 99, arcs=arc_list(case, loads=case["loads"][:2]))


# Missing and garbled inputs

@pytest.mark.parametrize("missing", ["s004/result.json", "shifts.json", "fresh"])
def test_missing_result_raises(stored, case, header, missing):
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][stored["slowest"]])
    target = stored["fresh"] / "result.json" if missing == "fresh" else stored["run"] / missing
    target.unlink()
    with pytest.raises(ReadbackError, match="missing"):
        check(stored, case, lib_path, 99)


def test_missing_library_raises(stored, case):
    with pytest.raises(ReadbackError, match="library missing"):
        check(stored, case, stored["root"] / "none.lib", 99)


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
def test_garbled_library_raises(stored, case, header, how):
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][stored["slowest"]])
    text = lib_path.read_text()
    garbled = garble(text, how)
    assert garbled != text
    lib_path.write_text(garbled)
    with pytest.raises(ReadbackError):
        check(stored, case, lib_path, 99)


@pytest.mark.parametrize("how", ["ragged row", "not a number"])
def test_garbled_values_raise(stored, case, header, how):
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][stored["slowest"]])
    text = lib_path.read_text()
    row = re.compile(r'values \("([^"]+)"').search(text, text.index("cell_rise ("))
    first = row.group(1)
    replacement = ", ".join(first.split(", ")[:-1]) if how == "ragged row" else first.replace(",", ", x", 1)
    lib_path.write_text(text[:row.start(1)] + replacement + text[row.end(1):])
    with pytest.raises((ReadbackError, ValueError)):
        check(stored, case, lib_path, 99)


@pytest.mark.parametrize("percentile", [0, 100, -1, 100.5])
def test_percentile_outside_open_interval_raises(stored, case, header, percentile):
    lib_path = write_library(stored["root"] / "case.lib", case, header, stored["samples"][stored["slowest"]])
    with pytest.raises(ReadbackError, match="outside"):
        check(stored, case, lib_path, percentile)

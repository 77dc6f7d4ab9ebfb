"""Command line checks, run names, stage locks and whole-file writes"""

import fcntl
import json
import multiprocessing
import pathlib
import time
from pathlib import Path

import pytest

from futlib import cli, files, flow, kit, liberty, montecarlo, netlist, playback, spice

CLKINV = "sky130_fd_sc_hd__clkinv_8"
CASES = Path(__file__).parent / "cases"
RC_NETLIST = CASES / "capacitance" / "clkinv_8_rc.sp"
AGED = ["lib", "--cells", "clkinv_8", "--eta", "10", "--beta", "2"]
WRITE_KIT = kit.write_kit


def progress(message):
    print(f"[flow] {message}")


@pytest.fixture
def no_work(monkeypatch):
    """Every stage that does work stops the test."""
    def refuse(*arguments, **options):
        raise AssertionError("a stage ran before the command line was checked")

    for name in ("prepare", "fresh", "check_capacitance", "stress"):
        monkeypatch.setattr(flow.Build, name, refuse)
    for name in ("build_aged", "build_fresh", "build_grids", "run_playback", "run_readback", "check_structure",
                 "rewrite_netlists", "ranking_study"):
        monkeypatch.setattr(flow, name, refuse)
    monkeypatch.setattr(kit, "write_kit", refuse)


# Values refused before any work

REFUSED = [
    (AGED + ["--age", "16", "--percentile", "100"], ["--percentile 100"]),
    (AGED + ["--age", "16", "--percentile", "nan"], ["--percentile nan"]),
    (AGED + ["--age", "nan", "--percentile", "99"], ["--age nan"]),
    (AGED + ["--age", "-1", "--percentile", "99"], ["--age -1"]),
    (AGED + ["--age", "16", "--percentile", "99", "--samples", "99"], ["--samples 99"]),
    (AGED + ["--age", "16", "--percentile", "99", "--jobs", "0"], ["--jobs 0"]),
    (AGED + ["--age", "16", "--percentile", "99", "--probability", "A=1.5"], ["A=1.5"]),
    (AGED + ["--age", "16", "--percentile", "99", "--probability", "A=nan"], ["A=nan"]),
    (["lib", "--cells", "clkinv_8", "--eta", "0", "--beta", "inf", "--age", "nan", "--percentile", "100", "--jobs", "0",
      "--probability", "clkinv_8:A=-0.1"], ["--eta 0", "--beta inf", "--age nan", "--percentile 100", "--jobs 0", "A=-0.1"]),
    (["fresh", "--cells", "clkinv_8", "--jobs", "0"], ["--jobs 0"]),
    (["readback", "--cells", "clkinv_8", "--age", "nan", "--percentile", "99"], ["--age nan"]),
    (["playback", "--cells", "clkinv_8", "--age", "16", "--percentile", "nan"], ["--percentile nan"]),
    (["grids", "--cells", "clkinv_8", "--eta", "nan", "--beta", "2"], ["--eta nan"]),
    (["grids", "--cells", "clkinv_8", "--eta", "10", "--beta", "2", "--max-points", "1"], ["--max-points 1"]),
]


@pytest.mark.parametrize("argv, named", REFUSED)
def test_bad_values_refused_before_work(argv, named, no_work, tmp_path, capsys):
    code = cli.main(argv + ["--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    progress(f"{' '.join(argv)}: exit {code}, {error.strip().splitlines()[-1] if error else 'no message'}")
    assert code == 2
    for text in named:
        assert text in error
    assert f"{len(named)} values of the command line refused" in error
    assert not (tmp_path / "build").exists()


def test_good_values_pass_the_check():
    assert flow.setting_problems(jobs=1, age=0.5, percentile=99.9, eta=10, beta=2, seed=0, samples=1000,
                                 probabilities={"*": {"A": 0.0}, CLKINV: {"A": 1.0}}) == []


def test_percentile_just_inside_and_outside():
    assert flow.setting_problems(percentile=1e-9) == []
    assert flow.setting_problems(percentile=99.999999) == []
    assert flow.setting_problems(percentile=0.0) and flow.setting_problems(percentile=100.0)


# Run and library names

CLOSE_PERCENTILES = [99.0, 99.9, 99.99, 99.999, 99.9999, 99.99999, 99.999999, 99.99999999999999]


def test_close_percentiles_never_share_a_name():
    names = [flow.aged_library_name(16, value) for value in CLOSE_PERCENTILES]
    progress(f"names end in {[name.rsplit('_', 1)[1] for name in names]}")
    assert len(set(names)) == len(names)
    assert flow.percentile_tag(99.99999) == "p99p99999"
    assert flow.percentile_tag(99) == "p99"
    assert flow.age_tag(0.5) == "0p5y"


def test_close_ages_and_settings_never_share_a_run():
    tags = {flow.run_tag(age, eta, 2.0, 1, 100, {"A": 0.5}) for age in (16, 16.000001, 16.0000000001) for eta in (10, 10.0000001)}
    assert len(tags) == 6


def test_header_keeps_the_percentile_digits():
    lines = flow.aged_comment(16, 99.99999, 10, 2, 1, 100, 0.4, {}, {}, {}, "futlib lib")
    assert "age = 16 years, percentile = 99.99999" in lines
    assert not any("percentile = 100" in line for line in lines)


def test_header_states_the_rule_and_each_moved_device():
    repair = {"moves": [{"device": "X7", "from_sample": 41, "sample": 71}, {"device": "X1", "from_sample": 81, "sample": 70},
                        {"device": "X7", "from_sample": 71, "sample": 97}], "worst_before": 1.859, "worst_after": 0.75}
    choice = {"groups": [{"name": "Y A0 rise", "sample": 81}, {"name": "Y A0 fall", "sample": 0}], "repair": repair}
    lines = flow.aged_comment(16, 99, 10, 2, 1, 100, 0.4, {}, {"sky130_fd_sc_hd__mux2i_2": choice}, {}, "futlib lib")
    text = "\n".join(lines)
    print(text)
    assert "a rise and a fall group of each output pin and related pin" in text
    assert "least-squares slope is largest in magnitude" in text
    assert "while the worst exceeds 0.5 bounds" in text and "at most 50 moves" in text
    assert "  mux2i_2: Y A0 rise sample 81, Y A0 fall sample 0" in lines
    assert "  mux2i_2 repair: 3 moves, X7 sample 97, X1 sample 70; predicted worst distance 1.86 to 0.75 bounds" in lines
    single = {**choice, "repair": {**repair, "moves": repair["moves"][:1]}}
    lines = flow.aged_comment(16, 99, 10, 2, 1, 100, 0.4, {}, {"sky130_fd_sc_hd__mux2i_2": single}, {}, "futlib lib")
    assert "  mux2i_2 repair: 1 move, X7 sample 71; predicted worst distance 1.86 to 0.75 bounds" in lines
    capped = {**choice, "repair": {**repair, "at_cap": True}}
    lines = flow.aged_comment(16, 99, 10, 2, 1, 100, 0.4, {}, {"sky130_fd_sc_hd__mux2i_2": capped}, {}, "futlib lib")
    assert any(line.endswith("0.75 bounds, stopped at the cap of 50 moves") for line in lines)
    still = {**choice, "repair": {"moves": [], "worst_before": 0.3, "worst_after": 0.3}}
    lines = flow.aged_comment(16, 99, 10, 2, 1, 100, 0.4, {}, {"sky130_fd_sc_hd__mux2i_2": still}, {}, "futlib lib")
    assert "  mux2i_2 repair: no device moved, predicted worst distance 0.30 bounds" in lines


@pytest.mark.parametrize("kind", ["fresh", "aged"])
def test_written_header_states_the_extraction_rule(tmp_path, kind):
    if kind == "fresh":
        comment = flow.fresh_comment(0.4, {}, "futlib fresh")
    else:
        comment = flow.aged_comment(16, 99, 10, 2, 1, 100, 0.4, {}, {}, {}, "futlib lib")
    header = json.loads((CASES / "liberty" / "header.json").read_text())
    path = flow.write_library(tmp_path / "case.lib", "case_lib", header, [], comment)
    text = " ".join(line.lstrip(" *") for line in path.read_text().split("*/")[0].splitlines())
    assert "wire resistance is extracted on the signal pin nets only" in text
    assert "the supply nets (VPWR, VGND, VPB, VNB) and internal nets are lumped" in text
    assert "report Supply resistance and in the README, section Method" in text
    progress(f"the {kind} library's header states which nets carry resistance")


@pytest.mark.parametrize("value", [100.0, 0.0, float("nan")])
def test_percentile_tag_refuses_bad_value(value):
    with pytest.raises(flow.FlowError):
        flow.percentile_tag(value)


# Signal probabilities against the cell's pins

@pytest.fixture(scope="module")
def kit_build(tmp_path_factory):
    build = flow.Build(tmp_path_factory.mktemp("kit_build"))
    build.kit_facts([CLKINV])
    return build


@pytest.mark.parametrize("chosen, named", [
    ({"*": {"Z": 0.2}}, "Z"),
    ({CLKINV: {"Z": 0.2}}, "Z"),
    ({CLKINV: {"A": 0.2, "B": 0.3}}, "B"),
    ({"sky130_fd_sc_hd__nand2_1": {"A": 0.2}}, "nand2_1"),
])
def test_probability_for_missing_pin_refused(kit_build, chosen, named):
    with pytest.raises(flow.FlowError, match=named) as caught:
        flow.signal_probabilities(kit_build, [CLKINV], chosen)
    progress(str(caught.value))


def test_probability_for_present_pin_kept(kit_build):
    chosen = flow.signal_probabilities(kit_build, [CLKINV], {"*": {"A": 0.2}})
    assert chosen == {CLKINV: {"A": 0.2}}
    assert flow.signal_probabilities(kit_build, [CLKINV], {CLKINV: {"A": 0.9}, "*": {"A": 0.2}}) == {CLKINV: {"A": 0.9}}


def test_missing_pin_refused_before_work(no_work, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(kit, "write_kit", WRITE_KIT)
    code = cli.main(AGED + ["--age", "16", "--percentile", "99", "--probability", "Z=0.2", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    progress(error.strip())
    assert code == 1 and "pin Z" in error


def test_stress_refuses_unknown_pin(kit_build):
    with pytest.raises(flow.FlowError, match="no input pin Z"):
        kit_build.stress(CLKINV, {"Z": 0.2})


# Stage locks

def lock_held(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def test_run_folder_locked_while_its_deck_runs(tmp_path, monkeypatch):
    seen = []

    def run(deck, **options):
        seen.append(lock_held(tmp_path / "run" / "run.lock"))
        raise spice.SpiceError(f"stub run of {deck}")

    monkeypatch.setattr(montecarlo, "prepared_deck", lambda *arguments, **options: ("* deck\n", "hash", [], [], set()))
    monkeypatch.setattr(montecarlo.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        montecarlo.characterise({"name": CLKINV}, RC_NETLIST, tmp_path / "run", [], {})
    progress(f"lock held while the deck ran: {seen}, and let go after: {not lock_held(tmp_path / 'run' / 'run.lock')}")
    assert seen == [True]
    assert not lock_held(tmp_path / "run" / "run.lock")


def test_fresh_playback_holds_its_lock(tmp_path, monkeypatch):
    seen = []

    def play(build, cells, age, percentile):
        seen.append(lock_held(tmp_path / flow.KIT / "locks" / "playback_tt.lock"))
        return []

    monkeypatch.setattr(flow, "play_library", play)
    flow.run_playback(flow.Build(tmp_path), [CLKINV])
    assert seen == [True]


def shared_stage(root, log_path, count):
    """A stand-in for a shared stage: the first build makes its output, a later one reuses it."""
    build = flow.Build(root)
    with build.shared("fresh_case"):
        with open(log_path, "a") as log:
            log.write("start\n")
        output = Path(root) / "output.txt"
        if output.is_file():
            outcome = "reused"
        else:
            for _ in range(count):
                time.sleep(0.01)
            files.write_text(output, "built once\n")
            outcome = "built"
        with open(log_path, "a") as log:
            log.write(f"{outcome}\nend\n")


def test_two_builds_at_once_run_a_shared_stage_once(tmp_path):
    log_path = tmp_path / "log.txt"
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=shared_stage, args=(tmp_path, log_path, 30)) for _ in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    lines = log_path.read_text().split()
    progress(f"log of two builds: {lines}")
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert lines in (["start", "built", "end", "start", "reused", "end"],)


def test_unchanged_output_not_written_again(tmp_path):
    path = tmp_path / "a" / "plan.json"
    assert files.write_text(path, "one\n") is True
    before = path.stat().st_mtime_ns
    time.sleep(0.01)
    assert files.write_text(path, "one\n") is False
    assert path.stat().st_mtime_ns == before
    assert files.write_text(path, "two\n") is True and path.read_text() == "two\n"


def stub_blocks(*arguments, **options):
    """A whole-grid run that runs nothing, as a chain."""
    yield from ()
    return {"cell": CLKINV, "label": "fresh", "non_switching": [], "points": {}}


def test_fresh_plan_not_written_again(tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "run_blocks", stub_blocks)
    monkeypatch.setattr(montecarlo, "plans_from_probe", lambda *arguments: {"Y_A/0/0": {"tmax": 1e-12}})
    header = {"thresholds": {**{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in ("rise", "fall")},
                             **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in ("rise", "fall")},
                             **{f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}},
              "slew_derate_from_library": 1.0}
    montecarlo.fresh({"name": CLKINV}, RC_NETLIST, tmp_path, header, [])
    plan = tmp_path / "runs" / CLKINV / "plan.json"
    before = plan.stat().st_mtime_ns
    time.sleep(0.01)
    montecarlo.fresh({"name": CLKINV}, RC_NETLIST, tmp_path, header, [])
    assert plan.stat().st_mtime_ns == before


# Whole-file writes

def killed_write(self, data, *arguments, **options):
    """Path.write_text that stops half way, as a kill would."""
    with open(self, "w") as handle:
        handle.write(data[:len(data) // 2])
    raise KeyboardInterrupt


def write_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "write", lambda *arguments: "library (x) {\n" + "  cell (y) { }\n" * 50 + "}\n")
    path = tmp_path / "lib.lib"
    return path, lambda: flow.write_library(path, "x", {}, [], [])


def write_instance(tmp_path, monkeypatch):
    build = flow.Build(tmp_path)
    build.fresh_netlist(CLKINV).parent.mkdir(parents=True)
    build.fresh_netlist(CLKINV).write_text(RC_NETLIST.read_text())
    path = flow.instance_netlist(build, CLKINV, "tt_nbti_16y_p99")
    return path, lambda: flow.write_instance_netlist(build, CLKINV, "tt_nbti_16y_p99", {})


def write_kit_facts(tmp_path, monkeypatch):
    return tmp_path / "kit" / "header.json", lambda: kit.write_kit(tmp_path / "kit", [CLKINV])


def write_devices(tmp_path, monkeypatch):
    path = tmp_path / "devices" / f"{CLKINV}.json"
    return path, lambda: netlist.write_device_table(RC_NETLIST, path, 6.3e-14)


def write_plan(tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "thresholds", lambda header: {})
    monkeypatch.setattr(montecarlo, "run_blocks", stub_blocks)
    monkeypatch.setattr(montecarlo, "plans_from_probe", lambda *arguments: {f"Y_A/{i}/0": {"tmax": 1e-12} for i in range(20)})
    path = tmp_path / "runs" / CLKINV / "plan.json"
    return path, lambda: montecarlo.fresh({"name": CLKINV}, RC_NETLIST, tmp_path, {}, [])


def write_playback_csv(tmp_path, monkeypatch):
    row = {column: 1.0 for column in playback.COLUMNS}
    path = tmp_path / "playback.csv"
    return path, lambda: playback.write_report([row] * 20, path)


def write_record(tmp_path, monkeypatch):
    path = tmp_path / "reports" / "reduce.json"
    return path, lambda: flow.write_json(path, {"cells": {str(k): k for k in range(50)}})


WRITERS = {"liberty": write_liberty, "instance netlist": write_instance, "kit JSON": write_kit_facts,
           "device JSON": write_devices, "plan": write_plan, "playback CSV": write_playback_csv, "reduce record": write_record}


@pytest.mark.parametrize("name", list(WRITERS))
def test_kill_while_writing_keeps_the_old_file(name, tmp_path, monkeypatch):
    path, write = WRITERS[name](tmp_path, monkeypatch)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("old and whole\n")
    monkeypatch.setattr(pathlib.Path, "write_text", killed_write)
    with pytest.raises(KeyboardInterrupt):
        write()
    monkeypatch.undo()
    left = sorted(item.name for item in path.parent.iterdir())
    progress(f"{name}: after the kill {path.name} holds {path.read_text()!r}, folder {left}")
    assert path.read_text() == "old and whole\n"
    assert not [item for item in left if item.endswith(".tmp")]


# Reduce record before the library

def test_reduce_record_written_before_the_library(tmp_path, monkeypatch):
    def broken(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(liberty, "write", broken)
    build = flow.Build(tmp_path)
    with pytest.raises(KeyboardInterrupt):
        flow.write_aged(build, 16, 99, {}, [], [], {CLKINV: {"run": "runs/x"}})
    name = flow.aged_library_name(16, 99)
    record = json.loads((build.root / "reports" / f"reduce_{name}.json").read_text())
    assert record["cells"] == {CLKINV: {"run": "runs/x"}} and record["kit"] == flow.KIT
    assert not (build.root / "lib" / flow.aged_corner(16, 99) / f"{name}.lib").exists()


# Records of other settings in one build folder

def test_unknown_kit_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="kit nokit is not known"):
        flow.Build(tmp_path, kit_name="nokit")
    assert not (tmp_path / "nokit").exists()


def test_netlists_and_libraries_sit_under_the_kit_folder(tmp_path):
    build = flow.Build(tmp_path)
    paths = [build.fresh_netlist(CLKINV), flow.instance_netlist(build, CLKINV, flow.aged_corner(16, 99))]
    progress(f"kit folder {build.root}: {[str(path.relative_to(tmp_path)) for path in paths]}")
    assert build.root == tmp_path / flow.KIT
    assert all(build.root in path.parents for path in paths)


def test_record_of_another_kit_stops_the_stage(tmp_path, monkeypatch):
    build = flow.Build(tmp_path)
    for name in ("kit_facts", "check_capacitance"):
        monkeypatch.setattr(flow.Build, name, lambda self, *arguments: None)
    monkeypatch.setattr(netlist, "write_device_table", lambda *arguments, **options: None)
    flow.write_json(build.root / "kit" / "pmos.json", {"kit": flow.KIT, "area": 6.3e-14})
    flow.write_json(build.root / "vtp" / "tt.json", {"kit": "nokit", "corner": "tt", "vtp_nom": 0.455})
    with pytest.raises(flow.FlowError) as caught:
        build.prepare([CLKINV])
    progress(f"Vtp_nom of another kit: {caught.value}")
    assert "kit 'nokit'" in str(caught.value) and "kit 'sky130'" in str(caught.value)
    assert str(build.root / "vtp" / "tt.json") in str(caught.value)


def test_kit_facts_of_another_kit_refused(tmp_path):
    build = flow.Build(tmp_path)
    flow.write_json(build.root / "kit" / "header.json", {"generator": "futlib.kit", "kit": "nokit"})
    flow.write_json(build.root / "kit" / "cells" / f"{CLKINV}.json", {"generator": "futlib.kit"})
    with pytest.raises(flow.FlowError, match="kit 'nokit', but this build has kit 'sky130'"):
        build.header()
    with pytest.raises(flow.FlowError, match="kit None, but this build has kit 'sky130'"):
        build.kit_cell(CLKINV)


def test_stress_of_two_probability_sets_kept_apart(seed_build, tmp_path, monkeypatch):
    build = seed_build(tmp_path / "build")
    even = build.stress(CLKINV, {})
    skewed = build.stress(CLKINV, {"A": 0.2})
    paths = sorted(path.name for path in (build.root / "stress").glob("*.json"))
    progress(f"stress records {paths}")
    assert len(paths) == 2
    assert even["signal_probabilities"] == {"A": 0.5} and skewed["signal_probabilities"] == {"A": 0.2}
    assert even["devices"] != skewed["devices"]

    # each build reads its own record again without simulating
    monkeypatch.setattr(flow.stress, "build", lambda *arguments, **options: pytest.fail("stress simulated again"))
    assert build.stress(CLKINV, {"A": 0.2}) == skewed and build.stress(CLKINV, {}) == even

    # a record found under the other set's name stops the stage
    tag = flow.probability_tag({"A": 0.5})
    files.write_text(build.root / "stress" / f"{CLKINV}_{tag}.json",
                     (build.root / "stress" / f"{CLKINV}_{flow.probability_tag({'A': 0.2})}.json").read_text())
    with pytest.raises(flow.FlowError) as caught:
        build.stress(CLKINV, {})
    progress(f"foreign stress record: {caught.value}")
    assert "signal_probabilities {'A': 0.2}" in str(caught.value) and "signal_probabilities {'A': 0.5}" in str(caught.value)


@pytest.mark.parametrize("name, value", [("eta_years", 5.0), ("seed", 2), ("vtp_nom", 0.455), ("kit", "nokit")])
def test_run_folder_of_other_settings_stops_the_stage(seed_build, tmp_path, name, value):
    build = seed_build(tmp_path / "build")
    record = build.shifts(CLKINV, 16.0, 10.0, 2.0, 1, 3, 0.8304, {})
    path = build.run_dir(CLKINV, 16.0, 10.0, 2.0, 1, 3, {}) / "shifts.json"
    assert json.loads(path.read_text()) == record
    flow.write_json(path, {**record, name: value})
    with pytest.raises(flow.FlowError) as caught:
        build.shifts(CLKINV, 16.0, 10.0, 2.0, 1, 3, 0.8304, {})
    progress(f"shifts.json with {name} {value}: {caught.value}")
    assert f"{name} {value!r}" in str(caught.value) and f"{name} {record[name]!r}" in str(caught.value)

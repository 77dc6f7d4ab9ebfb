"""Whole-grid runs in blocks, deck hashes and stored results"""

import dataclasses
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from futlib import flow, montecarlo, readback, spice, workers
from futlib.montecarlo import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CLKINV = "sky130_fd_sc_hd__clkinv_8"
POLL_SECONDS = 0.1


def progress(message):
    print(f"[blocks] {message}")


def poll(condition, polls):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return condition()


# Split

@pytest.mark.parametrize("count, sizes", [(47, [47]), (48, [48]), (49, [48, 1]), (96, [48, 48]), (0, [])])
def test_grid_split_into_blocks_of_48(count, sizes):
    points = list(range(count))
    parts = montecarlo.blocks(points)
    progress(f"{count} points: blocks of {[len(part) for part in parts]}")
    assert [len(part) for part in parts] == sizes
    assert [point for part in parts for point in part] == points


# One deck against blocks, on the real clkinv_8

def test_fresh_blocks_equal_one_deck(fresh_clkinv, tmp_path):
    build, arc_list, plans, merged = (fresh_clkinv[name] for name in ("build", "arcs", "plans", "result"))
    points, charge = montecarlo.grid_points(arc_list)
    one = montecarlo.characterise(build.kit_cell(CLKINV), build.fresh_netlist(CLKINV), tmp_path / "one", points,
                                  montecarlo.thresholds(build.header()), plans, charge, "fresh")
    progress(f"{len(points)} points: one deck of {one['transients']} transients against {len(merged['blocks'])} blocks")
    assert len(merged["blocks"]) == -(-len(points) // montecarlo.BLOCK_POINTS) > 1
    assert list(merged["points"]) == list(one["points"])
    differ = [(key, table) for key, entry in one["points"].items() for table in entry
              if entry[table] != merged["points"][key][table]]
    progress(f"entries that differ in any digit: {differ[:4]}")
    assert differ == []


# Garbled and missing blocks, on a small grid of the real clkinv_8

@pytest.fixture
def small_run(fresh_clkinv, tmp_path, monkeypatch):
    """Six points of clkinv_8 in three blocks of two, run once."""
    monkeypatch.setattr(montecarlo, "BLOCK_POINTS", 2)
    build = fresh_clkinv["build"]
    full = fresh_clkinv["arcs"][0]
    arc = dataclasses.replace(full, slews=full.slews[2:4], loads=full.loads[1:4])
    points, charge = montecarlo.grid_points([arc])
    settings = {"cell_record": build.kit_cell(CLKINV), "netlist_path": build.fresh_netlist(CLKINV),
                "run_dir": tmp_path / "run", "points": points, "limits": montecarlo.thresholds(build.header()),
                "charge": charge, "label": "probe"}
    result = workers.inline(montecarlo.run_blocks(**settings))
    return settings, result


def counted_runs(monkeypatch):
    calls = []
    real_run = spice.run

    def counted(deck, **options):
        calls.append(Path(deck).parent.name)
        return real_run(deck, **options)

    monkeypatch.setattr(spice, "run", counted)
    return calls


def test_garbled_block_simulated_again(small_run, monkeypatch, capsys):
    settings, first = small_run
    path = settings["run_dir"] / "b001" / "result.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 3])
    calls = counted_runs(monkeypatch)
    again = workers.inline(montecarlo.run_blocks(**settings))
    message = capsys.readouterr().out
    progress(f"garbled b001: decks run again {calls}, message {message.strip()[:90]!r}")
    assert calls == ["b001"]
    assert str(path) in message and "runs again" in message
    assert again["points"] == first["points"] and again["deck_hash"] == first["deck_hash"]


def test_missing_block_stops_the_merge(small_run):
    settings, first = small_run
    (settings["run_dir"] / "b002" / "result.json").unlink()
    hashes = [block["deck_hash"] for block in first["blocks"]]
    with pytest.raises(CharacteriseError) as caught:
        montecarlo.merge(CLKINV, settings["run_dir"], "probe", hashes)
    progress(f"merge without b002: {caught.value}")
    assert "block 2 of the probe run" in str(caught.value)
    assert str(settings["run_dir"] / "b002" / "result.json") in str(caught.value)


def test_foreign_block_stops_the_merge(small_run):
    settings, first = small_run
    hashes = [block["deck_hash"] for block in first["blocks"]]
    hashes[1] = "0" * 64
    with pytest.raises(CharacteriseError, match="b001.*another deck"):
        montecarlo.merge(CLKINV, settings["run_dir"], "probe", hashes)


def test_merged_result_keeps_point_order(small_run):
    settings, first = small_run
    keys = [key for _, key, _, _ in settings["points"]]
    progress(f"merged keys {list(first['points'])}")
    assert list(first["points"]) == keys
    assert first["transients"] == sum(block["transients"] for block in first["blocks"]) == len(keys)
    assert first["deck_hash"] == montecarlo.expected_hash(settings["cell_record"], settings["netlist_path"],
                                                          settings["run_dir"], settings["points"], settings["limits"],
                                                          charge=settings["charge"], label="probe")


# Deck hashes on any host

def kit_copy(root, changed=None):
    """A second path to the kit: its continuous model files linked, and one of them changed where asked."""
    real = spice.combined_dir() / "continuous"
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for path in real.iterdir():
        target = folder / path.name
        if path.name == changed:
            target.write_text(path.read_text() + "* one comment line more\n")
        else:
            target.symlink_to(path)
    return root


def deck_and_hash(fresh_clkinv, run_dir):
    build, arc_list, plans = (fresh_clkinv[name] for name in ("build", "arcs", "plans"))
    points = montecarlo.ranking_points(arc_list)
    deck_text, key, _, _, _ = montecarlo.prepared_deck(build.kit_cell(CLKINV), build.fresh_netlist(CLKINV), run_dir, points,
                                                       montecarlo.thresholds(build.header()), plans, label="sample 0")
    return deck_text, key


def test_kit_at_two_paths_gives_one_hash(fresh_clkinv, tmp_path, monkeypatch):
    first_text, first = deck_and_hash(fresh_clkinv, tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "second")))
    second_text, second = deck_and_hash(fresh_clkinv, tmp_path / "run")
    progress(f"kit at {os.environ['PDK_ROOT']}: hash {second[:12]} against {first[:12]}")
    assert str(tmp_path / "second") in second_text and str(tmp_path / "second") not in first_text
    assert second == first


@pytest.mark.parametrize("changed", ["models_fet.spice", "parameters_fet_tt.spice"])
def test_changed_model_file_gives_another_hash(fresh_clkinv, tmp_path, monkeypatch, changed):
    _, first = deck_and_hash(fresh_clkinv, tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "changed", changed)))
    _, second = deck_and_hash(fresh_clkinv, tmp_path / "run")
    progress(f"{changed} changed: hash {second[:12]} against {first[:12]}")
    assert second != first


def test_other_ngspice_gives_another_hash(fresh_clkinv, tmp_path, monkeypatch):
    _, first = deck_and_hash(fresh_clkinv, tmp_path / "run")
    monkeypatch.setattr(spice, "version", lambda: "** ngspice-44 : Circuit level simulation program")
    _, second = deck_and_hash(fresh_clkinv, tmp_path / "run")
    progress(f"another ngspice: hash {second[:12]} against {first[:12]}")
    assert second != first


def test_missing_model_file_fails(fresh_clkinv, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "broken")))
    (tmp_path / "broken" / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(spice.SpiceError, match="models_fet.spice"):
        deck_and_hash(fresh_clkinv, tmp_path / "run")


# Readers of stored samples

@pytest.fixture
def stored_samples(fresh_clkinv, tmp_path):
    """Three samples of clkinv_8 at its ranking points, with made-up shifts."""
    build, arc_list, plans = (fresh_clkinv[name] for name in ("build", "arcs", "plans"))
    names = [device["name"] for device in build.devices(CLKINV) if device["type"] == "pmos"]
    record = {"shifts": [{name: 0.01 * (row + 1) + 0.002 * index for index, name in enumerate(names)} for row in range(3)]}
    run_dir = tmp_path / "run"
    montecarlo.run_samples(build.kit_cell(CLKINV), build.fresh_netlist(CLKINV), run_dir, montecarlo.ranking_points(arc_list),
                           montecarlo.thresholds(build.header()), plans, record["shifts"], jobs=2)
    return build, arc_list, plans, record, run_dir


def changed_plans(plans):
    changed = json.loads(json.dumps(plans))
    first = next(iter(changed))
    changed[first]["tmax"] *= 0.5
    return changed


def test_stored_samples_read_with_their_decks(stored_samples):
    build, arc_list, plans, record, run_dir = stored_samples
    loaded = build.load_samples(CLKINV, run_dir, record, plans, arc_list)
    hashes = build.sample_hashes(CLKINV, run_dir, record, plans, arc_list)
    progress(f"{len(loaded)} samples read back, hashes {[key[:8] for key in hashes]}")
    assert [result["deck_hash"] for result in loaded] == hashes
    assert len(readback._sample_results(run_dir, 3, hashes)) == 3


@pytest.mark.parametrize("change", ["plan", "shift"])
def test_changed_deck_refused_by_every_reader(stored_samples, change):
    build, arc_list, plans, record, run_dir = stored_samples
    if change == "plan":
        plans = changed_plans(plans)
    else:
        record = json.loads(json.dumps(record))
        device = next(iter(record["shifts"][1]))
        record["shifts"][1][device] += 0.001
    hashes = build.sample_hashes(CLKINV, run_dir, record, plans, arc_list)

    # the flow's reader, used by the reduce and both studies
    with pytest.raises(flow.FlowError) as caught:
        build.load_samples(CLKINV, run_dir, record, plans, arc_list)
    progress(f"changed {change}: load_samples says {str(caught.value)[:110]}")
    assert "another deck" in str(caught.value)
    assert ("s000" if change == "plan" else "s001") in str(caught.value)

    # the read-back's own reader
    with pytest.raises(readback.ReadbackError, match="another deck"):
        readback._sample_results(run_dir, 3, hashes)


def test_merged_result_of_another_deck_refused(fresh_clkinv):
    build, arc_list = fresh_clkinv["build"], fresh_clkinv["arcs"]
    path = build.root / "runs" / CLKINV / "fresh" / "result.json"
    expected = build.fresh_hash(CLKINV, arc_list)
    assert montecarlo.load_checked(path, expected)["deck_hash"] == expected
    with pytest.raises(CharacteriseError, match="another deck"):
        montecarlo.load_checked(path, expected[::-1])
    with pytest.raises(readback.ReadbackError, match="another deck"):
        readback._fresh_result(path, {}, flow.readback_arcs(arc_list), expected[::-1])


# An interrupted split build

def default_interrupt():
    # Take Ctrl-C as in a terminal, also when the test runs with SIGINT ignored (as a background job does)
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start_fresh(build_dir, log_dir, jobs=2):
    log_dir.mkdir(parents=True, exist_ok=True)
    with open(log_dir / "out.txt", "w") as stdout, open(log_dir / "err.txt", "w") as stderr:
        return subprocess.Popen([sys.executable, "-m", "futlib.cli", "fresh", "--cells", "clkinv_8", "--build", str(build_dir),
                                 "--jobs", str(jobs)], env=dict(os.environ, PYTHONPATH=str(ROOT)), cwd=ROOT,
                                stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr, start_new_session=True,
                                preexec_fn=default_interrupt)


def finish(driver, polls):
    try:
        ended = poll(lambda: driver.poll() is not None, polls)
    finally:
        if driver.poll() is None:
            os.killpg(driver.pid, signal.SIGKILL)
        driver.wait()
    return ended


def library_body(path):
    """A library's text without the command line, which names its build folder."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if "Command: " not in line)


def test_interrupted_split_build_resumes_to_the_same_library(seed_build, tmp_path):
    # a build that ran through, from the blocks of the repository's build
    whole = tmp_path / "whole"
    seed_build(whole, ("kit", "tt", "c", "devices", "vtp", "reports", "runs"))
    driver = start_fresh(whole, tmp_path / "whole_log")
    assert finish(driver, 1200) and driver.returncode == 0, (tmp_path / "whole_log" / "err.txt").read_text()

    # a build stopped once its first probe block is stored
    split = tmp_path / "split"
    kit_root = seed_build(split).root
    first_block = kit_root / "runs" / CLKINV / "probe" / "b000" / "result.json"
    driver = start_fresh(split, tmp_path / "first")
    try:
        stored = poll(lambda: first_block.is_file() or driver.poll() is not None, 1200)
        assert stored and driver.poll() is None, "the first block was not stored while the build ran"
        os.killpg(driver.pid, signal.SIGINT)
    finally:
        finish(driver, 100)
    stderr = (tmp_path / "first" / "err.txt").read_text()
    blocks = sorted(path.parent.name for path in (kit_root / "runs" / CLKINV).glob("*/b*/result.json"))
    progress(f"interrupted: exit {driver.returncode}, blocks stored {blocks}, stderr {stderr.strip()!r}")
    assert driver.returncode == 130 and "Traceback" not in stderr
    assert stderr.startswith("futlib: interrupted: ") and "rerun resumes" in stderr
    assert not (kit_root / "lib").exists()
    kept = first_block.stat().st_mtime_ns

    # the rerun to the end
    driver = start_fresh(split, tmp_path / "second")
    assert finish(driver, 3000) and driver.returncode == 0, (tmp_path / "second" / "err.txt").read_text()
    assert first_block.stat().st_mtime_ns == kept
    name = f"{flow.fresh_library_name()}.lib"
    resumed, through = kit_root / "lib" / "tt" / name, whole / flow.KIT / "lib" / "tt" / name
    progress(f"resumed library {resumed.stat().st_size} bytes against {through.stat().st_size}")
    assert library_body(resumed) == library_body(through)

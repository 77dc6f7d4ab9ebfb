"""KLU against Sparse on clkinv_8"""

import json
import time
from pathlib import Path

import pytest

from futlib import arcs, delvto, extract, kit, montecarlo, spice, stress, vtp

CLKINV = "sky130_fd_sc_hd__clkinv_8"
SPARSE = ".options sparse"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Solver differences must stay below a thousandth of the accuracy bound
TOLERANCE = 1e-3


def progress(message):
    print(f"[solver] {message}")


def bound(value):
    return max(0.05 * abs(value), 2e-12)


# Real runs, made once for the module

@pytest.fixture(scope="module")
def clkinv(tmp_path_factory):
    root = tmp_path_factory.mktemp("solver")
    progress(f"extracting {CLKINV} and reading kit facts")
    netlist = extract.extract_cell(CLKINV, root / "tt", root / "extract")
    kit.write_kit(root / "kit", [CLKINV])
    cell = json.loads((root / "kit" / "cells" / f"{CLKINV}.json").read_text())
    header = json.loads((root / "kit" / "header.json").read_text())
    limits = montecarlo.thresholds(header)

    # Take the corners and centre of the kit grid, with the centre's input charge
    arc = arcs.combinational_arcs(cell)[0]
    last_slew, last_load = len(arc.slews) - 1, len(arc.loads) - 1
    chosen = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (len(arc.slews) // 2, len(arc.loads) // 2)]
    keys = [f"{arc.name}/{i}/{j}" for i, j in chosen]
    grid, charge = montecarlo.grid_points([arc])
    points = sorted((point for point in grid if point[1] in keys), key=lambda point: keys.index(point[1]))
    assert len(points) == len(keys)
    charge &= set(keys)

    # Size windows and steps from a probe, as the fresh run does
    probe = montecarlo.characterise(cell, netlist, root / "probe", points, limits, charge=charge, label="probe")
    plans = montecarlo.plans_from_probe(points, probe, limits, charge)
    progress(f"{len(points)} points: {', '.join(key for _, key, _, _ in points)}")
    return {"root": root, "netlist": netlist, "cell": cell, "limits": limits, "points": points,
            "charge": charge, "plans": plans}


def solver_run(clkinv, folder, solver):
    """Measure the planned points with the given solver line in place of the default."""
    order, keys = montecarlo.schedule(clkinv["points"], clkinv["plans"], clkinv["limits"])
    charge = {index for index, key in enumerate(keys) if key in clkinv["charge"]}
    run_dir = clkinv["root"] / folder
    run_dir.mkdir()
    text = montecarlo.deck_for(clkinv["cell"], clkinv["netlist"], Path(clkinv["netlist"]).read_text(), order, charge, folder,
                               clkinv["limits"], run_dir)
    assert text.count(f"\n{spice.SOLVER_OPTIONS}\n") == 1
    text = text.replace(f"\n{spice.SOLVER_OPTIONS}\n", f"\n{solver}\n")
    deck = run_dir / "deck.sp"
    deck.write_text(text)

    started = time.monotonic()
    run = spice.run(deck, allow_failed_measures=True)
    measured, non_switching = montecarlo.parse_points(run, order, keys, charge, clkinv["limits"])
    assert non_switching == [], f"{folder}: no switching at {non_switching}"
    progress(f"{folder} ({solver}): {len(order)} transients in {time.monotonic() - started:.2f} s")
    return run, measured


@pytest.fixture(scope="module")
def runs(clkinv):
    return {"klu": solver_run(clkinv, "klu", spice.SOLVER_OPTIONS), "sparse": solver_run(clkinv, "sparse", SPARSE)}


def strip_solver(text):
    return "\n".join(line for line in text.splitlines() if line.strip() != spice.SOLVER_OPTIONS) + "\n"


# Measured comparison

def test_klu_and_sparse_agree(runs):
    klu, sparse = runs["klu"][1], runs["sparse"][1]
    assert sorted(klu) == sorted(sparse)
    worst = (0.0, None)
    for key in klu:
        for table in TABLES:
            difference = abs(klu[key][table] - sparse[key][table])
            ratio = difference / bound(sparse[key][table])
            progress(f"{key} {table}: klu {klu[key][table] * 1e12:.6f} ps, sparse {sparse[key][table] * 1e12:.6f} ps, "
                     f"difference {difference * 1e15:.3f} fs")
            if ratio >= worst[0]:
                worst = (ratio, (key, table, difference))
    ratio, (key, table, difference) = worst
    progress(f"largest difference {difference * 1e15:.3f} fs at {key} {table}, {ratio:.2e} of the bound")
    assert ratio <= TOLERANCE, f"{key} {table}: klu and sparse differ by {ratio:.2e} of the bound"


def test_runs_used_their_own_solver(runs):
    klu, sparse = runs["klu"][0].output, runs["sparse"][0].output
    transients = len(runs["klu"][1])
    assert klu.count("Using KLU as Direct Linear Solver") == transients
    assert "Initial Transient Solution" not in klu
    assert sparse.count("Using SPARSE 1.3 as Direct Linear Solver") == transients
    assert sparse.count("Initial Transient Solution") == transients
    progress(f"output {len(klu)} characters with KLU and noinit, {len(sparse)} with Sparse")


def test_solver_lines_are_neither_values_nor_errors(runs):
    run = runs["klu"][0]
    assert "using" not in run.values and "reference" not in run.values
    assert not run.failed
    printed = "\nUsing KLU as Direct Linear Solver\n Reference value :  0.00000e+00\nNo. of Data Rows : 360\n"
    made_up = spice.Run(run.deck, printed)
    assert made_up.values == {} and made_up.failed == set()
    assert spice.results(printed) == {}
    progress("solver banner and data row lines are skipped")


# Solver line in every deck

def test_characterisation_deck_has_solver_options(clkinv, runs):
    deck = (clkinv["root"] / "probe" / "deck.sp").read_text()
    assert spice.has_solver_options(deck)
    assert spice.has_solver_options((clkinv["root"] / "klu" / "deck.sp").read_text())
    assert not spice.has_solver_options((clkinv["root"] / "sparse" / "deck.sp").read_text())

    # Check that a caller's own options keep the solver line
    order, _ = montecarlo.schedule(clkinv["points"][:1], None, clkinv["limits"])
    cell = clkinv["cell"]
    text = spice.characterisation_deck(CLKINV, cell["ports"], clkinv["netlist"], order, arcs.input_pins(cell), ["Y"],
                                       "options", options=".option reltol=1e-4", thresholds=clkinv["limits"])
    assert f"\n{spice.SOLVER_OPTIONS}\n.option reltol=1e-4\n" in text
    progress("probe deck, klu deck and a deck with its own options carry the solver line")


def test_stress_deck_has_solver_options(clkinv, tmp_path):
    stress.operating_points(CLKINV, clkinv["cell"]["ports"], clkinv["netlist"], ["A"], tmp_path)
    assert spice.has_solver_options((tmp_path / "stress.sp").read_text())
    progress("stress deck carries the solver line")


def test_vtp_decks_have_solver_options(tmp_path):
    vtp.measure(tmp_path)
    for name in ("sweep.sp", "op.sp"):
        assert spice.has_solver_options((tmp_path / name).read_text()), name
    progress("vtp sweep and operating point decks carry the solver line")


def test_delvto_deck_has_solver_options(clkinv):
    ports, input_pin, output_pin = delvto.pins(clkinv["cell"])
    plans = [delvto.probe_plan(point, clkinv["limits"]) for point in delvto.grid_points(clkinv["cell"])]
    text = delvto.deck("solver check", spice.model_includes("tt"), clkinv["netlist"], CLKINV, ports, input_pin,
                       output_pin, plans, clkinv["limits"])
    assert spice.has_solver_options(text)
    progress("delvto deck carries the solver line")


# Presence check

def test_deck_without_solver_options_fails(clkinv):
    deck = (clkinv["root"] / "probe" / "deck.sp").read_text()
    assert not spice.has_solver_options(strip_solver(deck))
    assert not spice.has_solver_options(strip_solver(deck).replace("\n.temp 25\n", "\n.temp 25\n.options klu\n"))
    assert not spice.has_solver_options(deck.replace(spice.SOLVER_OPTIONS, f"{spice.SOLVER_OPTIONS}\n{SPARSE}"))
    assert spice.has_solver_options(strip_solver(deck).replace("\n.temp 25\n", "\n.temp 25\n.OPTION noinit KLU\n"))
    assert spice.has_solver_options(strip_solver(deck).replace("\n.temp 25\n", "\n.temp 25\n.options klu\n.options noinit\n"))
    progress("decks without KLU and noinit, or with Sparse after them, fail the check")

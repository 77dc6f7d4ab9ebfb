"""Numerical error of the characterisation step"""

import concurrent.futures
import os
from pathlib import Path

import pytest

from futlib import montecarlo, spice

CELL = "sky130_fd_sc_hd__clkinv_8"
REFERENCE_FRACTION = 0.02
REFERENCE_RAMP_STEPS = 20
REFERENCE_OPTIONS = ".option reltol=1e-4"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def bound(value):
    return max(0.05 * abs(value), 2e-12)


def worst_ratio(tested, reference):
    """Largest error over its bound among every point and table, with where it is."""
    worst = (0.0, None)
    for key, entry in reference.items():
        if key not in tested:
            raise KeyError(f"point {key} missing from the tested run")
        for table in TABLES:
            ratio = abs(tested[key][table] - entry[table]) / bound(entry[table])
            if ratio > worst[0] or worst[1] is None:
                worst = (ratio, (key, table, tested[key][table], entry[table]))
    return worst


def _run_chunk(arguments):
    cell_record, netlist_path, run_dir, points, limits, plans, charge, options = arguments
    order, keys = montecarlo.schedule(points, plans, limits)
    charge_indices = {index for index, key in enumerate(keys) if key in charge}
    text = montecarlo.deck_for(cell_record, netlist_path, Path(netlist_path).read_text(), order, charge_indices, "reference",
                               limits, run_dir)
    text = text.replace("\n.control", f"\n{options}\n.control", 1)
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    deck = Path(run_dir) / "deck.sp"
    deck.write_text(text)
    run = spice.run(deck, allow_failed_measures=True)
    measured, non_switching = montecarlo.parse_points(run, order, keys, charge_indices, limits)
    if non_switching:
        raise montecarlo.CharacteriseError(f"{deck}: reference run did not switch at {non_switching[:4]}")
    return measured


def test_worst_ratio_picks_largest_in_both_orders():
    print("worst error picked regardless of order")
    reference = {"a": dict.fromkeys(TABLES, 100e-12), "b": dict.fromkeys(TABLES, 100e-12)}
    first = {"a": dict.fromkeys(TABLES, 100.2e-12), "b": dict.fromkeys(TABLES, 100.4e-12)}
    second = {"a": dict.fromkeys(TABLES, 100.4e-12), "b": dict.fromkeys(TABLES, 100.2e-12)}
    assert worst_ratio(first, reference)[1][0] == "b"
    assert worst_ratio(second, reference)[1][0] == "a"
    assert worst_ratio(first, reference)[0] == pytest.approx(0.4 / 5)


def test_worst_ratio_bound_edges():
    print("error bound is 5% or 2 ps, whichever is larger")
    small = {"a": dict.fromkeys(TABLES, 10e-12)}
    assert worst_ratio({"a": dict.fromkeys(TABLES, 10.2e-12)}, small)[0] == pytest.approx(0.1)
    large = {"a": dict.fromkeys(TABLES, 1e-9)}
    assert worst_ratio({"a": dict.fromkeys(TABLES, 1.005e-9)}, large)[0] == pytest.approx(0.1)


def test_worst_ratio_missing_point_fails():
    print("a point missing from the tested run fails")
    with pytest.raises(KeyError):
        worst_ratio({}, {"a": dict.fromkeys(TABLES, 1e-10)})


def test_step_error_below_tenth_of_bound(tmp_path, fresh_clkinv):
    """Every grid point of the fresh clkinv_8 against a run at a quarter of the step."""
    build, arc_list, probe, result = (fresh_clkinv[name] for name in ("build", "arcs", "probe", "result"))
    tested = result["points"]
    cell_record = build.kit_cell(CELL)
    limits = montecarlo.thresholds(build.header())
    points, charge = montecarlo.grid_points(arc_list)
    saved = montecarlo.STEP_FRACTION, montecarlo.RAMP_STEPS
    try:
        montecarlo.STEP_FRACTION, montecarlo.RAMP_STEPS = REFERENCE_FRACTION, REFERENCE_RAMP_STEPS
        plans = montecarlo.plans_from_probe(points, probe, limits, charge)
    finally:
        montecarlo.STEP_FRACTION, montecarlo.RAMP_STEPS = saved

    # Run the reference on the cores this process may use, one ngspice thread each
    cores = len(os.sched_getaffinity(0))
    chunk = max(len(points) // cores, 1)
    tasks = [(cell_record, str(build.fresh_netlist(CELL)), str(tmp_path / f"chunk{start // chunk:03d}"), points[start:start + chunk],
              limits, plans, charge, REFERENCE_OPTIONS) for start in range(0, len(points), chunk)]
    print(f"reference run of {len(points)} points in {len(tasks)} decks on {cores} cores")
    reference = {}
    with concurrent.futures.ProcessPoolExecutor(cores) as pool:
        for measured in pool.map(_run_chunk, tasks):
            reference.update(measured)
    ratio, where = worst_ratio(tested, reference)
    print(f"{len(reference)} points, worst numerical error {ratio:.3f} of the bound at {where}")
    assert ratio < 0.1

"""Flip-flop arcs, searches and their second simulation"""

import dataclasses
import math

import pytest

from futlib import flow, kit, montecarlo, spice
from futlib.checks import flipflop
from futlib.montecarlo import CharacteriseError
from futlib.sequential import arcs as ff_arcs
from futlib.sequential import characterise, decks

from conftest import BUILD

CELL = "sky130_fd_sc_hd__sdfrtp_1"


def report(message):
    print(f"test_sequential: {message}", flush=True)


@pytest.fixture(scope="module")
def kit_cell():
    return kit.read_cell(kit.liberty_path(), CELL)


@pytest.fixture(scope="module")
def prepared():
    """The build's kit facts and extracted netlist of sdfrtp_1, made where missing."""
    report(f"preparing {CELL} in {BUILD}")
    build = flow.Build(BUILD, jobs=2)
    build.prepare([CELL])
    return {"build": build, "cell": build.kit_cell(CELL), "netlist": build.fresh_netlist(CELL),
            "limits": montecarlo.thresholds(build.header())}


# Arcs and cases

def test_arcs_follow_the_kit(kit_cell):
    found = {arc.name: arc for arc in ff_arcs.sequential_arcs(kit_cell)}
    assert list(found) == ["Q_CLK_rising_edge", "Q_RESET_B_clear", "CLK_min_pulse_width", "D_setup_rising",
                           "D_hold_rising", "RESET_B_recovery_rising", "RESET_B_removal_rising", "RESET_B_min_pulse_width",
                           "SCD_setup_rising", "SCD_hold_rising", "SCE_setup_rising", "SCE_hold_rising"]
    assert found["Q_CLK_rising_edge"].tables() == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    assert found["Q_RESET_B_clear"].tables() == ("cell_fall", "fall_transition")
    assert [case.label for case in found["Q_CLK_rising_edge"].cases] == ["D", "SCD"]
    assert [case.label for case in found["Q_RESET_B_clear"].cases] == ["CLK0", "CLK1"]
    tables = sum(len(arc.tables()) for arc in found.values() if isinstance(arc, ff_arcs.Constraint))
    assert tables == 17


def test_select_pin_is_searched_storing_either_level(kit_cell):
    found = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}
    sce = found["SCE_setup_rising"]
    assert [(case.label, case.stored) for case in sce.table_cases("rise_constraint")] == [("D0SCD1", False), ("D1SCD0", True)]
    assert len(found["D_setup_rising"].table_cases("rise_constraint")) == 1
    assert found["D_setup_rising"].table_cases("fall_constraint")[0].stored is True
    assert found["CLK_min_pulse_width"].related_output_pin == "Q"


def test_hold_is_searched_from_either_stored_level(kit_cell):
    found = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}
    cases = found["D_hold_rising"].table_cases("fall_constraint")
    assert [(case.label, case.stored, case.keep) for case in cases] == [("SCE0SCD0Q0", False, False), ("SCE0SCD0", True, True)]
    assert len(found["SCE_hold_rising"].table_cases("rise_constraint")) == 4
    assert [case.label for case in found["RESET_B_min_pulse_width"].table_cases("fall_constraint")] == ["CLK0", "CLK1"]


def test_missing_ff_fails(kit_cell):
    with pytest.raises(ff_arcs.FunctionError):
        ff_arcs.sequential_arcs({**kit_cell, "ff": None})
    with pytest.raises(ff_arcs.FunctionError):
        ff_arcs.sequential_arcs({**kit_cell, "ff": {**kit_cell["ff"], "next_state": "(D&!SCE) | (X&SCE)"}})


def test_ranking_points_of_constraint_tables(kit_cell):
    found = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}
    setup = dataclasses.replace(found["D_setup_rising"], slews=(0.01, 0.255, 0.5, 1.0, 1.5), loads=(0.01, 0.1325, 0.255, 0.5, 1.5))
    assert setup.ranking_indices() == [(2, 3)]
    width = dataclasses.replace(found["CLK_min_pulse_width"], slews=(0.01, 0.255, 0.5, 1.5))
    assert width.ranking_indices() == [(2, 0)]
    assert found["D_setup_rising"].ranking_indices() == [(1, 1)]


# Picking the slower case

def _entries(first, second):
    return {"Q/0/0": {"paths": {"D": {"cell_rise": first, "rise_transition": 0.1, "cell_fall": 0.3, "fall_transition": 0.2},
                                "SCD": {"cell_rise": second, "rise_transition": 0.4, "cell_fall": 0.2, "fall_transition": 0.5}}},
            "S/0/0": {"searches": {"rise_constraint": {"A": {"value": first}, "B": {"value": second}}}}}


@pytest.mark.parametrize("first, second, chosen", [(0.5, 0.4, "D"), (0.4, 0.5, "SCD")])
def test_slower_path_and_larger_constraint_win(first, second, chosen):
    entries = characterise.worst_entries(_entries(first, second))
    delay = entries["Q/0/0"]
    assert delay["cell_rise"] == max(first, second)
    assert delay["rise_transition"] == (0.1 if chosen == "D" else 0.4)
    assert delay["chosen"]["cell_rise"] == chosen
    assert delay["cell_fall"] == 0.3 and delay["fall_transition"] == 0.2
    assert entries["S/0/0"]["rise_constraint"] == max(first, second)
    assert entries["S/0/0"]["chosen"]["rise_constraint"] == ("A" if chosen == "D" else "B")


# Reading a run

class FakeRun:
    def __init__(self, values, failed=()):
        self.values = values
        self.failed = set(failed)
        self.deck = "deck.sp"

    def value(self, name):
        if name not in self.values:
            raise spice.SpiceError(f"measurement {name} missing")
        return self.values[name]


def _search_item(kit_cell):
    setup = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}["D_setup_rising"]
    return characterise.Item(setup, "D_setup_rising/1/1", "rise_constraint", setup.table_cases("rise_constraint")[0],
                             0.5e-9, 0.5e-9)


def test_unbracketed_search_stops_and_names_the_point(kit_cell, prepared):
    item = _search_item(kit_cell)
    run = FakeRun({"bad_0": 1.0, "c_0": 1e-10, "lo_0": 0.9e-10, "trials_0": 9, "stalled_0": 0.0})
    with pytest.raises(CharacteriseError, match="D_setup_rising rise_constraint .* related slew 0.5 ns, constrained slew 0.5 ns"):
        characterise.parse(run, [item], prepared["limits"])


def test_garbled_search_result_fails(kit_cell, prepared):
    item = _search_item(kit_cell)
    with pytest.raises(spice.SpiceError):
        characterise.parse(FakeRun({"bad_0": 0.0, "lo_0": 0.9e-10, "trials_0": 9, "stalled_0": 0.0}), [item], prepared["limits"])


def test_stalled_transient_stops_the_build(kit_cell, prepared):
    item = _search_item(kit_cell)
    run = FakeRun({"bad_0": 0.0, "c_0": 1e-10, "lo_0": 0.9e-10, "trials_0": 9, "below_0": 0.0, "stalled_0": 1.0})
    with pytest.raises(CharacteriseError, match="stopped short twice"):
        characterise.parse(run, [item], prepared["limits"])


def test_sweep_lines_are_read_and_garbled_ones_fail():
    rows = decks.sweep_rows("sweep_3 1e-10 0 0.1 0.2 0 0\nsweep_3 1.02e-10 1 1.7 1.79 0 3e-10\n", 3)
    assert rows[1] == (1.02e-10, True, 1.7, 1.79, 0.0, 3e-10)
    assert decks.first_working(rows) == 1.02e-10
    with pytest.raises(decks.DeckError):
        decks.sweep_rows("sweep_3 1e-10 0 0.1\n", 3)
    with pytest.raises(decks.DeckError):
        decks.sweep_rows("sweep_3 1e-10 0 0.1 0.2 x 0\n", 3)
    with pytest.raises(decks.DeckError):
        decks.sweep_rows("nothing\n", 3)


def test_first_working_needs_every_later_offset_to_work():
    rows = [(0.0, False), (2.0, True), (4.0, False), (6.0, True), (8.0, True)]
    assert decks.first_working(rows) == 6.0
    assert decks.first_working(rows[:3]) is None


@pytest.mark.parametrize("gap, agrees", [(2.0e-12, True), (2.01e-12, False)])
def test_sweep_agreement_limit(gap, agrees):
    assert decks.sweep_agrees(100e-12, 100e-12 + gap) is agrees
    assert decks.sweep_agrees(100e-12 + gap, 100e-12) is agrees


# Constraint playback points and bound

def test_constraint_playback_points():
    points = flipflop.constraint_points([0.0, 1.0, 3.0], [0.0, 2.0])
    assert (0.0, 1.0) in points and (3.0, 1.0) in points
    assert (0.5, 0.0) in points and (2.0, 2.0) in points
    assert (1.5, 0.5) in points and (2.4, 1.4) in points
    assert len(points) == 2 * 1 + 2 * 2 + 4
    assert flipflop.constraint_points([0.0, 1.0, 3.0], []) == [(0.5, None), (2.0, None), (1.5, None), (2.4, None)]
    with pytest.raises(flipflop.PlaybackError):
        flipflop.constraint_points([1.0], [])


@pytest.mark.parametrize("error_ps, verdict", [(10.0, "pass"), (10.01, "miss"), (-10.01, "miss")])
def test_constraint_playback_bound(kit_cell, error_ps, verdict):
    setup = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}["D_setup_rising"]
    row = flipflop.row(CELL, setup, "rise_constraint", 0.5, 0.5, 0.2 + error_ps * 1e-3, 0.2, flipflop.CONSTRAINT_BOUND_NS)
    assert row["verdict"] == verdict


def test_one_dimensional_library_value():
    table = ([0.01, 0.5, 1.5], None, [[0.1, 0.3, 0.7]])
    assert math.isclose(flipflop.library_value(table, 1.0, None), 0.5)
    assert math.isclose(flipflop.library_value(table, 0.255, None), 0.2)


# The second simulation: bisection against a sweep in 2 ps steps

# the hold sweep takes the case that starts at the captured value, where the disturbance decides
CASES = {"D_hold_rising": 1}
SWEEPS = [("D_setup_rising", "rise_constraint"), ("D_hold_rising", "fall_constraint"),
          ("RESET_B_recovery_rising", "rise_constraint"), ("RESET_B_removal_rising", "rise_constraint"),
          ("CLK_min_pulse_width", "rise_constraint")]


def _search(prepared, name, table, index, case=0):
    constraint = {arc.name: arc for arc in ff_arcs.constraints(prepared["cell"])}[name]
    other = None if constraint.one_dimensional else 0.5e-9
    return decks.Search(index, prepared["cell"], constraint, table, constraint.table_cases(table)[case], 0.5e-9, other,
                        0.5e-15, prepared["limits"], spice.VDD)


def _run(prepared, items, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = decks.deck(prepared["cell"], prepared["netlist"], folder, items, "test")
    (folder / "deck.sp").write_text(text)
    return spice.run(folder / "deck.sp")


@pytest.fixture(scope="module")
def sweeps(prepared, tmp_path_factory):
    """Each constraint kind at slews 0.5 ns: its bisection, then a sweep in 2 ps steps from about 16 ps below to 16 ps above."""
    found = {}
    folder = tmp_path_factory.mktemp("sweeps")
    for number, (name, table) in enumerate(SWEEPS):
        report(f"bisection and sweep of {name} {table}")
        search = _search(prepared, name, table, 0, case=CASES.get(name, 0))
        run = _run(prepared, [search.control(decks.first_bracket(search.kind, search.lowest, search.highest))],
                   folder / f"bisect{number}")
        value = run.value("c_0")
        # the sweep's offsets lie on a 2 ps grid of their own, not on the bisection's value
        low = math.floor((value - 16e-12) / 2e-12) * 2e-12
        sweep = _search(prepared, name, table, 1, case=CASES.get(name, 0))
        run = _run(prepared, [sweep.sweep(low, low + 34e-12, 2e-12)], folder / f"sweep{number}")
        found[(name, table)] = {"value": value, "rows": decks.sweep_rows(run.output, 1),
                                "reference": run.values.get("ref_1")}
    return found


@pytest.mark.parametrize("name, table", SWEEPS)
def test_sweep_agrees_with_bisection(sweeps, name, table):
    found = sweeps[(name, table)]
    first = decks.first_working(found["rows"])
    report(f"{name} {table}: bisection {found['value'] * 1e12:.2f} ps, sweep {first * 1e12:.2f} ps")
    assert first is not None
    assert decks.sweep_agrees(found["value"], first)


def test_push_out_limit_at_the_edge(sweeps):
    found = sweeps[("D_setup_rising", "rise_constraint")]
    limit = (1 + decks.PUSH_OUT) * found["reference"]
    rows = found["rows"]
    first = decks.first_working(rows)
    index = [row[0] for row in rows].index(first)
    assert 0 < rows[index][5] <= limit
    before = rows[index - 1]
    assert before[5] == 0 or before[5] > limit


def test_disturbance_limit_at_the_edge(sweeps):
    rows = sweeps[("D_hold_rising", "fall_constraint")]["rows"]
    first = decks.first_working(rows)
    index = [row[0] for row in rows].index(first)
    # D falls after the clock with Q at 1, so the lowest Q after the edge stays above 90% of the supply
    assert rows[index][4] > (1 - decks.DISTURBANCE) * spice.VDD
    assert rows[index - 1][4] <= (1 - decks.DISTURBANCE) * spice.VDD or rows[index - 1][3] < 0.9 * spice.VDD


def test_setup_by_hand_from_the_sweep_delays(sweeps, prepared, tmp_path):
    """Work the rising setup from the sweep's stored clock-to-Q delays, and check it is not the falling one."""
    found = sweeps[("D_setup_rising", "rise_constraint")]
    limit = 1.1 * found["reference"]
    working = [offset for offset, _, _, settled, _, delay in found["rows"] if settled > 1.62 and 0 < delay <= limit]
    by_hand = min(offset for offset in working if all(offset2 in working for offset2, *_ in found["rows"] if offset2 > offset))
    report(f"setup rise by hand {by_hand * 1e12:.2f} ps, bisection {found['value'] * 1e12:.2f} ps")
    assert abs(by_hand - found["value"]) <= 2e-12
    search = _search(prepared, "D_setup_rising", "fall_constraint", 0)
    run = _run(prepared, [search.control(decks.first_bracket(search.kind, search.lowest, search.highest))], tmp_path / "fall")
    report(f"setup fall by bisection {run.value('c_0') * 1e12:.2f} ps")
    assert abs(run.value("c_0") - by_hand) > 20e-12


# Blocks

@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_cases_in_two_blocks_are_joined(first, second):
    parts = [{"S/0/0": {"searches": {"rise_constraint": {"A": {"value": first}}}}},
             {"S/0/0": {"searches": {"rise_constraint": {"B": {"value": second}}}}}]
    joined = characterise.combine_points(parts)
    assert joined["S/0/0"]["rise_constraint"] == 0.4
    assert set(joined["S/0/0"]["searches"]["rise_constraint"]) == {"A", "B"}


def test_rows_stay_whole_in_blocks(kit_cell):
    setup = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}["D_setup_rising"]
    case = setup.table_cases("rise_constraint")[0]

    def row(table, count):
        return [characterise.Item(setup, f"k{n}", table, case, 1e-10, 1e-10) for n in range(count)]

    delay = [characterise.Item(None, "c", None, None, 1e-10, None, pin="D")]
    rows = [row("rise_constraint", 20), row("rise_constraint", 20), row("fall_constraint", 20), delay, row("fall_constraint", 60)]
    blocks = characterise.blocks_of_rows(rows, 48)
    # the two rise rows stay together, and the fall rows after the charge item start a group of their own
    assert blocks == [[rows[0], rows[1]], [rows[2], rows[3]], [rows[4]]]


def test_rows_chain_their_brackets(prepared):
    setup = {arc.name: arc for arc in ff_arcs.constraints(prepared["cell"])}["D_setup_rising"]
    rows = characterise.constraint_rows(setup)
    assert len(rows) == 2 * 3 and all(len(row) == 3 for row in rows)
    lines, order = characterise._control(prepared["cell"], [rows[0], rows[1]], prepared["limits"], 0.5e-15, None,
                                         decks.CHAIN_HALF_WIDTH, spice.VDD)
    text = "\n".join(line for item in lines for line in item)
    assert "let lo_1 = c_0 - " in text
    assert "let lo_2 = c_1 + (c_1 - c_0) * " in text
    assert "let lo_3 = c_0 - " in text
    # a row shares its first search's reference clock-to-Q
    assert "let ref_1 = ref_0" in text and "meas tran ref_3 " in text


@pytest.mark.parametrize("cases, value", [
    ([(1.0, 0, 5), (2.0, 0, 5)], 2.0), ([(2.0, 0, 5), (1.0, 0, 5)], 2.0),
    ([(0.5, 2, 9), (1.0, 0, 5)], 1.0), ([(1.0, 0, 5), (0.5, 2, 9)], 1.0),
    ([(3.0, 1, 9), (1.0, 0, 5)], 3.0), ([(0.5, 2, 9), (0.4, 2, 9)], 0.5)])
def test_playback_takes_the_largest_case(cases, value):
    assert flipflop.written_case(cases) == value


def test_bracket_moves_out_to_the_edge_and_stops_at_its_limit(prepared, sweeps, tmp_path):
    """A bracket 60 ps above the setup edge moves down to it; one whose limit lies below the edge stops with bad 1.

    The second search takes the first one's reference, since its own would run at its limit, where Q never rises.
    """
    value = sweeps[("D_setup_rising", "rise_constraint")]["value"]
    moved = _search(prepared, "D_setup_rising", "rise_constraint", 0)
    limited = _search(prepared, "D_setup_rising", "rise_constraint", 1)
    limited.highest = value - 30e-12
    run = _run(prepared, [moved.control((f"{value + 60e-12:.6e}", 8e-12)), limited.control((value - 60e-12, value - 40e-12), "ref_0")],
               tmp_path)
    report(f"moved bracket found {run.value('c_0') * 1e12:.2f} ps in {run.value('trials_0'):.0f} trials")
    assert abs(run.value("c_0") - value) <= 1e-12 and run.value("bad_0") == 0
    assert run.value("bad_1") == 1
    item = characterise.Item(limited.constraint, "D_setup_rising/1/1", "rise_constraint", limited.case, 0.5e-9, 0.5e-9)
    with pytest.raises(CharacteriseError, match="top still fails"):
        characterise.parse(run, [characterise.Item(moved.constraint, "x", "rise_constraint", moved.case, 0.5e-9, 0.5e-9),
                                 item], prepared["limits"])


def test_search_step_is_converged(prepared, tmp_path, monkeypatch):
    """The step cap of 10 ps moves a search by at most 1 ps, a tenth of the bound, against 5 ps.

    The D hold from the opposite level at slews 0.5 ns moved most (0.93 ps) in a study of 68 searches.
    """
    found = {}
    for step in (10e-12, 5e-12):
        monkeypatch.setattr(decks, "MAX_STEP", step)
        searches = [_search(prepared, "D_hold_rising", "fall_constraint", 0, case=0),
                    _search(prepared, "CLK_min_pulse_width", "fall_constraint", 1)]
        run = _run(prepared, [search.control(decks.first_bracket(search.kind, search.lowest, search.highest))
                              for search in searches], tmp_path / f"step{step * 1e12:.0f}")
        found[step] = [run.value("c_0"), run.value("c_1")]
    moved = [abs(a - b) for a, b in zip(found[10e-12], found[5e-12])]
    report(f"10 ps against 5 ps: {', '.join(f'{value * 1e12:.2f} ps' for value in moved)}")
    assert max(moved) <= 1e-12


def test_point_rows_run_in_clock_slew_order(kit_cell):
    setup = {arc.name: arc for arc in ff_arcs.constraints(kit_cell)}["D_setup_rising"]
    points = [(setup, f"p{n}", slew, other) for n, (slew, other) in
              enumerate([(0.5e-9, 0.5e-9), (0.01e-9, 0.5e-9), (0.5e-9, 0.01e-9), (0.01e-9, 0.01e-9)])]
    rows = characterise.point_rows(points)
    assert [(row[0].table, row[0].slew, [item.other for item in row]) for row in rows] == [
        ("rise_constraint", 0.01e-9, [0.01e-9, 0.5e-9]), ("rise_constraint", 0.5e-9, [0.01e-9, 0.5e-9]),
        ("fall_constraint", 0.01e-9, [0.01e-9, 0.5e-9]), ("fall_constraint", 0.5e-9, [0.01e-9, 0.5e-9])]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_later_case_starts_from_the_earlier_value(prepared, tmp_path, order):
    """D's falling hold at slews 0.5 ns from either stored level, in both orders, writes the larger value."""
    hold = {arc.name: arc for arc in ff_arcs.constraints(prepared["cell"])}["D_hold_rising"]
    cases = hold.table_cases("fall_constraint")
    rows = [[characterise.Item(hold, "D_hold_rising/2/2", "fall_constraint", cases[k], 0.5e-9, 0.5e-9)] for k in order]
    lines, items = characterise._control(prepared["cell"], rows, prepared["limits"], 0.5e-15, None, decks.CHAIN_HALF_WIDTH,
                                         spice.VDD)
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "deck.sp").write_text(decks.deck(prepared["cell"], prepared["netlist"], folder, lines, "test"))
    run = spice.run(folder / "deck.sp")
    entries, _ = characterise.parse(run, items, prepared["limits"])
    entry = characterise.worst_entries(entries)["D_hold_rising/2/2"]
    found = entry["searches"]["fall_constraint"]
    report(f"order {order}: " + ", ".join(f"{label} {value['value'] * 1e12:.2f} ps in {value['trials']} trials"
                                          f"{' (bounded)' if value['below'] else ''}" for label, value in found.items()))
    switching, keeping = cases[0].label, cases[1].label
    assert entry["chosen"]["fall_constraint"] == switching
    assert entry["fall_constraint"] == found[switching]["value"]
    # the keeping case works at the switching case's value, so it ends after one trial when it comes second
    assert found[keeping]["below"] is (order == (0, 1))
    assert found[keeping]["value"] < found[switching]["value"] or found[keeping]["below"]


def test_only_an_aborted_transient_is_left_to_the_deck():
    assert spice._is_retried('doAnalyses: TRAN:  Timestep too small; time = 3.5e-09, timestep = 1.25e-23: trouble with node "x"')
    assert spice._is_retried("tran simulation(s) aborted")
    assert not spice._is_retried("Error: no such vector v(q)")
    assert spice._is_error("doAnalyses: TRAN:  Timestep too small; time = 3.5e-09")

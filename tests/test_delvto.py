"""delvto against the gate-series source on clkinv_8"""

import math

import pytest

from futlib import delvto, extract, kit, nbti, netlist, spice, vtp
from futlib.delvto import DelvtoError
from futlib.montecarlo import PLAN_SPAN_LIMIT

CELL = delvto.CELL
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# Tables over 1% other than the mid point's delays, with the difference
# (delvto less source, over source) measured by this test at 76.1 mV on every PMOS
KNOWN_MISSES = {
    ("mid", "rise_transition"): +0.0224,
    ("fast_light", "cell_rise"): +0.0114,
    ("fast_light", "rise_transition"): +0.0253,
    ("fast_heavy", "cell_rise"): +0.0250,
    ("fast_heavy", "rise_transition"): +0.0260,
    ("slow_light", "cell_rise"): -0.0287,
    ("slow_light", "cell_fall"): +0.1766,
    ("slow_heavy", "rise_transition"): +0.0259,
}

ZERO_SHIFT_LIMIT = 1e-3

# The thresholds and slew derate of the kit's tt header
KIT_LIMITS = {"lower": 0.2, "upper": 0.8, "input": 0.5, "output": 0.5, "derate": 1.0}


def made_up_row(name="fast_light", table="cell_rise", factor=1.0, source=100e-12):
    values = {entry: source for entry in delvto.TABLES}
    shifted = dict(values, **{table: source * factor})
    return delvto.point_row({"name": name, "slew": 1e-11, "load": 5e-16}, values, shifted)


# Real runs, made once for the module

@pytest.fixture(scope="module")
def record():
    return delvto.kit_record()


@pytest.fixture(scope="module")
def limits():
    return delvto.kit_limits()


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    root = tmp_path_factory.mktemp("delvto")
    print(f"\nextracting {CELL}")
    return extract.extract_cell(CELL, root / "tt", root / "work")


@pytest.fixture(scope="module")
def vtp_nom(tmp_path_factory):
    # Measure Vtp_nom here rather than read build/vtp, so the test needs no earlier build
    value = vtp.measure(tmp_path_factory.mktemp("delvto_vtp"))["vtp_nom"]
    print(f"Vtp_nom {value:.4f} V from futlib.vtp.measure")
    return value


@pytest.fixture(scope="module")
def shifts(fresh, vtp_nom):
    return delvto.hand_shifts(netlist.read(fresh), vtp_nom)


@pytest.fixture(scope="module")
def comparison(record, fresh, shifts, limits, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("delvto_runs")
    points = delvto.grid_points(record)
    print(f"comparing {len(points)} points at {max(shifts.values()) * 1e3:.2f} mV")
    rows = delvto.compare(record, fresh, shifts, points, run_dir, limits)
    print(delvto.table(rows))
    return {row["name"]: row for row in rows}, run_dir


# Kit thresholds

def test_kit_limits(limits):
    assert limits == KIT_LIMITS
    print(f"kit header thresholds {limits}")


def test_deck_follows_header_thresholds():
    limits = {"lower": 0.1, "upper": 0.9, "input": 0.45, "output": 0.55, "derate": 0.5}
    point = {"name": "mid", "slew": 0.1e-9, "load": 0.02e-12}
    plan = delvto.probe_plan(point, limits)
    assert plan["ramp"] == pytest.approx(0.1e-9 * 0.5 / 0.8, rel=1e-12)
    lines = delvto.point_lines(0, plan, "a", "y", limits)
    assert "meas tran cell_fall_0 trig v(a) val=0.81 rise=1 targ v(y) val=0.99 fall=1" in lines
    assert "meas tran fall_transition_0 trig v(y) val=1.62 fall=1 targ v(y) val=0.18 fall=1" in lines
    assert "meas tran cell_rise_0 trig v(a) val=0.81 fall=1 targ v(y) val=0.99 rise=1" in lines
    assert "meas tran rise_transition_0 trig v(y) val=0.18 rise=1 targ v(y) val=1.62 rise=1" in lines
    print("10/90 slew, 45/55 delay thresholds and derate 0.5 reach the deck")


def test_transitions_derated(tmp_path):
    output = "\n".join(f"{table}_0 = 1.0e-10" for table in delvto.TABLES)
    values = delvto.point_values(spice.Run(tmp_path / "deck.sp", output), 1, dict(KIT_LIMITS, derate=0.5))[0]
    assert values == {"cell_rise": 1e-10, "cell_fall": 1e-10, "rise_transition": 2e-10, "fall_transition": 2e-10}
    print("transitions are divided by the derate, delays are not")


def test_main_without_header_threshold_fails(tmp_path, capsys, monkeypatch):
    read_header = kit.read_header

    def without_lower(path):
        header = read_header(path)
        del header["thresholds"]["slew_lower_threshold_pct_rise"]
        return header

    monkeypatch.setattr(kit, "read_header", without_lower)
    out = tmp_path / "delvto.json"
    assert delvto.main(["--netlist", str(tmp_path / "nokit.sp"), "--run-dir", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "kit header has no slew_lower_threshold_pct_rise" in error
    assert not out.exists()


# Shifts and points

def test_hand_shift(shifts, vtp_nom, fresh):
    circuit = netlist.read(fresh)
    assert sorted(shifts) == sorted(device.name for device in circuit.pmos)
    assert len(shifts) == 12
    aratio = 1e-6 * 0.15e-6 / 6.3e-14
    assert aratio == pytest.approx(2.38, abs=0.005)
    expected = 0.1 * vtp_nom * (8 / nbti.tfail(0.01, 10, 2)) ** (1 / 6) / math.sqrt(aratio)
    for value in shifts.values():
        assert value == pytest.approx(expected, rel=1e-12)
    print(f"hand shift {expected * 1e3:.2f} mV on every PMOS")
    assert 0.070 < expected < 0.085


def test_min_pmos_area_is_the_kit_figure():
    assert kit.min_pmos_area(kit.models_fet_path()) == pytest.approx(delvto.MIN_PMOS_AREA_M2, rel=1e-12)


def test_grid_points(record):
    points = {point["name"]: (point["slew"], point["load"]) for point in delvto.grid_points(record)}
    expected = {
        "mid": (0.122474e-9, 0.0262825e-12),
        "fast_light": (0.01e-9, 0.0005e-12),
        "fast_heavy": (0.01e-9, 1.38154e-12),
        "slow_light": (1.5e-9, 0.0005e-12),
        "slow_heavy": (1.5e-9, 1.38154e-12),
    }
    assert list(points) == list(expected)
    for name, (slew, load) in expected.items():
        assert points[name] == (pytest.approx(slew, rel=1e-12), pytest.approx(load, rel=1e-12))


# Measured comparison

def test_mid_point_within_limit(comparison):
    rows, _ = comparison
    delvto.check_point(rows[delvto.MID])


def test_corners_recorded(comparison):
    rows, _ = comparison
    assert sorted(rows) == sorted([delvto.MID, *delvto.CORNERS])
    for name, table, difference in delvto.misses(rows.values()):
        if not (name == delvto.MID and table in delvto.GATED):
            listed = KNOWN_MISSES.get((name, table))
            note = f"listed at {listed:+.2%}" if listed is not None else "not listed"
            print(f"miss: {name} {table} {difference:+.3%} ({note})")
    new, cleared = delvto.reconcile(rows.values(), KNOWN_MISSES)
    assert not new, f"tables over 1% that are not listed: {new}"
    assert not cleared, f"listed tables that are now within 1%: {cleared}"


def test_decks(comparison, shifts):
    _, run_dir = comparison
    source = (run_dir / "source.sp").read_text()
    edited = (run_dir / "delvto.sp").read_text()
    for text in (source, edited):
        assert text.count("\ntran ") == text.count("\ndestroy all") == 5
        assert "\nsave v(a) v(y)\n" in text
        assert "set num_threads=1" in text
    assert "[delvto]" not in source and source.count("Vnbti_") == 0
    assert edited.index("[delvto] = dv_") < edited.index("\ntran ")
    assert edited.count("[delvto] = dv_") == len(shifts)
    aged = next(run_dir.glob("*_sources.sp")).read_text()
    assert aged.count("\nVnbti_") == len(shifts)


def test_zero_shift_agrees(record, fresh, limits, tmp_path):
    circuit = netlist.read(fresh)
    mid = [point for point in delvto.grid_points(record) if point["name"] == delvto.MID]
    rows = delvto.compare(record, fresh, {device.name: 0.0 for device in circuit.pmos}, mid, tmp_path, limits)
    for table, entry in rows[0]["tables"].items():
        print(f"zero shift, mid {table}: {entry['difference']:+.4%}")
        assert abs(entry["difference"]) < ZERO_SHIFT_LIMIT


# Comparison logic on made-up numbers

@pytest.mark.parametrize("table", delvto.GATED)
@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_mid_point_past_limit_fails(table, factor):
    row = made_up_row(delvto.MID, table, factor)
    with pytest.raises(DelvtoError, match=table):
        delvto.check_point(row)


@pytest.mark.parametrize("table", delvto.TABLES)
@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_mid_point_inside_limit_passes(table, factor):
    row = made_up_row(delvto.MID, table, factor)
    assert delvto.check_point(row) is row
    assert abs(row["tables"][table]["difference"]) == pytest.approx(0.0099)


@pytest.mark.parametrize("factor, sign", [(1.02, 1), (0.98, -1)])
def test_difference_sign_follows_delvto(factor, sign):
    difference = made_up_row(factor=factor)["tables"]["cell_rise"]["difference"]
    assert difference == pytest.approx(sign * 0.02)


def test_negative_delay_uses_its_magnitude():
    row = delvto.point_row({"name": "slow_light", "slew": 1.5e-9, "load": 5e-16},
                           {"cell_rise": 3e-10, "cell_fall": -10e-12, "rise_transition": 1e-10, "fall_transition": 1e-10},
                           {"cell_rise": 3e-10, "cell_fall": -9e-12, "rise_transition": 1e-10, "fall_transition": 1e-10})
    assert row["tables"]["cell_fall"]["difference"] == pytest.approx(0.1)


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_unlisted_corner_miss_is_new(factor):
    rows = [made_up_row("fast_light", "cell_fall", factor), made_up_row("slow_heavy")]
    assert delvto.reconcile(rows, {}) == ([("fast_light", "cell_fall")], [])
    assert delvto.reconcile(rows, {("fast_light", "cell_fall"): factor - 1}) == ([], [])


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_listed_corner_within_limit_is_cleared(factor):
    rows = [made_up_row("fast_light", "cell_fall", factor)]
    assert delvto.reconcile(rows, {("fast_light", "cell_fall"): 0.02}) == ([], [("fast_light", "cell_fall")])


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_mid_point_transition_is_listed_not_gated(factor):
    row = made_up_row(delvto.MID, "rise_transition", factor)
    assert delvto.check_point(row) is row
    assert delvto.reconcile([row], {}) == ([(delvto.MID, "rise_transition")], [])
    assert delvto.reconcile([row], {(delvto.MID, "rise_transition"): factor - 1}) == ([], [])


def test_mid_point_delay_is_never_listed():
    rows = [made_up_row(delvto.MID, "cell_rise", 1.05)]
    assert delvto.reconcile(rows, {}) == ([], [])
    assert delvto.misses(rows) == [(delvto.MID, "cell_rise", pytest.approx(0.05))]


def test_listing_of_an_unmeasured_point_is_ignored():
    rows = [made_up_row("fast_light")]
    assert delvto.reconcile(rows, {("slow_heavy", "cell_rise"): 0.02}) == ([], [])


# Missing or garbled measurements

@pytest.mark.parametrize("variant", ["source", "delvto"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_measurement_raises(variant, value):
    complete = {table: 100e-12 for table in delvto.TABLES}
    broken = dict(complete)
    if value is None:
        del broken["rise_transition"]
    else:
        broken["rise_transition"] = value
    measured = {"source": complete, "delvto": complete, variant: broken}
    with pytest.raises(DelvtoError, match=f"{variant} rise_transition"):
        delvto.point_row({"name": "mid", "slew": 1e-10, "load": 1e-14}, measured["source"], measured["delvto"])


def test_non_positive_transition_or_zero_source_raises():
    values = {table: 100e-12 for table in delvto.TABLES}
    point = {"name": "mid", "slew": 1e-10, "load": 1e-14}
    with pytest.raises(DelvtoError, match="fall_transition"):
        delvto.point_row(point, dict(values, fall_transition=-1e-12), values)
    with pytest.raises(DelvtoError, match="zero"):
        delvto.point_row(point, dict(values, cell_fall=0.0), values)


def test_missing_measurement_in_ngspice_output_raises(tmp_path):
    output = "\n".join(f"{table}_0 = 1.0e-10 targ= 2e-10 trig= 1e-10" for table in delvto.TABLES[:3])
    with pytest.raises(spice.SpiceError, match="fall_transition_0"):
        delvto.point_values(spice.Run(tmp_path / "deck.sp", output), 1, KIT_LIMITS)
    failed = output + "\nmeas tran fall_transition_0 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1 failed!"
    with pytest.raises(spice.SpiceError, match="fall_transition_0"):
        delvto.point_values(spice.Run(tmp_path / "deck.sp", failed), 1, KIT_LIMITS)


def test_probe_without_transition_raises():
    point = {"name": "mid", "slew": 1e-10, "load": 1e-14}
    probe = {"cell_rise": 1e-10, "cell_fall": -1e-11, "rise_transition": 5e-11}
    with pytest.raises(DelvtoError, match="fall_transition"):
        delvto.measured_plan(point, probe, KIT_LIMITS)
    plan = delvto.measured_plan(point, dict(probe, fall_transition=4e-11), KIT_LIMITS)
    assert plan["tmax"] == pytest.approx(4e-13)
    assert plan["t_second"] > plan["t0"] + plan["ramp"]


def test_stretched_plan_refused_with_the_point_named(monkeypatch):
    print("a window margin that stretches a delvto plan past the window limit is refused, naming the point")
    point = {"name": "slow_light", "slew": 1e-11, "load": 5e-16}
    probe = {"cell_rise": 10e-12, "cell_fall": 12e-12, "rise_transition": 1e-9, "fall_transition": 1e-9}
    plan = delvto.measured_plan(point, probe, KIT_LIMITS)
    assert (plan["t_second"] - plan["t0"]) / (plan["ramp"] + 12e-12 + 1e-9) < 3.6
    monkeypatch.setattr(delvto, "WINDOW_MARGIN", 3.0)
    with pytest.raises(DelvtoError, match=rf"^point slow_light: first window of .* longer than {PLAN_SPAN_LIMIT:g} times"):
        delvto.measured_plan(point, probe, KIT_LIMITS)


def test_delvto_read_back(fresh, tmp_path):
    circuit = netlist.read(fresh)
    shifts = {device.name: 0.076 for device in circuit.pmos}
    lines = [f"dv_{device.name.lower()} = -9.007190e-02" for device in circuit.pmos]
    right = [f"after_{device.name.lower()} = -1.660719e-01" for device in circuit.pmos]
    delvto.check_delvto_edits(spice.Run(tmp_path / "deck.sp", "\n".join(lines + right)), circuit, shifts)
    wrong = right[:-1] + [right[-1].replace("-1.660719e-01", "-9.007190e-02")]
    with pytest.raises(DelvtoError, match="after the edit"):
        delvto.check_delvto_edits(spice.Run(tmp_path / "deck.sp", "\n".join(lines + wrong)), circuit, shifts)
    with pytest.raises(spice.SpiceError, match="missing"):
        delvto.check_delvto_edits(spice.Run(tmp_path / "deck.sp", "\n".join(lines)), circuit, shifts)


# Cell and grid errors

def test_ports_list_and_record_give_the_same_pins(record):
    assert delvto.pins(PORTS) == delvto.pins(record) == (PORTS, "A", "Y")


def test_two_inputs_raise(record):
    two = dict(record, pins=record["pins"] + [{"name": "B", "direction": "input"}], ports=PORTS + ["B"])
    with pytest.raises(DelvtoError, match="one input"):
        delvto.pins(two)
    with pytest.raises(DelvtoError, match="one input"):
        delvto.pins(["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_non_inverting_cell_raises(record):
    arcs = [dict(arc, timing_sense="positive_unate") for arc in record["arcs"]]
    with pytest.raises(DelvtoError, match="negative_unate"):
        delvto.pins(dict(record, arcs=arcs))


def test_unequal_grids_raise(record):
    arc = record["arcs"][0]
    tables = dict(arc["tables"], cell_fall=dict(arc["tables"]["cell_fall"], index_2=[0.001, 0.01, 0.1]))
    with pytest.raises(DelvtoError, match="different grids"):
        delvto.grid_points(dict(record, arcs=[dict(arc, tables=tables)]))
    del tables["cell_fall"]
    with pytest.raises(DelvtoError, match="no cell_fall"):
        delvto.grid_points(dict(record, arcs=[dict(arc, tables=tables)]))


def test_missing_netlist_raises(record, limits, tmp_path):
    with pytest.raises(DelvtoError, match="missing"):
        delvto.compare(record, tmp_path / "nokit.sp", {}, delvto.grid_points(record), tmp_path, limits)


def test_wrong_cell_raises(record, fresh, limits, tmp_path):
    with pytest.raises(DelvtoError, match="not sky130_fd_sc_hd__nokit_1"):
        delvto.compare(dict(record, name="sky130_fd_sc_hd__nokit_1"), fresh, {}, delvto.grid_points(record), tmp_path,
                       limits)


def test_shift_on_no_pmos_raises(record, fresh, limits, tmp_path):
    with pytest.raises(netlist.NetlistError, match="no PMOS"):
        delvto.compare(record, fresh, {"X0": 0.05}, delvto.grid_points(record), tmp_path, limits)


def test_main_without_netlist_fails(tmp_path, capsys):
    out = tmp_path / "delvto.json"
    assert delvto.main(["--netlist", str(tmp_path / "nokit.sp"), "--run-dir", str(tmp_path), "--out", str(out)]) == 1
    assert "netlist missing" in capsys.readouterr().err
    assert not out.exists()

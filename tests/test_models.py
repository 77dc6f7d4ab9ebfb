"""Model include against the kit's full library section"""

import concurrent.futures
import re
import time

import pytest

from futlib import delvto, extract, montecarlo, spice
from futlib.spice import SpiceError

CLKINV = "sky130_fd_sc_hd__clkinv_8"
SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
AGREEMENT = 1e-4
SLEW = 0.1225e-9
LOAD = 26.3e-15
CLKINV_TABLES = delvto.TABLES
SDFRTP_VALUES = ("clk_q_rise", "clk_q_fall", "q_rise_transition", "q_fall_transition")
LOAD_TIMES = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
LOAD_LINE = re.compile(r"^\s*(" + "|".join(LOAD_TIMES) + r")\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# Clock edges of the sdfrtp_1 deck: 0.5 ns loads Q = 0, 2.5 ns Q = 1, 4.5 ns Q = 0
CLOCK_PERIOD = 2e-9
CLOCK_DELAY = 0.5e-9
D_RISE = 1.5e-9
D_FALL = 3.5e-9
SDFRTP_STOP = 6e-9


def load_seconds(run):
    found = dict(LOAD_LINE.findall(run.output))
    missing = [name for name in LOAD_TIMES if name not in found]
    if missing:
        raise SpiceError(f"{run.deck}: rusage printed no {missing}")
    return sum(float(found[name]) for name in LOAD_TIMES)


def relative(first, second):
    return abs(first - second) / abs(first)


# Decks

def clkinv_deck(path, netlist_path, models, limits):
    point = {"name": "mid", "slew": SLEW, "load": LOAD}
    plan = {**delvto.probe_plan(point, limits), "tmax": SLEW / 100}
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    path.write_text(delvto.deck(f"clkinv_8 model include check: {path.stem}", models, netlist_path, CLKINV,
                                ports, "A", "Y", [plan], limits, control=["rusage all"]))
    return path


def sdfrtp_deck(path, netlist_path, models, limits):
    ramp = montecarlo.full_ramp(SLEW, limits)
    low, high = limits["lower"] * spice.VDD, limits["upper"] * spice.VDD
    vin, vout = limits["input"] * spice.VDD, limits["output"] * spice.VDD
    lines = [f"* sdfrtp_1 model include check: {path.stem}"] + list(models) + [
        f'.include "{netlist_path}"',
        f".temp {spice.TEMPERATURE:g}",
        "Vvdd vdd 0 1.8",
        f"Vclk clk 0 pulse(0 1.8 {spice.format_time(CLOCK_DELAY)} {spice.format_time(ramp)} {spice.format_time(ramp)} "
        f"{spice.format_time(CLOCK_PERIOD / 2 - ramp)} {spice.format_time(CLOCK_PERIOD)})",
        f"Vd d 0 pwl(0 0 {spice.format_time(D_RISE)} 0 {spice.format_time(D_RISE + ramp)} 1.8 "
        f"{spice.format_time(D_FALL)} 1.8 {spice.format_time(D_FALL + ramp)} 0)",
        "Vreset_b reset_b 0 1.8",
        "Vscd scd 0 0",
        "Vsce sce 0 0",
        f"Xdut clk d reset_b scd sce 0 0 vdd vdd q {SDFRTP}",
        f"Cload q 0 {spice.format_cap(LOAD)}",
        ".control",
        "set num_threads=1",
        "save v(clk) v(q)",
        "rusage all",
        f"tran 1p {spice.format_time(SDFRTP_STOP)} 0 {spice.format_time(SLEW / 100)}",
        f"meas tran q_loaded find v(q) at={spice.format_time(D_RISE)}",
        f"meas tran clk_q_rise trig v(clk) val={vin:g} rise=2 targ v(q) val={vout:g} rise=1 td={spice.format_time(D_RISE)}",
        f"meas tran q_rise_transition trig v(q) val={low:g} rise=1 td={spice.format_time(D_RISE)} "
        f"targ v(q) val={high:g} rise=1 td={spice.format_time(D_RISE)}",
        f"meas tran clk_q_fall trig v(clk) val={vin:g} rise=3 targ v(q) val={vout:g} fall=1 td={spice.format_time(D_FALL)}",
        f"meas tran q_fall_transition trig v(q) val={high:g} fall=1 td={spice.format_time(D_FALL)} "
        f"targ v(q) val={low:g} fall=1 td={spice.format_time(D_FALL)}",
        "destroy all",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def timed_run(deck):
    started = time.monotonic()
    run = spice.run(deck)
    return run, time.monotonic() - started


# Real runs, made once for the module

@pytest.fixture(scope="module")
def limits():
    return delvto.kit_limits()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    root = tmp_path_factory.mktemp("models")
    print(f"\nextracting {CLKINV} and {SDFRTP}")
    paths = extract.extract_cells([CLKINV, SDFRTP], root / "tt", root / "work", jobs=2)
    return dict(zip([CLKINV, SDFRTP], paths))


@pytest.fixture(scope="module")
def runs(netlists, limits, tmp_path_factory):
    root = tmp_path_factory.mktemp("model_runs")
    decks = {
        ("clkinv_8", "continuous"): clkinv_deck(root / "clkinv_continuous.sp", netlists[CLKINV],
                                                spice.model_includes("tt", False), limits),
        ("clkinv_8", "full"): clkinv_deck(root / "clkinv_full.sp", netlists[CLKINV], spice.full_library_include("tt"),
                                          limits),
        ("sdfrtp_1", "continuous"): sdfrtp_deck(root / "sdfrtp_continuous.sp", netlists[SDFRTP],
                                                spice.model_includes("tt", True), limits),
        ("sdfrtp_1", "full"): sdfrtp_deck(root / "sdfrtp_full.sp", netlists[SDFRTP], spice.full_library_include("tt"),
                                          limits),
    }

    # Run side by side, because each full-library deck spends seconds parsing.
    # Keep each deck's error for its own test, so one failing cell doesn't hide the other.
    print("running 4 decks, two with the full library section")
    finished = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {key: pool.submit(timed_run, deck) for key, deck in decks.items()}
        for key, future in futures.items():
            try:
                finished[key] = future.result()
            except SpiceError as error:
                finished[key] = error
    return finished


def outcome(runs, cell, include):
    result = runs[(cell, include)]
    if isinstance(result, SpiceError):
        raise result
    return result


# Same results with either include

def test_clkinv_8_same_with_either_include(runs):
    continuous, _ = outcome(runs, "clkinv_8", "continuous")
    full, _ = outcome(runs, "clkinv_8", "full")
    for table in CLKINV_TABLES:
        ours, kits = continuous.value(f"{table}_0"), full.value(f"{table}_0")
        print(f"clkinv_8 {table}: {ours * 1e12:.4f} ps continuous, {kits * 1e12:.4f} ps full library")
        assert relative(kits, ours) <= AGREEMENT


def test_sdfrtp_1_same_with_either_include(runs):
    continuous, _ = outcome(runs, "sdfrtp_1", "continuous")
    full, _ = outcome(runs, "sdfrtp_1", "full")
    for run in (continuous, full):
        assert run.value("q_loaded") < 0.1 * spice.VDD
    for name in SDFRTP_VALUES:
        ours, kits = continuous.value(name), full.value(name)
        print(f"sdfrtp_1 {name}: {ours * 1e12:.4f} ps continuous with special_nfet, {kits * 1e12:.4f} ps full library")
        assert ours > 0
        assert relative(kits, ours) <= AGREEMENT


@pytest.mark.parametrize("cell", ["clkinv_8", "sdfrtp_1"])
def test_load_times(runs, cell):
    times = {}
    for include in ("continuous", "full"):
        run, wall = outcome(runs, cell, include)
        times[include] = load_seconds(run)
        print(f"{cell} {include}: models and netlist loaded in {times[include]:.3f} s, deck ran in {wall:.2f} s")
    assert times["continuous"] < times["full"]


def test_sdfrtp_1_fails_without_special_nfet(netlists, limits, tmp_path):
    deck = sdfrtp_deck(tmp_path / "sdfrtp_no_special.sp", netlists[SDFRTP], spice.model_includes("tt", False), limits)
    with pytest.raises(SpiceError, match=r"sdfrtp_no_special\.sp: .*unknown subckt.*special_nfet_01v8"):
        spice.run(deck)


def test_special_nfet_follows_the_netlist(netlists):
    assert spice.needs_special_nfet(netlists[SDFRTP].read_text())
    assert not spice.needs_special_nfet(netlists[CLKINV].read_text())


# Include errors

def test_include_lines():
    plain = spice.model_includes("tt", False)
    special = spice.model_includes("tt", True)
    assert plain[0] == special[0] == spice.CORNER_PARAMS
    assert [line.split("/")[-1] for line in plain[1:]] == [
        'parameters_fet_tt.spice"', 'parameters_res_nom.spice"', 'parameters_cap_nom.spice"',
        'models_global.spice"', 'models_fet.spice"',
    ]
    assert special[:len(plain)] == plain
    added = special[len(plain):]
    assert all("sky130_fd_pr__special_nfet_01v8__" in line for line in added)
    assert any(line.endswith('sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"') for line in added)


@pytest.mark.parametrize("corner", ["ss", "ff", "TT", ""])
def test_other_corner_raises(corner):
    with pytest.raises(SpiceError, match="corner"):
        spice.model_includes(corner)


@pytest.mark.parametrize("special_nfet", [False, True])
def test_missing_models_raise(tmp_path, monkeypatch, special_nfet):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="model file missing"):
        spice.model_includes("tt", special_nfet)
    with pytest.raises(SpiceError, match="model library missing"):
        spice.full_library_include("tt")


def test_missing_special_nfet_file_raises(tmp_path, monkeypatch):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"):
        (continuous / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert len(spice.model_includes("tt", False)) == 6
    with pytest.raises(SpiceError, match="special_nfet_01v8__"):
        spice.model_includes("tt", True)


def test_unknown_kit_raises():
    with pytest.raises(SpiceError, match="missing"):
        spice.model_includes("tt", pdk="nokit")
    with pytest.raises(SpiceError, match="missing"):
        spice.full_library_include("tt", pdk="nokit")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.model_includes("tt")


def test_missing_rusage_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    with pytest.raises(SpiceError, match="rusage"):
        load_seconds(spice.Run(deck, "Netlist loading time = 0.16\nNetlist parsing time = 0.03\n"))

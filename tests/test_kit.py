"""Kit reader tests"""

import json
from pathlib import Path

import pytest

from futlib import kit
from futlib.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


def report(message):
    print(f"[kit] {message}")


def find_key(data, key):
    """Paths in a JSON-like tree where key appears."""
    found = []
    if isinstance(data, dict):
        for name, value in data.items():
            if name == key:
                found.append(name)
            found += [f"{name}.{path}" for path in find_key(value, key)]
    elif isinstance(data, list):
        for number, value in enumerate(data):
            found += [f"{number}.{path}" for path in find_key(value, key)]
    return found


@pytest.fixture(scope="module")
def liberty():
    return kit.liberty_path()


@pytest.fixture(scope="module")
def header(liberty):
    return kit.read_header(liberty)


@pytest.fixture(scope="module")
def cells(liberty):
    return kit.read_cells(liberty, [CLKINV, SDFRTP, EBUFN])


def arcs_of(cell, **match):
    return [arc for arc in cell["arcs"] if all(arc.get(key) == value for key, value in match.items())]


# Kit paths

def test_kit_paths_exist():
    for function in (kit.liberty_path, kit.lef_path, kit.spice_path, kit.models_fet_path):
        path = function()
        report(f"{function.__name__}: {path}")
        assert path.is_file()
    assert kit.liberty_path().name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.models_fet_path().parts[-3:] == ("combined", "continuous", "models_fet.spice")


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for function in (kit.liberty_path, kit.lef_path, kit.spice_path, kit.models_fet_path):
        with pytest.raises(KitError, match="PDK_ROOT"):
            function()
    report("unset PDK_ROOT raises")


def test_unknown_pdk_raises():
    for function in (kit.liberty_path, kit.lef_path, kit.spice_path, kit.models_fet_path):
        with pytest.raises(KitError, match="nokit"):
            function("nokit")
    report("pdk nokit raises")


def test_missing_kit_file_raises(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit.liberty_path()
    with pytest.raises(KitError, match="models_fet.spice"):
        kit.models_fet_path()
    report("empty PDK_ROOT raises with the path")


def test_missing_input_file_raises(tmp_path):
    absent = tmp_path / "absent"
    for call in (
        lambda: kit.read_header(absent),
        lambda: kit.read_cell(absent, CLKINV),
        lambda: kit.lef_area(absent, CLKINV),
        lambda: kit.spice_ports(absent, CLKINV),
        lambda: kit.min_pmos_area(absent),
    ):
        with pytest.raises(KitError, match="absent"):
            call()
    report("missing input files raise")


# Library header

def test_kit_header(header):
    report(f"header of {header['library']}")
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["technology"] == "cmos"
    assert header["delay_model"] == "table_lookup"
    assert header["units"]["time_unit"] == "1ns"
    assert header["units"]["voltage_unit"] == "1V"
    assert header["units"]["capacitive_load_unit"] == [1.0, "pf"]
    assert set(header["units"]) == set(kit.UNIT_KEYS) | {"capacitive_load_unit"}

    thresholds = header["thresholds"]
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header["slew_derate_from_library"] == 1.0

    conditions = {entry["name"]: entry for entry in header["operating_conditions"]}
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert conditions["tt_025C_1v80"]["voltage"] == pytest.approx(1.8)
    assert conditions["tt_025C_1v80"]["temperature"] == pytest.approx(25.0)
    assert header["nom_voltage"] == pytest.approx(1.8)

    voltages = dict(header["voltage_map"])
    assert voltages["VPWR"] == pytest.approx(1.8)
    assert voltages["VGND"] == 0.0
    assert all(isinstance(entry, list) and len(entry) == 2 for entry in header["voltage_map"])


def test_kit_header_defaults_and_waveform(header):
    defaults = header["defaults"]
    report(f"{len(defaults)} defaults, other: {sorted(header['other'])}")
    assert all(name.startswith("default_") for name in defaults)
    assert defaults["default_max_transition"] == pytest.approx(1.5)
    assert "default_fanout_load" in defaults and "default_inout_pin_cap" in defaults
    assert "default_operating_conditions" not in defaults
    assert header["other"]["default_wire_load"] == "Small"
    assert header["other"]["in_place_swap_mode"] == "match_footprint"
    assert not set(defaults) & set(header["other"])

    waveform = header["normalized_driver_waveform"]
    assert header["driver_model"] == "ramp"
    assert waveform["name"] == "ramp"
    assert waveform["template"] == "driver_waveform_template"
    assert len(waveform["values"]) == len(waveform["index_1"])
    assert all(len(row) == len(waveform["index_2"]) for row in waveform["values"])

    templates = header["lu_table_templates"]
    assert templates["del_1_7_7"]["variable_1"] == "input_net_transition"
    assert templates["del_1_7_7"]["variable_2"] == "total_output_net_capacitance"
    assert "variable_2" not in templates["constraint_3_0_1"]


def test_small_header_is_read_not_assumed():
    header = kit.read_header(CASES / "small.lib")
    report(f"small header: {header['units']['time_unit']}, {header['units']['capacitive_load_unit']}")
    assert header["library"] == "small_tt"
    assert header["units"]["time_unit"] == "1ps"
    assert header["units"]["capacitive_load_unit"] == [1.0, "ff"]
    assert header["thresholds"]["input_threshold_pct_rise"] == 55.0
    assert header["thresholds"]["input_threshold_pct_fall"] == 45.0
    assert header["slew_derate_from_library"] == 0.5
    assert header["voltage_map"] == [["VDD", 1.2], ["VSS", 0.0]]
    assert list(header["defaults"]) == ["default_max_transition", "default_fanout_load"]
    assert header["normalized_driver_waveform"] is None
    assert header["operating_conditions"][0]["temperature"] == 40.0


# Cells

def test_clkinv_8(liberty):
    cell = kit.read_cell(liberty, CLKINV)
    report(f"{CLKINV}: {len(cell['pins'])} pins, {len(cell['arcs'])} arcs")
    assert cell["name"] == CLKINV
    assert cell["area"] == pytest.approx(16.2656)
    assert [pin["name"] for pin in cell["pg_pins"]] == ["VGND", "VNB", "VPB", "VPWR"]
    assert {pin["name"]: pin["pg_type"] for pin in cell["pg_pins"]}["VPWR"] == "primary_power"

    pins = {pin["name"]: pin for pin in cell["pins"]}
    assert list(pins) == ["A", "Y"]
    assert pins["A"]["direction"] == "input"
    assert "function" not in pins["A"]
    assert pins["Y"]["direction"] == "output"
    assert pins["Y"]["function"] == "(!A)"
    assert cell["ff"] is None

    assert len(cell["arcs"]) == 1
    arc = cell["arcs"][0]
    assert (arc["pin"], arc["related_pin"]) == ("Y", "A")
    assert arc["timing_type"] == "combinational"
    assert arc["timing_sense"] == "negative_unate"
    assert arc["when"] is None
    assert set(arc["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for table in arc["tables"].values():
        assert len(table["index_1"]) == 7 and len(table["index_2"]) == 7
        assert table["index_1"][0] == pytest.approx(0.01)
        assert table["index_1"][-1] == pytest.approx(1.5)
        assert table["index_1"] == sorted(table["index_1"])
        assert "values" not in table


def test_sdfrtp_1(cells):
    cell = cells[SDFRTP]
    report(f"{SDFRTP}: {len(cell['arcs'])} arcs, ff {cell['ff']['names']}")
    ff = cell["ff"]
    assert ff["names"] == ["IQ", "IQ_N"]
    assert ff["clocked_on"] == "CLK"
    assert ff["clear"] == "!RESET_B"
    assert "SCE" in ff["next_state"] and "D" in ff["next_state"]
    assert "preset" not in ff

    pins = {pin["name"]: pin for pin in cell["pins"]}
    assert pins["CLK"]["clock"] == "true"
    assert pins["Q"]["function"] == "IQ"

    for kind in ("setup_rising", "hold_rising"):
        arcs = arcs_of(cell, pin="D", timing_type=kind)
        assert len(arcs) == 1
        assert arcs[0]["related_pin"] == "CLK"
        assert "timing_sense" not in arcs[0]
        for name in ("rise_constraint", "fall_constraint"):
            table = arcs[0]["tables"][name]
            assert len(table["index_1"]) == 3 and len(table["index_2"]) == 3

    for kind in ("recovery_rising", "removal_rising"):
        arcs = arcs_of(cell, pin="RESET_B", timing_type=kind)
        assert len(arcs) == 1
        assert arcs[0]["related_pin"] == "CLK"
        assert list(arcs[0]["tables"]) == ["rise_constraint"]

    pulse = arcs_of(cell, pin="CLK", timing_type="min_pulse_width")
    assert len(pulse) == 1
    assert "index_2" not in pulse[0]["tables"]["rise_constraint"]
    assert len(pulse[0]["tables"]["rise_constraint"]["index_1"]) == 3

    clock_to_q = arcs_of(cell, pin="Q", related_pin="CLK")
    assert [arc["timing_type"] for arc in clock_to_q] == ["rising_edge"]
    assert arcs_of(cell, pin="Q", related_pin="RESET_B")[0]["timing_type"] == "clear"


def test_ebufn_4(cells):
    cell = cells[EBUFN]
    report(f"{EBUFN}: {[arc['timing_type'] for arc in cell['arcs']]}")
    pins = {pin["name"]: pin for pin in cell["pins"]}
    assert pins["Z"]["three_state"] == "(TE_B)"
    assert pins["Z"]["function"] == "(A)"
    assert "three_state" not in pins["A"]
    assert cell["ff"] is None

    for kind in ("three_state_enable", "three_state_disable"):
        arcs = arcs_of(cell, pin="Z", timing_type=kind)
        assert len(arcs) == 1
        assert arcs[0]["related_pin"] == "TE_B"
    disable = arcs_of(cell, pin="Z", timing_type="three_state_disable")[0]
    assert disable["tables"]["rise_transition"] == {"template": "scalar"}
    assert arcs_of(cell, pin="Z", related_pin="A")[0]["timing_sense"] == "positive_unate"


def test_no_table_values_in_cells(cells):
    for name, cell in cells.items():
        assert find_key(cell, "values") == [], name
    report("cell facts carry no table values")


def test_small_cell():
    cell = kit.read_cell(CASES / "small.lib", "small_inv")
    report(f"small_inv tables: {sorted(cell['arcs'][0]['tables'])}")
    tables = cell["arcs"][0]["tables"]
    assert tables["cell_rise"] == {"template": "grid_2_3", "index_1": [5.0, 50.0], "index_2": [1.0, 4.0, 16.0]}
    assert tables["rise_transition"] == {"template": "scalar"}
    assert cell["pg_pins"] == [
        {"name": "VDD", "pg_type": "primary_power", "voltage_name": "VDD"},
        {"name": "VSS", "pg_type": "primary_ground", "voltage_name": "VSS"},
    ]
    assert kit.read_cell(CASES / "small.lib", "small_inv_2")["arcs"] == []


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__clkinv_99", "sky130_fd_sc_hd__clkinv", "clkinv_8"])
def test_unknown_cell_raises(liberty, cell):
    with pytest.raises(KitError, match="not found"):
        kit.read_cell(liberty, cell)
    report(f"cell {cell} raises")


@pytest.mark.parametrize("case, cell, message", [
    ("header_open_brace.lib", "small_inv", "unbalanced"),
    ("header_extra_brace.lib", "small_inv", "unbalanced"),
    ("first_cell_open.lib", "small_inv", "unbalanced"),
    ("last_cell_open.lib", "small_inv_2", "unbalanced"),
    ("shifted_brace_header.lib", "small_inv", "header"),
    ("shifted_brace_cell.lib", "small_inv", "another cell"),
    ("syntax_error.lib", "small_inv", "liberty-parser"),
    ("unknown_template.lib", "small_inv", "unknown template"),
])
def test_garbled_liberty_raises(case, cell, message):
    with pytest.raises(KitError, match=message):
        kit.read_cell(CASES / case, cell)
    report(f"{case} raises ({message})")


@pytest.mark.parametrize("name", [*kit.THRESHOLD_KEYS, "slew_derate_from_library"])
def test_header_without_threshold_raises(tmp_path, name):
    lines = (CASES / "small.lib").read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split(":")[0].strip() != name]
    assert len(kept) == len(lines) - 1
    case = tmp_path / f"no_{name}.lib"
    case.write_text("".join(kept))
    with pytest.raises(KitError, match=f"has no {name}$"):
        kit.read_header(case)
    report(f"small.lib without {name} raises")


def test_garbled_header_raises():
    for case in ("header_open_brace.lib", "shifted_brace_header.lib"):
        with pytest.raises(KitError):
            kit.read_header(CASES / case)
    report("garbled headers raise")


# LEF and SPICE

def test_lef_area():
    area = kit.lef_area(kit.lef_path(), CLKINV)
    report(f"{CLKINV} LEF area {area} um2")
    assert area == pytest.approx(16.2656, abs=1e-9)
    assert kit.lef_area(CASES / "small.lef", "small_inv") == pytest.approx(1.38 * 2.72, abs=1e-9)
    with pytest.raises(KitError, match="no SIZE"):
        kit.lef_area(CASES / "small.lef", "small_inv_2")
    with pytest.raises(KitError, match="not found"):
        kit.lef_area(kit.lef_path(), "sky130_fd_sc_hd__clkinv")


def test_spice_ports():
    spice = kit.spice_path()
    ports = kit.spice_ports(spice, CLKINV)
    report(f"{CLKINV} ports {ports}")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    continued = kit.spice_ports(spice, "sky130_fd_sc_hd__sdfbbn_1")
    assert continued[-2:] == ["Q", "Q_N"]
    assert continued[0] == "CLK_N"

    assert kit.spice_ports(CASES / "small.spice", "small_inv") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.spice_ports(CASES / "small.spice", "small_inv_2") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(KitError, match="2 times"):
        kit.spice_ports(CASES / "small.spice", "small_inv_twice")
    with pytest.raises(KitError, match="not found"):
        kit.spice_ports(spice, "sky130_fd_sc_hd__clkinv")


# Minimum PMOS

def test_min_pmos_area_kit():
    found = kit.min_pmos_bin(kit.models_fet_path())
    report(f"minimum pfet_01v8_hvt bin {found['model']}: {found['lmin']} x {found['wmin']} = {found['area']} m2")
    assert found["area"] == pytest.approx(6.3e-14, abs=1e-20)
    assert found["lmin"] == pytest.approx(1.5e-7) and found["wmin"] == pytest.approx(4.2e-7)
    assert kit.min_pmos_area(kit.models_fet_path()) == found["area"]


def test_clkinv_8_aratio():
    width, length = 1.0e-6, 0.15e-6
    aratio = width * length / kit.min_pmos_area(kit.models_fet_path())
    report(f"{CLKINV} PMOS Aratio {aratio:.4f}")
    assert round(aratio, 2) == 2.38


@pytest.mark.parametrize("case, model", [
    ("models_smallest_first.spice", "phighvt_model.1"),
    ("models_smallest_last.spice", "phighvt_model.2"),
    ("models_near_tie.spice", "phighvt_model.2"),
])
def test_min_pmos_picks_least(case, model):
    found = kit.min_pmos_bin(CASES / case)
    report(f"{case}: {found['model']}")
    assert found["model"] == model
    assert found["area"] == pytest.approx(6.3e-14, abs=1e-20)


def test_min_pmos_near_tie_is_strict():
    # The larger bin of the pair differs from the least by one part in a million
    found = kit.min_pmos_bin(CASES / "models_near_tie.spice")
    assert found["wmin"] == 4.2e-7
    assert found["area"] < 1.5e-7 * 4.2000042e-7


@pytest.mark.parametrize("case, message", [
    ("models_no_hvt.spice", "no .model bin"),
    ("models_no_wmin.spice", "no wmin"),
])
def test_min_pmos_bad_models_raise(case, message):
    with pytest.raises(KitError, match=message):
        kit.min_pmos_area(CASES / case)
    report(f"{case} raises")


# Written files

def test_write_kit(tmp_path):
    out = tmp_path / "kit"
    assert kit.main(["--out", str(out), "--cells", CLKINV, EBUFN]) == 0
    header = json.loads((out / "header.json").read_text())
    cell = json.loads((out / "cells" / f"{CLKINV}.json").read_text())
    pmos = json.loads((out / "pmos.json").read_text())
    report(f"wrote {sorted(path.name for path in out.rglob('*.json'))}")

    assert header["units"]["time_unit"] == "1ns"
    assert header["normalized_driver_waveform"]["name"] == "ramp"
    assert cell["lef_area"] == pytest.approx(16.2656, abs=1e-9)
    assert cell["ports"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert find_key(cell, "values") == []
    assert (out / "cells" / f"{EBUFN}.json").is_file()
    assert pmos["area"] == pytest.approx(6.3e-14, abs=1e-20)
    assert pmos["area_unit"] == "m2"


def test_write_kit_unknown_cell_fails(tmp_path):
    out = tmp_path / "kit"
    assert kit.main(["--out", str(out), "--cells", "sky130_fd_sc_hd__clkinv_99"]) == 1
    assert not out.exists()
    report("an unknown cell writes nothing")

"""Table lookup tests"""

import math
import re
import shutil
import subprocess

import pytest

from futlib import tables
from futlib.arcs import Arc, SideState
from futlib.lookup import TableError, interpolate, interpolate_table

NS = 1e-9
SLEWS = [0.1, 0.4, 1.6]
LOADS = [0.005, 0.02, 0.08]

# No table is a plane, so the cross term of the bilinear blend shows
TABLES = {
    "cell_rise": [[0.05, 0.11, 0.35], [0.08, 0.15, 0.42], [0.2, 0.29, 0.61]],
    "rise_transition": [[0.04, 0.13, 0.5], [0.09, 0.17, 0.55], [0.3, 0.36, 0.74]],
    "cell_fall": [[0.03, 0.07, 0.22], [0.06, 0.1, 0.27], [0.17, 0.21, 0.43]],
    "fall_transition": [[0.03, 0.08, 0.31], [0.07, 0.12, 0.36], [0.25, 0.28, 0.52]],
}
RISE = TABLES["cell_rise"]


def progress(message):
    print(f"[lookup] {message}")


def rise_at(slew, load):
    return interpolate(SLEWS, LOADS, RISE, slew, load)


# Inside the grid

def test_first_interval_of_both_axes():
    # dx1 = 0.075 / 0.3 = 0.25, dx2 = 0.009 / 0.015 = 0.6
    expected = 0.75 * 0.4 * 0.05 + 0.25 * 0.4 * 0.08 + 0.25 * 0.6 * 0.15 + 0.75 * 0.6 * 0.11
    assert expected == pytest.approx(0.095, abs=1e-15)
    value = rise_at(0.175, 0.014)
    progress(f"(0.175 ns, 0.014 pF) gives {value:.6f} ns, by hand 0.095")
    assert value == pytest.approx(0.095, rel=1e-12)


def test_last_interval_of_both_axes():
    # dx1 = 0.9 / 1.2 = 0.75, dx2 = 0.015 / 0.06 = 0.25
    expected = 0.25 * 0.75 * 0.15 + 0.75 * 0.75 * 0.29 + 0.75 * 0.25 * 0.61 + 0.25 * 0.25 * 0.42
    assert expected == pytest.approx(0.331875, abs=1e-15)
    value = rise_at(1.3, 0.035)
    progress(f"(1.3 ns, 0.035 pF) gives {value:.6f} ns, by hand 0.331875")
    assert value == pytest.approx(0.331875, rel=1e-12)


def test_axes_are_not_swapped():
    # Same fractions on the other axes: dx1 = 0.6, dx2 = 0.25
    expected = 0.4 * 0.75 * 0.05 + 0.6 * 0.75 * 0.08 + 0.6 * 0.25 * 0.15 + 0.4 * 0.25 * 0.11
    assert expected == pytest.approx(0.0845, abs=1e-15)
    assert rise_at(0.28, 0.00875) == pytest.approx(0.0845, rel=1e-12)


def test_grid_points_are_exact():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert rise_at(slew, load) == pytest.approx(RISE[i][j], rel=1e-12)
    progress("every grid point returns its own entry")


# Outside the grid

def test_extrapolates_below_both_axes():
    # First intervals, dx1 = -0.06 / 0.3 = -0.2, dx2 = -0.003 / 0.015 = -0.2
    expected = 1.2 * 1.2 * 0.05 - 0.2 * 1.2 * 0.08 + 0.2 * 0.2 * 0.15 - 1.2 * 0.2 * 0.11
    assert expected == pytest.approx(0.0324, abs=1e-15)
    value = rise_at(0.04, 0.002)
    progress(f"(0.04 ns, 0.002 pF) gives {value:.6f} ns, by hand 0.0324")
    assert value == pytest.approx(0.0324, rel=1e-12)


def test_extrapolates_above_both_axes():
    # Last intervals, dx1 = 1.8 / 1.2 = 1.5, dx2 = 0.09 / 0.06 = 1.5
    expected = 0.25 * 0.15 - 0.75 * 0.29 + 2.25 * 0.61 - 0.75 * 0.42
    assert expected == pytest.approx(0.8775, abs=1e-15)
    value = rise_at(2.2, 0.11)
    progress(f"(2.2 ns, 0.11 pF) gives {value:.6f} ns, by hand 0.8775")
    assert value == pytest.approx(0.8775, rel=1e-12)


def test_extrapolates_below_one_axis_and_above_the_other():
    # First slew interval at dx1 = -0.2, last load interval at dx2 = 1.5
    expected = -1.2 * 0.5 * 0.11 + 0.2 * 0.5 * 0.15 - 0.2 * 1.5 * 0.42 + 1.2 * 1.5 * 0.35
    assert expected == pytest.approx(0.453, abs=1e-15)
    assert rise_at(0.04, 0.11) == pytest.approx(0.453, rel=1e-12)


def test_just_past_the_last_load_uses_the_last_interval():
    # dx2 = 0.066 / 0.06 = 1.1 on the last slew row
    assert rise_at(1.6, 0.086) == pytest.approx(-0.1 * 0.29 + 1.1 * 0.61, rel=1e-12)
    assert rise_at(1.6, 0.08) == pytest.approx(0.61, rel=1e-12)


def test_extrapolation_follows_the_end_slope_in_either_order():
    rising = [[1.0, 2.0, 4.0]]
    falling = [[4.0, 2.0, 1.0]]
    loads = [1.0, 2.0, 4.0]
    assert interpolate([0.5], loads, rising, 0.5, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert interpolate([0.5], loads, rising, 0.5, 6.0) == pytest.approx(6.0, rel=1e-12)
    assert interpolate([0.5], loads, falling, 0.5, 0.0) == pytest.approx(6.0, rel=1e-12)
    assert interpolate([0.5], loads, falling, 0.5, 6.0) == pytest.approx(0.0, abs=1e-15)

    # Negative results are returned as they come
    assert interpolate([0.5], loads, falling, 0.5, 8.0) == pytest.approx(-1.0, rel=1e-12)
    progress("end slopes hold in both orders, negative results pass through")


# One-point axes

def test_single_row_ignores_slew():
    row = [RISE[0]]
    for slew in (0.01, 0.3, 5.0):
        assert interpolate([0.3], LOADS, row, slew, 0.014) == pytest.approx(0.05 + 0.6 * 0.06, rel=1e-12)
        assert interpolate([0.3], LOADS, row, slew, 0.11) == pytest.approx(0.11 + 1.5 * 0.24, rel=1e-12)


def test_single_column_ignores_load():
    column = [[row[0]] for row in RISE]
    for load in (0.0, 0.01, 1.0):
        assert interpolate(SLEWS, [0.01], column, 0.175, load) == pytest.approx(0.05 + 0.25 * 0.03, rel=1e-12)
        assert interpolate(SLEWS, [0.01], column, 0.04, load) == pytest.approx(0.05 - 0.2 * 0.03, rel=1e-12)


def test_single_point_is_constant():
    for slew, load in ((0.0, 0.0), (0.3, 0.01), (9.0, 2.0)):
        assert interpolate([0.3], [0.01], [[0.125]], slew, load) == 0.125


# Table form

def test_table_from_arc_tables():
    arc = Arc("case_inv", "Y", SideState("A", "negative_unate", ()), "combinational", SLEWS, LOADS)
    points = {}
    for name, rows in TABLES.items():
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                points.setdefault(f"{arc.name}/{i}/{j}", {})[name] = value * NS
    reduced = tables.arc_tables(arc, points)
    assert interpolate_table(reduced["cell_rise"], 0.175, 0.014) == pytest.approx(0.095, rel=1e-9)
    assert interpolate_table(reduced["cell_rise"], 1.3, 0.035) == pytest.approx(0.331875, rel=1e-9)


# Garbled tables and queries

def garbled_cases():
    good = {"index_1": SLEWS, "index_2": LOADS, "values": RISE}
    cases = {
        "empty index_1": dict(good, index_1=[], values=[]),
        "empty index_2": dict(good, index_2=[], values=[[], [], []]),
        "repeated slew": dict(good, index_1=[0.1, 0.4, 0.4]),
        "decreasing slew": dict(good, index_1=[0.1, 1.6, 0.4]),
        "repeated load": dict(good, index_2=[0.005, 0.005, 0.08]),
        "decreasing load": dict(good, index_2=[0.08, 0.02, 0.005]),
        "missing row": dict(good, values=RISE[:2]),
        "extra row": dict(good, values=RISE + [RISE[0]]),
        "short row": dict(good, values=[RISE[0], RISE[1][:2], RISE[2]]),
        "long row": dict(good, values=[RISE[0], RISE[1] + [0.5], RISE[2]]),
        "nan value": dict(good, values=[RISE[0], [0.08, math.nan, 0.42], RISE[2]]),
        "infinite value": dict(good, values=[RISE[0], RISE[1], [0.2, 0.29, math.inf]]),
        "text value": dict(good, values=[RISE[0], RISE[1], [0.2, "0.29", 0.61]]),
        "nan slew index": dict(good, index_1=[0.1, math.nan, 1.6]),
        "infinite load index": dict(good, index_2=[0.005, 0.02, math.inf]),
        "index as text": dict(good, index_1="0.1, 0.4, 1.6"),
        "values not rows": dict(good, values=[0.05, 0.11, 0.35]),
        "no values": {"index_1": SLEWS, "index_2": LOADS},
        "no index_2": {"index_1": SLEWS, "values": RISE},
    }
    return cases


@pytest.mark.parametrize("name", list(garbled_cases()))
def test_garbled_table_fails(name):
    with pytest.raises(TableError):
        interpolate_table(garbled_cases()[name], 0.175, 0.014)


@pytest.mark.parametrize("slew,load", [(math.nan, 0.014), (0.175, math.nan), (math.inf, 0.014),
                                       (0.175, -math.inf), (None, 0.014), (0.175, "0.014"), (True, 0.014)])
def test_garbled_query_fails(slew, load):
    with pytest.raises(TableError):
        rise_at(slew, load)


def test_not_a_table_fails():
    for table in (None, [SLEWS, LOADS, RISE], "cell_rise"):
        with pytest.raises(TableError):
            interpolate_table(table, 0.175, 0.014)


def test_table_error_is_a_lookup_error():
    assert issubclass(TableError, LookupError)


# Agreement with OpenSTA

# Off-grid inside, above and below the grid on both axes
STA_POINTS = [(0.23, 0.027), (2.0, 0.1), (0.06, 0.003)]

LIBERTY_HEADER = """library (lookup_case) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (typical) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : typical;
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell (case_inv) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
"""

NETLIST = """module lookup_top (A, Y);
  input A;
  output Y;
  case_inv u1 (.A(A), .Y(Y));
endmodule
"""

ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+u1/Y \(case_inv\)\s*$")


def quoted(values):
    return '"' + ", ".join(f"{value:g}" for value in values) + '"'


def liberty_text():
    lines = [LIBERTY_HEADER]
    for name, rows in TABLES.items():
        lines.append(f"                {name} (delay_3x3) {{\n")
        lines.append(f"                    index_1 ({quoted(SLEWS)});\n")
        lines.append(f"                    index_2 ({quoted(LOADS)});\n")
        lines.append(f"                    values ({', '.join(quoted(row) for row in rows)});\n")
        lines.append("                }\n")
    lines.append("            }\n        }\n    }\n}\n")
    return "".join(lines)


def script_text():
    lines = ["read_liberty lookup_case.lib", "read_verilog lookup_case.v", "link_design lookup_top",
             "set_cmd_units -time ns -capacitance pF", "report_units"]
    for number, (slew, load) in enumerate(STA_POINTS):
        lines += [f'puts "point {number}"',
                  f"set_input_transition {slew} [get_ports A]",
                  f"set_load {load} [get_ports Y]",
                  "report_checks -unconstrained -rise_from [get_ports A] -digits 6 -fields {slew cap}",
                  "report_checks -unconstrained -fall_from [get_ports A] -digits 6 -fields {slew cap}"]
    return "\n".join(lines) + "\n"


def parse_sta(text):
    """{point: {output edge: (cap, slew, delay)}} from the u1/Y rows of each path."""
    found = {}
    point = None
    for line in text.splitlines():
        marker = re.fullmatch(r"point (\d+)", line.strip())
        if marker:
            point = int(marker.group(1))
            continue
        row = ROW.match(line)
        if row:
            assert point is not None, f"path before any point marker: {line!r}"
            cap, slew, delay = (float(field) for field in row.group(1, 2, 3))
            edge = "rise" if row.group(5) == "^" else "fall"
            assert edge not in found.setdefault(point, {}), f"point {point} has two {edge} rows"
            found[point][edge] = (cap, slew, delay)
    return found


def test_lookup_matches_opensta(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (tmp_path / "lookup_case.lib").write_text(liberty_text())
    (tmp_path / "lookup_case.v").write_text(NETLIST)
    (tmp_path / "lookup_case.tcl").write_text(script_text())

    # Run OpenSTA on the case
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "lookup_case.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"sta exited with {run.returncode}:\n{output}"
    assert not re.search(r"\b(warning|error)\b", output, re.IGNORECASE), f"sta complained:\n{output}"

    # Check the report units before reading numbers
    assert re.search(r"^\s*time 1ns\s*$", output, re.MULTILINE), f"report time unit is not ns:\n{output}"
    assert re.search(r"^\s*capacitance 1pF\s*$", output, re.MULTILINE), f"report cap unit is not pF:\n{output}"

    # Compare each arc with the lookup
    found = parse_sta(output)
    assert sorted(found) == list(range(len(STA_POINTS))), f"points not all reported:\n{output}"
    for number, (slew, load) in enumerate(STA_POINTS):
        assert sorted(found[number]) == ["fall", "rise"], f"point {number} lacks an edge:\n{output}"
        for edge, (cap, output_slew, delay) in sorted(found[number].items()):
            delay_table = interpolate(SLEWS, LOADS, TABLES[f"cell_{edge}"], slew, load)
            slew_table = interpolate(SLEWS, LOADS, TABLES[f"{edge}_transition"], slew, load)
            progress(f"({slew} ns, {load} pF) Y {edge}: sta delay {delay:.6f} slew {output_slew:.6f}, "
                     f"lookup delay {delay_table:.6f} slew {slew_table:.6f}")
            assert cap == pytest.approx(load, abs=1e-6), f"sta loads Y with {cap} pF, not {load}"
            assert slew_table > 0, "negative slew would be clipped by sta"
            assert abs(delay - delay_table) < 1e-4, f"point {number} {edge} delay differs"
            assert abs(output_slew - slew_table) < 1e-4, f"point {number} {edge} slew differs"

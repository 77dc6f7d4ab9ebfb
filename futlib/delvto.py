"""delvto against the gate-series source"""

import argparse
import concurrent.futures
import json
import math
import sys
import time
from pathlib import Path

from futlib import kit, nbti, netlist, spice, vtp
from futlib.montecarlo import (PROBE_SETTLE, PROBE_SETTLE_PER_FARAD, T0, CharacteriseError, full_ramp, thresholds,
                               window_problem)

CELL = "sky130_fd_sc_hd__clkinv_8"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIMIT = 0.01
# The statement of work asks for the same delay within 1%; transitions are recorded
GATED = ("cell_rise", "cell_fall")

MID = "mid"
CORNERS = {"fast_light": (0, 0), "fast_heavy": (0, -1), "slow_light": (-1, 0), "slow_heavy": (-1, -1)}

# Hand-value ageing: p = 0.01 at 16 years, half the time under stress
P_HAND = 0.01
AGE_YEARS = 16.0
STRESS_FRACTION = 0.5
ETA_YEARS = 10.0
BETA = 2.0
MIN_PMOS_AREA_M2 = 6.3e-14

# Probe windows
PROBE_STEPS = 200

# The first edge settles for three transitions (within 1% of the rail) before
# the second edge starts, and the second needs only to pass the upper slew
# threshold. The step is a hundredth of the smaller of slew and transition, so
# the fast_heavy corner runs about 100k steps, most of the comparison's time.
SETTLE_TRANSITIONS = 3.0
TAIL_TRANSITIONS = 1.0
WINDOW_MARGIN = 1.2
STEP_DIVISOR = 100.0

REPORT = Path("build/sky130/reports/delvto_clkinv_8.json")


class DelvtoError(RuntimeError):
    """A comparison that can't be made or whose mid-grid point misses."""


# Cell pins

def pins(cell_record_or_ports):
    """Ports, input pin and output pin of a one-input inverting cell."""
    if isinstance(cell_record_or_ports, dict):
        record = cell_record_or_ports
        ports = list(record["ports"])
        inputs = [pin["name"] for pin in record["pins"] if pin["direction"] == "input"]
        outputs = [pin["name"] for pin in record["pins"] if pin["direction"] == "output"]
        senses = {arc.get("timing_sense") for arc in record.get("arcs", [])}
        if senses and senses != {"negative_unate"}:
            raise DelvtoError(f"{record.get('name')}: arcs are {sorted(map(str, senses))}, not negative_unate")
    else:
        ports = list(cell_record_or_ports)
        signals = [port for port in ports if port not in spice.POWER_PORTS]
        inputs, outputs = signals[:-1], signals[-1:]
    if len(inputs) != 1 or len(outputs) != 1:
        raise DelvtoError(f"expected one input and one output, got inputs {inputs} and outputs {outputs}")
    for pin in inputs + outputs:
        if pin not in ports:
            raise DelvtoError(f"pin {pin} is not among the ports {ports}")
    return ports, inputs[0], outputs[0]


def grid_points(cell_record, time_unit=1e-9, cap_unit=1e-12):
    """The mid point and the four corners of the cell's delay grid, in seconds and farads."""
    grids = set()
    for arc in cell_record["arcs"]:
        for name in TABLES:
            if name not in arc["tables"]:
                raise DelvtoError(f"{cell_record['name']}: arc {arc['related_pin']} to {arc['pin']} has no {name} table")
            entry = arc["tables"][name]
            grids.add((tuple(entry["index_1"]), tuple(entry["index_2"])))
    if len(grids) != 1:
        raise DelvtoError(f"{cell_record['name']}: tables have {len(grids)} different grids, expected one")
    slews, loads = grids.pop()
    if len(slews) < 3 or len(loads) < 3:
        raise DelvtoError(f"{cell_record['name']}: grid of {len(slews)} by {len(loads)} has no mid point")
    positions = {MID: (len(slews) // 2, len(loads) // 2), **CORNERS}
    return [{"name": name, "slew": slews[i] * time_unit, "load": loads[j] * cap_unit} for name, (i, j) in positions.items()]


# Ageing shifts

def hand_shifts(circuit, vtp_nom, p=P_HAND, age_years=AGE_YEARS, stress_fraction=STRESS_FRACTION,
                eta=ETA_YEARS, beta=BETA, min_area_m2=MIN_PMOS_AREA_M2):
    """Shift of every PMOS at one p, with every device stressed for the same fraction of its age."""
    failure = nbti.tfail(p, eta, beta)
    shifts = {}
    for device in circuit.pmos:
        aratio = device.gate_area_m2 / min_area_m2
        shifts[device.name] = nbti.shift(age_years * stress_fraction, failure, vtp_nom, aratio)
    return shifts


# Time plans

def usable(table, value):
    """A finite delay, which can be negative at slow slews, or a positive transition."""
    if value is None or not math.isfinite(value):
        return False
    return value > 0 if table.endswith("transition") else True


def probe_plan(point, limits):
    full = full_ramp(point["slew"], limits)
    settle = PROBE_SETTLE + PROBE_SETTLE_PER_FARAD * point["load"] + 3 * full
    t_second = T0 + full + settle
    return {**point, "t0": T0, "ramp": full, "t_second": t_second, "tstop": t_second + full + settle,
            "tmax": min(point["slew"] / 5, (full + settle) / PROBE_STEPS)}


def measured_plan(point, probe, limits):
    """Windows sized from the probe's delays and transitions, step from the smaller of slew and transition."""
    for table in TABLES:
        if not usable(table, probe.get(table)):
            raise DelvtoError(f"point {point['name']}: probe has no usable {table}")
    full = full_ramp(point["slew"], limits)
    first = full / 2 + max(probe["cell_fall"], 0.0) + SETTLE_TRANSITIONS * probe["fall_transition"]
    second = full / 2 + max(probe["cell_rise"], 0.0) + TAIL_TRANSITIONS * probe["rise_transition"]
    t_second = T0 + max(WINDOW_MARGIN * first, 1.2 * full)
    tstop = t_second + max(WINDOW_MARGIN * second, 1.2 * full)
    tmax = min(point["slew"], probe["rise_transition"], probe["fall_transition"]) / STEP_DIVISOR
    plan = {**point, "t0": T0, "ramp": full, "t_second": t_second, "tstop": tstop, "tmax": tmax}

    # Refuse a runaway plan
    problem = window_problem(plan, (probe["cell_fall"], probe["cell_rise"]),
                             (probe["fall_transition"], probe["rise_transition"]))
    if problem:
        raise DelvtoError(f"point {point['name']}: {problem}")
    return plan


# Deck

def point_lines(index, plan, input_node, output_node, limits, vdd=spice.VDD):
    if plan["ramp"] <= 0 or plan["tmax"] <= 0 or plan["t_second"] <= plan["t0"] + plan["ramp"] \
            or plan["tstop"] <= plan["t_second"] + plan["ramp"]:
        raise DelvtoError(f"point {plan['name']} has an impossible time plan: {plan}")
    low, high = limits["lower"] * vdd, limits["upper"] * vdd
    mid = limits["output"] * vdd
    width = plan["t_second"] - plan["t0"] - plan["ramp"]
    edge = f"trig v({input_node}) val={limits['input'] * vdd:g}"
    return [
        f"* point {index}: {plan['name']}, slew {plan['slew'] * 1e9:.7g} ns, load {plan['load'] * 1e12:.7g} pF",
        f"alter @v{input_node}[pulse] = [ 0 {vdd:g} {spice.format_time(plan['t0'])} {spice.format_time(plan['ramp'])} "
        f"{spice.format_time(plan['ramp'])} {spice.format_time(width)} 1 ]",
        f"alter cload = {spice.format_cap(plan['load'])}",
        f"tran {spice.format_time(plan['tmax'])} {spice.format_time(plan['tstop'])} 0 {spice.format_time(plan['tmax'])}",
        f"meas tran cell_fall_{index} {edge} rise=1 targ v({output_node}) val={mid:g} fall=1",
        f"meas tran fall_transition_{index} trig v({output_node}) val={high:g} fall=1 targ v({output_node}) val={low:g} fall=1",
        f"meas tran cell_rise_{index} {edge} fall=1 targ v({output_node}) val={mid:g} rise=1",
        f"meas tran rise_transition_{index} trig v({output_node}) val={low:g} rise=1 targ v({output_node}) val={high:g} rise=1",
        "destroy all",
    ]


def deck(title, models, netlist_path, cell, ports, input_pin, output_pin, plans, limits, control=(), vdd=spice.VDD):
    """One deck that measures both edges of every planned point, one transient a point."""
    input_node, output_node = spice.node(input_pin), spice.node(output_pin)
    lines = [f"* {title}"] + list(models) + [
        f'.include "{Path(netlist_path).resolve()}"',
        f".temp {spice.TEMPERATURE:g}",
        spice.SOLVER_OPTIONS,
        "",
        f"Vvdd vdd 0 {vdd:g}",
        f"V{input_node} {input_node} 0 pulse(0 0 0 1p 1p 1 2)",
        f"Xdut {spice.port_nodes(ports)} {cell}",
        f"Cload {output_node} 0 1f",
        "",
        ".control",
        "set num_threads=1",
        f"save v({input_node}) v({output_node})",
    ] + list(control)
    for index, plan in enumerate(plans):
        lines += point_lines(index, plan, input_node, output_node, limits, vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_values(run, count, limits):
    """The four tables of every point of a run, in seconds, transitions derated to library values."""
    values = []
    for index in range(count):
        entry = {table: run.value(f"{table}_{index}") for table in TABLES}
        for table in ("rise_transition", "fall_transition"):
            entry[table] /= limits["derate"]
        values.append(entry)
    return values


def delvto_control(circuit, shifts):
    """delvto edits with a read-back of each PMOS before and after."""
    lines = netlist.delvto_lines("xdut", shifts, circuit)
    for device in circuit.pmos:
        inner = f"@m.xdut.{device.name}.m{device.model}[delvto]".lower()
        name = device.name.lower()
        lines += [f"let after_{name} = {inner}", f"print dv_{name}", f"print after_{name}"]
    return lines


def check_delvto_edits(run, circuit, shifts, tolerance=1e-6):
    # Compare to a microvolt, because print gives seven digits
    for device in circuit.pmos:
        name = device.name.lower()
        before, after = run.value(f"dv_{name}"), run.value(f"after_{name}")
        expected = before - shifts.get(device.name, 0.0)
        if abs(after - expected) > tolerance:
            raise DelvtoError(f"{run.deck}: delvto of {device.name} is {after:.9g} V after the edit, expected {expected:.9g} V")


# Comparison

def relative_difference(source, delvto):
    if source == 0:
        raise DelvtoError("source value is zero, so no relative difference exists")
    return (delvto - source) / abs(source)


def point_row(point, source, delvto):
    """Both values and their relative difference for each table of one point."""
    row = {"name": point["name"], "slew": point["slew"], "load": point["load"], "tables": {}}
    for table in TABLES:
        values = []
        for variant, measured in (("source", source), ("delvto", delvto)):
            value = measured.get(table) if measured else None
            if not usable(table, value):
                raise DelvtoError(f"point {point['name']}: {variant} {table} is missing or unusable ({value})")
            values.append(value)
        row["tables"][table] = {"source": values[0], "delvto": values[1],
                                "difference": relative_difference(values[0], values[1])}
    return row


def misses(rows, limit=LIMIT):
    """Every (point, table, difference) whose difference exceeds the limit."""
    found = []
    for row in rows:
        for table in TABLES:
            difference = row["tables"][table]["difference"]
            if abs(difference) > limit:
                found.append((row["name"], table, difference))
    return found


def check_point(row, limit=LIMIT):
    over = [miss for miss in misses([row], limit) if miss[1] in GATED]
    if over:
        detail = ", ".join(f"{table} {difference:+.3%}" for _, table, difference in over)
        raise DelvtoError(f"point {row['name']}: delvto and gate-series source differ by more than {limit:.0%} ({detail})")
    return row


def reconcile(rows, known, limit=LIMIT):
    """Listable misses that aren't listed, and listed misses that no longer miss.

    Every corner table and the mid point's transitions are listable. The mid
    point's delays gate instead, in check_point.
    """
    found = {(name, table) for name, table, _ in misses(rows, limit) if not (name == MID and table in GATED)}
    measured = {row["name"] for row in rows}
    listed = {key for key in known if key[0] in measured}
    return sorted(found - listed), sorted(listed - found)


def compare(cell_record_or_ports, fresh_netlist, shifts, points, run_dir, limits, jobs=2):
    """Measure each point on the gate-series source netlist and with delvto, and table both.

    limits are the kit header's thresholds and derate, as kit_limits gives them.
    """
    ports, input_pin, output_pin = pins(cell_record_or_ports)
    fresh_path = Path(fresh_netlist)
    if not fresh_path.is_file():
        raise DelvtoError(f"fresh netlist missing: {fresh_path}")
    fresh_text = fresh_path.read_text()
    circuit = netlist.parse(fresh_text)
    if circuit.ports != ports:
        raise DelvtoError(f"{fresh_path}: ports {circuit.ports}, expected {ports}")
    if isinstance(cell_record_or_ports, dict) and cell_record_or_ports.get("name", circuit.name) != circuit.name:
        raise DelvtoError(f"{fresh_path} holds {circuit.name}, not {cell_record_or_ports['name']}")
    points = list(points)
    if not points:
        raise DelvtoError("no points to compare")
    models = spice.model_includes("tt", spice.needs_special_nfet(fresh_text))

    # Write the aged netlist
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    aged_path = run_dir / f"{circuit.name}_sources.sp"
    aged_path.write_text(netlist.with_gate_sources(fresh_text, shifts))
    common = (circuit.name, ports, input_pin, output_pin)

    # Probe the aged cell for windows and steps
    probe_plans = [probe_plan(point, limits) for point in points]
    probe_deck = run_dir / "probe.sp"
    probe_deck.write_text(deck(f"futlib delvto probe: {circuit.name}", models, aged_path, *common, probe_plans, limits))
    probe = point_values(spice.run(probe_deck), len(points), limits)
    plans = [measured_plan(point, values, limits) for point, values in zip(points, probe)]

    # Measure both variants on the same plans
    decks = {
        "source": (run_dir / "source.sp", deck(f"futlib delvto comparison: {circuit.name} gate-series source",
                                               models, aged_path, *common, plans, limits)),
        "delvto": (run_dir / "delvto.sp", deck(f"futlib delvto comparison: {circuit.name} delvto",
                                               models, fresh_path, *common, plans, limits,
                                               delvto_control(circuit, shifts))),
    }
    for path, text in decks.values():
        path.write_text(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {variant: pool.submit(spice.run, path) for variant, (path, _) in decks.items()}
        runs = {variant: future.result() for variant, future in futures.items()}
    check_delvto_edits(runs["delvto"], circuit, shifts)
    source = point_values(runs["source"], len(points), limits)
    delvto = point_values(runs["delvto"], len(points), limits)

    rows = []
    for point, plan, source_values, delvto_values in zip(points, plans, source, delvto):
        row = point_row(point, source_values, delvto_values)
        row["tmax"] = plan["tmax"]
        rows.append(row)
    return rows


# Report

def table(rows, limit=LIMIT):
    lines = [f"{'point':<11} {'slew (ns)':>9} {'load (pF)':>10} {'table':<16} {'source (ps)':>12} {'delvto (ps)':>12} {'diff':>8}"]
    for row in rows:
        for name in TABLES:
            entry = row["tables"][name]
            flag = "  over" if abs(entry["difference"]) > limit else ""
            lines.append(f"{row['name']:<11} {row['slew'] * 1e9:9.4g} {row['load'] * 1e12:10.6g} {name:<16} "
                         f"{entry['source'] * 1e12:12.3f} {entry['delvto'] * 1e12:12.3f} {entry['difference']:+8.3%}{flag}")
    return "\n".join(lines)


def vtp_nominal(path, run_dir):
    """Vtp_nom from a stored sweep, or from a new one when none is stored."""
    path = Path(path)
    if path.is_file():
        return json.loads(path.read_text())["vtp_nom"], str(path)
    return vtp.measure(Path(run_dir) / "vtp")["vtp_nom"], "futlib.vtp.measure"


def kit_record(cell=CELL, pdk="sky130A"):
    """The kit's interface facts of a cell, with the port order of its SPICE netlist."""
    record = kit.read_cell(kit.liberty_path(pdk), cell)
    return {**record, "ports": kit.spice_ports(kit.spice_path(pdk), cell)}


def kit_limits(pdk="sky130A"):
    """Thresholds and slew derate of the kit's tt library header."""
    return thresholds(kit.read_header(kit.liberty_path(pdk)))


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.delvto",
                                     description="Compare delvto with the gate-series source on clkinv_8.")
    parser.add_argument("--netlist", type=Path, default=Path(f"build/sky130/tt/{CELL}.sp"),
                        help=f"extracted netlist of clkinv_8 (default: build/sky130/tt/{CELL}.sp)")
    parser.add_argument("--vtp", type=Path, default=Path("build/sky130/vtp/tt.json"),
                        help="Vtp_nom record, measured when missing (default: build/sky130/vtp/tt.json)")
    parser.add_argument("--run-dir", type=Path, default=Path("build/sky130/delvto"),
                        help="folder for the decks (default: build/sky130/delvto)")
    parser.add_argument("--out", type=Path, default=REPORT, help=f"JSON report to write (default: {REPORT})")
    return parser


def main(argv=None):
    args = argument_parser().parse_args(argv)

    started = time.monotonic()
    try:
        record = kit_record()
        limits = kit_limits()
        points = grid_points(record)
        circuit = netlist.read(args.netlist)
        vtp_nom, vtp_source = vtp_nominal(args.vtp, args.run_dir)
        min_area = kit.min_pmos_area(kit.models_fet_path())
        shifts = hand_shifts(circuit, vtp_nom, min_area_m2=min_area)
        print(f"{circuit.name}: {len(shifts)} PMOS, Vtp_nom {vtp_nom:.4f} V from {vtp_source}, "
              f"shift {min(shifts.values()) * 1e3:.2f} to {max(shifts.values()) * 1e3:.2f} mV")
        rows = compare(record, args.netlist, shifts, points, args.run_dir, limits)
    except (DelvtoError, CharacteriseError, kit.KitError, netlist.NetlistError, spice.SpiceError, vtp.VtpError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))

    over = misses(rows)
    report = {
        "generator": "futlib",
        "command": " ".join(["python3 -m futlib.delvto", *(sys.argv[1:] if argv is None else argv)]),
        "cell": circuit.name,
        "netlist": str(args.netlist),
        "vtp_nom": vtp_nom,
        "vtp_source": vtp_source,
        "p": P_HAND,
        "age_years": AGE_YEARS,
        "stress_fraction": STRESS_FRACTION,
        "eta_years": ETA_YEARS,
        "beta": BETA,
        "min_pmos_area_m2": min_area,
        "thresholds": limits,
        "shifts": shifts,
        "limit": LIMIT,
        "points": rows,
        "misses": [{"point": name, "table": table_name, "difference": difference} for name, table_name, difference in over],
        "wall_seconds": time.monotonic() - started,
    }
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {args.out}")

    # Fail on the mid point only, because corner misses are listed rather than gated
    mid_misses = [miss for miss in over if miss[0] == MID]
    for name, table_name, difference in mid_misses:
        print(f"error: {name} {table_name} differs by {difference:+.3%}, above {LIMIT:.0%}", file=sys.stderr)
    return 1 if mid_misses else 0


if __name__ == "__main__":
    sys.exit(main())

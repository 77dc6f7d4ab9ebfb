"""ngspice runs and model includes"""

import hashlib
import os
import re
import string
import subprocess
from pathlib import Path

from . import workers

VDD = 1.8
TEMPERATURE = 25.0

# Corner switches that the combined library's .lib section sets before its includes
CORNER_PARAMS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"

# Select KLU over ngspice's default Sparse 1.3. noinit stops every transient
# printing its initial solution, which is otherwise most of a deck's output.
SOLVER_OPTIONS = ".options klu noinit"
OPTIONS_LINE = re.compile(r"^\s*\.options?\b(.*)$", re.IGNORECASE | re.MULTILINE)

RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed, named by its deck."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def combined_dir(pdk="sky130A"):
    return pdk_root() / pdk / "libs.tech" / "combined"


def model_includes(corner="tt", special_nfet=False, pdk="sky130A"):
    """Lines that load the continuous FET models of one corner.

    The full `sky130.lib.spice tt` section also pulls in the legacy discrete
    models, which take several seconds to parse and which no standard cell uses.
    """
    if corner != "tt":
        raise SpiceError(f"corner {corner!r} has no model include yet")
    combined = combined_dir(pdk)
    continuous = combined / "continuous"
    files = [
        continuous / f"parameters_fet_{corner}.spice",
        continuous / "parameters_res_nom.spice",
        continuous / "parameters_cap_nom.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
    ]
    if special_nfet:
        devices = pdk_root() / pdk / "libs.ref" / "sky130_fd_pr" / "spice"
        files.append(devices / f"sky130_fd_pr__special_nfet_01v8__{corner}.pm3.spice")
        files.append(devices / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice")
    for path in files:
        if not path.is_file():
            raise SpiceError(f"model file missing: {path}")
    return [CORNER_PARAMS] + [f'.include "{path}"' for path in files]


def full_library_include(corner="tt", pdk="sky130A"):
    """The kit's whole .lib section, for comparison with model_includes."""
    path = combined_dir(pdk) / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"model library missing: {path}")
    return [f'.lib "{path}" {corner}']


_file_hashes = {}
_version = None


def file_hash(path):
    """Content hash of a model file, read once a process while its size and time stay the same."""
    path = Path(path)
    try:
        status = path.stat()
    except FileNotFoundError as error:
        raise SpiceError(f"model file missing: {path}") from error
    key = (str(path), status.st_size, status.st_mtime_ns)
    if key not in _file_hashes:
        _file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[key]


def version():
    """What `ngspice -v` prints, which names the version and build of the simulator on the PATH."""
    global _version
    if _version is None:
        try:
            proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError as error:
            raise SpiceError(f"ngspice is not installed: {error}") from error
        text = proc.stdout.strip()
        if proc.returncode != 0 or "ngspice" not in text:
            raise SpiceError(f"`ngspice -v` printed no version (exit code {proc.returncode})")
        _version = text
    return _version


def needs_special_nfet(netlist_text):
    return "sky130_fd_pr__special_nfet_01v8" in netlist_text


def has_solver_options(deck_text):
    """True when the deck's .options lines select KLU with noinit and no other solver."""
    words = set()
    for match in OPTIONS_LINE.finditer(deck_text):
        words.update(match.group(1).lower().split())
    return {"klu", "noinit"} <= words and "sparse" not in words


MEASURE_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(?:\s|$)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\s.*failed!?\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+([A-Za-z_]\w*)\b", re.IGNORECASE)


class Run:
    """What one ngspice run printed: its values and the measurements that failed."""

    def __init__(self, deck, output):
        self.deck = Path(deck)
        self.output = output
        self.values = {}
        self.failed = set()
        for line in output.splitlines():
            failed = MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)
            if failed:
                self.failed.add(failed.group(1).lower())
                continue
            match = MEASURE_VALUE.match(line)
            if match:
                self.values[match.group(1).lower()] = float(match.group(2))

    def value(self, name):
        name = name.lower()
        if name in self.failed or name not in self.values:
            raise SpiceError(f"measurement {name} missing in {self.deck}")
        return self.values[name]


def run(deck, cwd=None, allow_failed_measures=False, retries=False):
    """Run one deck in batch mode on one thread.

    An error line, a non-zero exit or, unless allowed, a failed measurement
    stops the caller with the deck's path in the message. Failed measurements
    that are allowed come back in Run.failed for the caller to judge. With
    retries, a transient that ngspice aborted ("timestep too small") is no
    error here, because the deck runs it again and reports one that stopped
    short twice.
    ngspice is killed when the process that started it ends.
    """
    deck = Path(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=str(cwd or deck.parent), capture_output=True, text=True, env=env,
                              preexec_fn=workers.child_setup())
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice is not installed: {error}") from error
    output = proc.stdout + proc.stderr
    (deck.parent / (deck.stem + ".out")).write_text(output)
    result = Run(deck, output)
    problems = []
    for line in output.splitlines():
        if MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line):
            if not allow_failed_measures:
                problems.append(line.strip())
        elif retries and _is_retried(line):
            continue
        elif _is_error(line):
            problems.append(line.strip())
    if proc.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {proc.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {detail}")
    return result


def _is_retried(line):
    text = line.strip().lower()
    return "timestep too small" in text or text == "tran simulation(s) aborted"


def _is_error(line):
    text = line.strip().lower()
    if not text:
        return False
    if text.startswith("error") or "fatal error" in text:
        return True
    if "timestep too small" in text or "singular matrix" in text or "no such vector" in text:
        return True
    return False


def results(output):
    """Every `name = number` line that a deck printed, in order."""
    if isinstance(output, Run):
        output = output.output
    values = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def format_time(seconds):
    return f"{seconds * 1e12:.4f}p"


def format_cap(farads):
    return f"{farads * 1e15:.6f}f"


DECKS = Path(__file__).parent / "decks"

POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    return string.Template(path.read_text())


def node(pin):
    return pin.lower()


def port_nodes(ports):
    return " ".join(POWER_PORTS.get(port, node(port)) for port in ports)


def constant_pulse(level):
    return f"[ {level:g} {level:g} 0 1p 1p 1 2 ]"


# Three-state outputs
PULL_RESISTANCE = 20e3
# A disable delay ends where the output has moved this share of the supply from its driven level
DISABLE_SHARE = 0.1
PULL_OFF = 1e12
HOLD_MODEL = ".model futlib_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12"


def three_state_elements(output):
    """A hold source behind a switch and a pull resistor on a three-state output, both idle."""
    name = node(output)
    return [f"V_hold_{name} hold_{name} 0 pulse(0 0 0 1p 1p 1 2)",
            f"V_holdon_{name} holdon_{name} 0 pulse(0 0 0 1p 1p 1 2)",
            f"S_hold_{name} {name} hold_{name} holdon_{name} 0 futlib_hold",
            f"V_pull_{name} pull_{name} 0 0",
            f"R_pull_{name} {name} pull_{name} {PULL_OFF:g}"]


def idle_lines(outputs):
    """Lines that open every hold switch and turn every pull off, for a point that uses neither."""
    lines = []
    for output in outputs:
        name = node(output)
        lines += [f"alter @v_holdon_{name}[pulse] = {constant_pulse(0.0)}", f"alter r_pull_{name} = {PULL_OFF:g}"]
    return lines


def _side_lines(inputs, skip, levels, vdd):
    return [f"alter @v_{node(pin)}[pulse] = {constant_pulse(vdd if levels[pin] else 0.0)}" for pin in inputs if pin != skip]


def _check_thresholds(index, arc, thresholds):
    missing = [name for name in ("lower", "upper", "input", "output") if (thresholds or {}).get(name) is None]
    if missing:
        raise SpiceError(f"point {index} of {arc.name} has no {', '.join(missing)} threshold from the kit header")


def _check_plan(index, arc, point):
    if point["ramp"] <= 0 or point["tmax"] <= 0 or point["t_second"] <= point["t0"] + point["ramp"] or point["tstop"] <= point["t_second"] + point["ramp"]:
        raise SpiceError(f"point {index} of {arc.name} has an impossible time plan: {point}")


def three_state_block(index, point, arc, inputs, vdd, thresholds, three_state_outputs=()):
    """The control lines of one three-state grid point: a transient for each output edge.

    Enable starts the output at the opposite rail through the hold switch,
    which opens at time zero as .ic would release it. Disable pulls the
    output towards the opposite rail and ends where it has moved
    DISABLE_SHARE of the supply from the level it was driven to.
    """
    _check_thresholds(index, arc, thresholds)
    _check_plan(index, arc, point)
    name, low, high = node(arc.output), thresholds["lower"] * vdd, thresholds["upper"] * vdd
    falling = arc.related_edge() == "fall"
    pulse = (f"[ {vdd:g} 0 {format_time(point['t0'])} {format_time(point['ramp'])} {format_time(point['ramp'])} 1 2 ]" if falling
             else f"[ 0 {vdd:g} {format_time(point['t0'])} {format_time(point['ramp'])} {format_time(point['ramp'])} 1 2 ]")
    others = [output for output in three_state_outputs if output != arc.output]
    windows = (point["t_second"] - point["t0"], point["tstop"] - point["t_second"])
    enable = arc.timing_type == "three_state_enable"
    sections = []
    for number, ((_, _, output_edge), levels, window) in enumerate(zip(arc.edges(), arc.sides, windows), start=1):
        rising = output_edge == "rise"
        slew = (f"meas tran s{number}_{index} trig v({name}) val={low if rising else high:g} {output_edge}=1 "
                f"targ v({name}) val={high if rising else low:g} {output_edge}=1")
        if enable:
            measure = [f"meas tran d{number}_{index} trig v({node(arc.related_pin)}) val={thresholds['input'] * vdd:g} "
                       f"{'fall' if falling else 'rise'}=1 targ v({name}) val={thresholds['output'] * vdd:g} {output_edge}=1",
                       slew]
        else:
            # The released output's slew is the pull's, taken at the library's slew thresholds
            target = f"t{number}_{index}"
            measure = [f"let {target} = b{number}_{index} {'+' if rising else '-'} {DISABLE_SHARE * vdd:g}",
                       f"meas tran d{number}_{index} trig v({node(arc.related_pin)}) val={thresholds['input'] * vdd:g} "
                       f"{'fall' if falling else 'rise'}=1 targ v({name}) val=$&{target} {output_edge}=1",
                       slew]
        sections.append(template("three_state_edge.sp").substitute(
            driver=f"v_{node(arc.related_pin)}", pulse=pulse,
            side="\n".join(_side_lines(inputs, arc.related_pin, dict(levels), vdd) + idle_lines(others)),
            hold_control=f"v_holdon_{name}", hold=("[ 1 0 0 1p 1p 1 2 ]" if enable else constant_pulse(0.0)),
            hold_source=f"v_hold_{name}", hold_level=constant_pulse(0.0 if rising else vdd),
            pull_source=f"v_pull_{name}", pull_level=f"{0.0 if enable or not rising else vdd:g}",
            pull_name=f"r_pull_{name}", pull=f"{PULL_OFF if enable else PULL_RESISTANCE:g}",
            tstep=format_time(point["tmax"]), tstop=format_time(point["t0"] + window), tmax=format_time(point["tmax"]),
            edge=number, index=index, output=name, t0=format_time(point["t0"]), measure="\n".join(measure),
            t_last=format_time(point["t0"] + window - point["tmax"])).rstrip("\n"))
    return template("three_state.sp").substitute(
        index=index, arc=arc.name, slew_ns=f"{point['slew'] * 1e9:.7g}", load_pf=f"{point['load'] * 1e12:.7g}",
        load_name=f"c_{name}", load=format_cap(point["load"]), first=sections[0], second=sections[1])


def charge_block(index, point, probe, inputs, vdd, three_state_outputs=()):
    """The control lines of a charge point: the pin ramps up and down, an output through its hold switch with the driver off."""
    _check_plan(index, probe, point)
    levels = dict(probe.side)
    skip = probe.pin if probe.direction == "input" else None
    missing = [pin for pin in inputs if pin != skip and pin not in levels]
    if missing:
        raise SpiceError(f"point {index} of {probe.name} sets no level for {', '.join(missing)}")
    output = node(probe.output)
    fields = dict(index=index, arc=probe.name, slew_ns=f"{point['slew'] * 1e9:.7g}", load_pf=f"{point['load'] * 1e12:.7g}",
                  vdd=f"{vdd:g}", load_name=f"c_{output}", t0=format_time(point["t0"]), ramp=format_time(point["ramp"]),
                  width=format_time(point["t_second"] - point["t0"] - point["ramp"]), tstep=format_time(point["tmax"]),
                  tstop=format_time(point["tstop"]), tmax=format_time(point["tmax"]), t_second=format_time(point["t_second"]))
    if probe.direction == "input":
        return template("input_charge.sp").substitute(
            fields, input=node(probe.pin), driver=f"v_{node(probe.pin)}", load=format_cap(point["load"]),
            side="\n".join(_side_lines(inputs, probe.pin, levels, vdd) + idle_lines(three_state_outputs)))
    others = [name for name in three_state_outputs if name != probe.output]
    return template("capacitance.sp").substitute(
        fields, output=output, side="\n".join(_side_lines(inputs, None, levels, vdd) + idle_lines(others)),
        pull_name=f"r_pull_{output}", pull_off=f"{PULL_OFF:g}", hold_control=f"v_holdon_{output}",
        hold_source=f"v_hold_{output}")


def point_block(index, point, arc, inputs, vdd, thresholds, charge=False, three_state_outputs=()):
    """The control lines of one grid point: both input edges in one transient.

    thresholds are the kit header's, as montecarlo.thresholds gives them.
    Three-state arcs and output capacitances take blocks of their own.
    """
    if arc.timing_type == "capacitance":
        return charge_block(index, point, arc, inputs, vdd, three_state_outputs)
    if arc.three_state:
        return three_state_block(index, point, arc, inputs, vdd, thresholds, three_state_outputs)
    _check_thresholds(index, arc, thresholds)
    rising_first = arc.edges()[0][2] == "rise"
    low, high = thresholds["lower"] * vdd, thresholds["upper"] * vdd
    side = _side_lines(inputs, arc.related_pin, dict(arc.state.side), vdd) + idle_lines(three_state_outputs)
    fields = {
        "index": index,
        "arc": arc.name,
        "slew_ns": f"{point['slew'] * 1e9:.7g}",
        "load_pf": f"{point['load'] * 1e12:.7g}",
        "driver": f"v_{node(arc.related_pin)}",
        "vdd": f"{vdd:g}",
        "t0": format_time(point["t0"]),
        "ramp": format_time(point["ramp"]),
        "width": format_time(point["t_second"] - point["t0"] - point["ramp"]),
        "side": "\n".join(side),
        "load_name": f"c_{node(arc.output)}",
        "load": format_cap(point["load"]),
        "tstep": format_time(point["tmax"]),
        "tstop": format_time(point["tstop"]),
        "tmax": format_time(point["tmax"]),
        "input": node(arc.related_pin),
        "output": node(arc.output),
        "vin": f"{thresholds['input'] * vdd:g}",
        "vout": f"{thresholds['output'] * vdd:g}",
        "out1": "rise" if rising_first else "fall",
        "out2": "fall" if rising_first else "rise",
        "vstart1": f"{low:g}" if rising_first else f"{high:g}",
        "vend1": f"{high:g}" if rising_first else f"{low:g}",
        "vstart2": f"{high:g}" if rising_first else f"{low:g}",
        "vend2": f"{low:g}" if rising_first else f"{high:g}",
        "t_second": format_time(point["t_second"]),
        "t_last": format_time(point["tstop"] - point["tmax"]),
        "charge": "",
    }
    if charge:
        fields["charge"] = "\n".join([
            f"meas tran q1_{index} integ i(v_{node(arc.related_pin)}) from={format_time(point['t0'])} to={format_time(point['t_second'])}",
            f"meas tran q2_{index} integ i(v_{node(arc.related_pin)}) from={format_time(point['t_second'])} to={format_time(point['tstop'])}",
        ])
    _check_plan(index, arc, point)
    return template("point.sp").substitute(fields)


def characterisation_deck(cell, ports, netlist_path, arcs_points, inputs, outputs, label, *, thresholds, options="",
                          vdd=VDD, temperature=TEMPERATURE, special_nfet=False, charge_points=(), solver=SOLVER_OPTIONS,
                          three_state_outputs=()):
    """One deck holding every measurement of a cell, one transient a point.

    arcs_points is a list of (arc, point) pairs in measurement order.
    thresholds are the kit header's, as montecarlo.thresholds gives them.
    charge_points holds the indices whose input charge is integrated for the
    pin capacitance. options adds lines after the solver line, so a caller's
    own settings keep the solver. Each of three_state_outputs gets a hold
    switch and a pull resistor, which every point sets.
    """
    sources = [f"V_{node(pin)} {node(pin)} 0 pulse(0 0 0 1p 1p 1 2)" for pin in inputs]
    loads = [f"C_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    saved = [f"v({node(pin)})" for pin in inputs + outputs] + [f"v_{node(pin)}#branch" for pin in inputs]
    if three_state_outputs:
        loads.append(HOLD_MODEL)
        for pin in three_state_outputs:
            loads += three_state_elements(pin)
            saved.append(f"v_hold_{node(pin)}#branch")
    blocks = [point_block(index, point, arc, inputs, vdd, thresholds, index in charge_points, three_state_outputs)
              for index, (arc, point) in enumerate(arcs_points)]
    return template("characterise.sp").substitute(
        cell=cell,
        label=label,
        models="\n".join(model_includes("tt", special_nfet)),
        netlist=str(netlist_path),
        temperature=f"{temperature:g}",
        options="\n".join(line for line in (solver, options) if line),
        vdd=f"{vdd:g}",
        sources="\n".join(sources),
        ports=port_nodes(ports),
        loads="\n".join(loads),
        save="save " + " ".join(saved),
        points="\n".join(blocks),
    )

"""Library build stages"""

import hashlib
import json
import math
import sys
from pathlib import Path

from . import arcs as arcs_module
from . import (capacitance, extract, files, gridstore, kit, liberty, montecarlo, nbti, netlist, playback, readback, refine,
               spice, stress, tables, vtp, workers)
from .checks import flipflop
from .sequential import arcs as ff_arcs
from .sequential import characterise as ff_characterise
from .sequential import decks as ff_decks
from .sequential import refine as ff_refine
from .sequential import tables as ff_tables

PREFIX = "sky130_fd_sc_hd__"
KIT_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
MODEL_NAME = ('the statistical NBTI model of "Statistical model of NBTI and reliability simulation for analogue circuits", '
              'Sections 3 and 4')
# Kit name and the PDK variant under $PDK_ROOT that it reads
KITS = {"sky130": "sky130A"}
KIT = "sky130"
STRONG_P = 0.01
STRONG_AGE = 16.0


class FlowError(RuntimeError):
    """A stage that can't run on what the stage before it wrote."""


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def exact(value):
    """The shortest text that reads back as exactly value, so two distinct settings never share a name."""
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def age_tag(age):
    if not (math.isfinite(age) and age > 0):
        raise FlowError(f"age {age} must be positive")
    return f"{exact(age).replace('.', 'p')}y"


def run_tag(age, eta, beta, seed, samples, probabilities):
    """Run folder name from every setting that changes a shift.

    The signal probabilities enter by a short hash of their sorted values, and
    shifts.json inside the folder records them in full.
    """
    settings = f"eta{exact(eta)}_beta{exact(beta)}".replace(".", "p")
    return f"{age_tag(age)}_{settings}_seed{seed}_n{samples}_{probability_tag(probabilities)}"


def percentile_tag(percentile):
    if not (math.isfinite(percentile) and 0 < percentile < 100):
        raise FlowError(f"percentile {percentile} must lie between 0 and 100")
    return f"p{exact(percentile)}".replace(".", "p")


def aged_corner(age, percentile):
    return f"tt_nbti_{age_tag(age)}_{percentile_tag(percentile)}"


def aged_library_name(age, percentile):
    return f"{KIT_LIBRARY}_nbti_{age_tag(age)}_{percentile_tag(percentile)}"


def fresh_library_name():
    return f"{KIT_LIBRARY}_fresh"


def setting_problems(jobs=None, age=None, percentile=None, eta=None, beta=None, seed=None, samples=None,
                     probabilities=None, max_points=None):
    """Every value of a command line that no stage could use, found before any stage runs.

    probabilities maps a cell, or '*' for every cell, to {pin: p}. A value of
    None was not given.
    """
    problems = []
    if jobs is not None and jobs < 1:
        problems.append(f"--jobs {jobs}: at least one worker is needed")
    for name, value in (("age", age), ("eta", eta), ("beta", beta)):
        if value is not None and not (math.isfinite(value) and value > 0):
            problems.append(f"--{name} {value}: must be a positive number")
    if percentile is not None and not (math.isfinite(percentile) and 0 < percentile < 100):
        problems.append(f"--percentile {percentile}: must lie between 0 and 100, both excluded")
    if seed is not None and seed < 0:
        problems.append(f"--seed {seed}: must not be negative")
    if max_points is not None and max_points < 2:
        problems.append(f"--max-points {max_points}: an axis needs at least two points")
    if samples is not None and samples < 1:
        problems.append(f"--samples {samples}: at least one sample is needed")
    elif samples is not None and percentile is not None and not any(text.startswith("--percentile") for text in problems):
        try:
            tables.check_sample_count(samples, percentile)
        except tables.ReduceError as error:
            problems.append(f"--samples {samples}: {error}")
    for cell, values in (probabilities or {}).items():
        for pin, value in values.items():
            if not (math.isfinite(value) and 0.0 <= value <= 1.0):
                where = f"{cell.replace(PREFIX, '')}:{pin}" if cell != "*" else pin
                problems.append(f"--probability {where}={value}: must lie between 0 and 1")
    return problems


def signal_probabilities(build, cells, chosen):
    """Each cell's signal probabilities from the command line's, refused where they name a pin or cell it lacks.

    A pin given for every cell must be an input of at least one of them, and
    it applies to those that have it.
    """
    build.kit_facts(cells)
    inputs = {cell: arcs_module.input_pins(build.kit_cell(cell)) for cell in cells}
    strangers = sorted(set(chosen) - set(cells) - {"*"})
    if strangers:
        raise FlowError(f"signal probabilities given for {', '.join(strangers)}, which is not among --cells")
    for cell, values in chosen.items():
        if cell == "*" and len(cells) > 1:
            unknown = [pin for pin in values if not any(pin in pins for pins in inputs.values())]
            reason = f"no cell among {', '.join(cells)} has such an input"
        else:
            cell = cells[0] if cell == "*" else cell
            unknown = [pin for pin in values if pin not in inputs[cell]]
            reason = f"{cell} has no such input (its inputs are {', '.join(inputs[cell])})"
        if unknown:
            raise FlowError(f"signal probability for pin {', '.join(unknown)}, but {reason}")
    return {cell: {pin: value for pin, value in {**chosen.get("*", {}), **chosen.get(cell, {})}.items() if pin in inputs[cell]}
            for cell in cells}


def log(message):
    print(f"futlib: {message}", flush=True)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}: run the stage that writes it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not readable JSON: {error}") from error


def write_json(path, record):
    files.write_json(path, record)


def check_settings(path, record, **settings):
    """Stop on a record made with other settings than the build's, naming both, instead of reusing it."""
    differ = [name for name, value in settings.items() if record.get(name) != value]
    if differ:
        theirs = ", ".join(f"{name} {record.get(name)!r}" for name in differ)
        ours = ", ".join(f"{name} {settings[name]!r}" for name in differ)
        raise FlowError(f"{path} was made with {theirs}, but this build has {ours}; "
                        "use another build folder, or remove the record to make it again")
    return record


def probability_tag(probabilities):
    """Short hash of the signal probabilities, sorted, for the names of the records they change."""
    text = json.dumps(sorted(probabilities.items()))
    return "sp" + hashlib.sha256(text.encode()).hexdigest()[:8]


class Build:
    """One build folder. Everything that depends on the kit sits under a folder named for it."""

    def __init__(self, root="build", jobs=None, grid_dir=gridstore.GRID_DIR, kit_name=KIT):
        if kit_name not in KITS:
            raise FlowError(f"kit {kit_name} is not known (known: {', '.join(KITS)})")
        self.folder = Path(root)
        self.kit = kit_name
        self.root = self.folder / kit_name
        self.jobs = jobs
        self.grid_dir = Path(grid_dir)

    def drive(self, chains):
        """Run the chains of a stage over one pool, so no chain waits on another's serial work."""
        return workers.drive(chains, self.jobs, self.root)

    def record(self, path, **settings):
        """A stored record of this kit, refused when it was made with another kit or other settings."""
        return check_settings(path, read_json(path), kit=self.kit, **settings)

    def kit_cell(self, cell):
        return self.record(self.root / "kit" / "cells" / f"{cell}.json")

    def header(self):
        return self.record(self.root / "kit" / "header.json")

    def fresh_netlist(self, cell):
        return self.root / "tt" / f"{cell}.sp"

    def shared(self, stage):
        """Lock of a stage that every age shares, so two builds at once run it once and the second reuses it."""
        return files.lock(self.root / "locks" / f"{stage}.lock")

    def kit_facts(self, cells):
        with self.shared("kit"):
            missing = [cell for cell in cells if not (self.root / "kit" / "cells" / f"{cell}.json").is_file()]
            if missing or not (self.root / "kit" / "header.json").is_file():
                log(f"reading kit facts for {', '.join(cells)}")
                kit.write_kit(self.root / "kit", cells, KITS[self.kit], self.kit)

    # kit facts, extraction, devices and Vtp_nom
    def prepare(self, cells):
        self.kit_facts(cells)
        with self.shared("prepare"):
            pmos = self.record(self.root / "kit" / "pmos.json")
            for cell in cells:
                self.check_capacitance(cell)
                netlist.write_device_table(self.fresh_netlist(cell), self.root / "devices" / f"{cell}.json", pmos["area"],
                                           kit_name=self.kit)
            path = self.root / "vtp" / "tt.json"
            if not path.is_file():
                log("measuring Vtp_nom")
                record = vtp.measure(self.root / "vtp" / "run_tt")
                record.update(kit=self.kit, corner="tt", command="futlib (vtp stage)")
                write_json(path, record)
        return self.record(path, corner="tt")["vtp_nom"]

    def devices(self, cell):
        return self.record(self.root / "devices" / f"{cell}.json")["devices"]

    def check_capacitance(self, cell):
        """Extract the cell where needed and check every net of its RC netlist against the C-only extraction."""
        if not self.fresh_netlist(cell).is_file():
            log(f"extracting {cell}")
            extract.extract_cell(cell, self.root / "tt", self.root / "extract")
        c_only = self.root / "c" / f"{cell}.sp"
        if not c_only.is_file():
            extract.extract_cell(cell, self.root / "c", self.root / "extract", mode="c")
        try:
            record = capacitance.check_cell(cell, self.fresh_netlist(cell), c_only,
                                            self.root / "reports" / f"capacitance_{cell}.json")
        except capacitance.CapacitanceError as error:
            raise FlowError(f"capacitance check failed: {error}") from error
        log(f"capacitance of {len(record['nets'])} nets of {cell} matches the C-only extraction")
        return record

    def stress(self, cell, probabilities):
        """Stress fractions of a cell's PMOS devices, one record for each set of signal probabilities."""
        kit_cell = self.kit_cell(cell)
        inputs = arcs_module.input_pins(kit_cell)
        unknown = sorted(set(probabilities) - set(inputs))
        if unknown:
            raise FlowError(f"{cell} has no input pin {', '.join(unknown)} (its inputs are {', '.join(inputs)})")
        chosen = {pin: probabilities.get(pin, 0.5) for pin in inputs}
        tag = probability_tag(chosen)
        path = self.root / "stress" / f"{cell}_{tag}.json"
        storage = kit_cell.get("ff")
        with self.shared(f"stress_{cell}"):
            if path.is_file():
                record = self.record(path, signal_probabilities=chosen)
                # a flip-flop's record must hold the stored states it was solved over
                if storage is None or (record.get("storage") or {}).get("ff") == storage:
                    return record
                log(f"{path} was made without the stored states of {cell}, so it is made again")
            log(f"stress fractions of {cell}")
            return stress.build(cell, kit_cell["ports"], self.fresh_netlist(cell), inputs, chosen, path,
                                self.root / "stress" / f"run_{cell}_{tag}", kit_name=self.kit, storage=storage)

    def strong_shifts(self, cell, eta, beta, vtp_nom, probabilities):
        """Every PMOS at p = 0.01 and 16 years: the strongly aged netlist of grid refinement."""
        stress_record = self.stress(cell, probabilities)
        failure_time = float(nbti.tfail(STRONG_P, eta, beta))
        shifts = {}
        for device in self.devices(cell):
            if device["type"] != "pmos":
                continue
            vectors = [tuple(vector) for vector in stress_record["devices"][device["name"]]["vectors"]]
            stress_time = nbti.equivalent_stress_time(STRONG_AGE, vectors)
            shifts[device["name"]] = float(nbti.shift(stress_time, failure_time, vtp_nom, device["aratio"])) if stress_time > 0 else 0.0
        return shifts

    def refine_grid(self, cell, eta, beta, vtp_nom, probabilities, max_index=refine.MAX_INDEX):
        """Chain: refine a cell's grid on the fresh and strongly aged netlists and commit it to grid_dir."""
        kit_cell = self.kit_cell(cell)
        kit_arcs = self.kit_arcs(cell)
        fresh_text = self.fresh_netlist(cell).read_text()
        strong_text = netlist.with_gate_sources(fresh_text, self.strong_shifts(cell, eta, beta, vtp_nom, probabilities))
        work = self.root / "grids"
        work.mkdir(parents=True, exist_ok=True)
        strong_path = work / f"{cell}_strong.sp"
        files.write_text(strong_path, strong_text)
        log(f"refining the grid of {cell} on the fresh and strongly aged netlists")
        netlists = {"fresh": self.fresh_netlist(cell), "strong": strong_path}
        limits = montecarlo.thresholds(self.header())
        if kit_cell.get("ff"):
            groups = yield from ff_refine.refine_cell(kit_cell, kit_arcs, netlists, limits, work / f"run_{cell}", max_index)
        else:
            groups = yield from refine.refine_cell(kit_cell, kit_arcs, netlists, limits, work / f"run_{cell}", max_index)
        settings = {"strong": {"p": STRONG_P, "age_years": STRONG_AGE, "eta_years": eta, "beta": beta,
                               "vtp_nom": vtp_nom, "signal_probabilities": self.stress(cell, probabilities)["signal_probabilities"]},
                    "limits": {"relative": refine.RELATIVE, "absolute_s": refine.ABSOLUTE,
                               "max_index": max_index, "max_rounds": refine.MAX_ROUNDS}}
        path = gridstore.write(cell, fresh_text, groups, settings, self.grid_dir)
        log(f"wrote {path}")
        return path

    def grid_record(self, cell):
        try:
            return gridstore.load(cell, self.fresh_netlist(cell).read_text(), self.grid_dir)
        except gridstore.GridError as error:
            raise FlowError(str(error)) from error

    def sequential(self, cell):
        return bool(self.kit_cell(cell).get("ff"))

    def kit_arcs(self, cell):
        """The cell's arcs on the kit's grids: a flip-flop's delay arcs and constraints, or combinational and three-state arcs."""
        kit_cell = self.kit_cell(cell)
        if kit_cell.get("ff"):
            return ff_arcs.sequential_arcs(kit_cell)
        return arcs_module.cell_arcs(kit_cell)

    def arcs(self, cell):
        """The cell's arcs on its committed refined grid."""
        groups = self.grid_record(cell)["groups"]
        return refine.apply(self.kit_arcs(cell), groups)

    def fresh_chain(self, cell, arc_list):
        """Chain: the fresh cell probed and characterised on its whole grid, in blocks."""
        log(f"characterising fresh {cell}")
        if self.sequential(cell):
            return (yield from ff_characterise.fresh_chain(self.kit_cell(cell), self.fresh_netlist(cell), self.root,
                                                           montecarlo.thresholds(self.header()), arc_list))
        return (yield from montecarlo.fresh_chain(self.kit_cell(cell), self.fresh_netlist(cell), self.root, self.header(),
                                                  arc_list))

    def cell_record(self, cell, arc_list, result):
        """A characterised cell as the Liberty writer takes it."""
        if self.sequential(cell):
            return ff_tables.cell_record(self.kit_cell(cell), arc_list, result,
                                         ff_tables.pin_capacitances(result["points"], spice.VDD))
        return tables.cell_record(self.kit_cell(cell), arc_list, result, spice.VDD)

    def fresh(self, cell, arc_list):
        return self.drive([self.fresh_chain(cell, arc_list)])[0]

    def fresh_hash(self, cell, arc_list):
        """Hash of the merged fresh result, as the plan stored beside it gives it now."""
        points, charge = montecarlo.grid_points(arc_list)
        plans = read_json(self.root / "runs" / cell / "plan.json")
        return montecarlo.expected_hash(self.kit_cell(cell), self.fresh_netlist(cell), self.root / "runs" / cell / "fresh",
                                        points, montecarlo.thresholds(self.header()), plans, charge, "fresh")

    # NBTI samples
    def run_dir(self, cell, age, eta, beta, seed, samples, probabilities):
        chosen = self.stress(cell, probabilities)["signal_probabilities"]
        return self.root / "runs" / cell / run_tag(age, eta, beta, seed, samples, chosen)

    def shifts(self, cell, age, eta, beta, seed, samples, vtp_nom, probabilities):
        """Every sample's shifts, written to its run folder, which must not hold a record of other settings."""
        stress_record = self.stress(cell, probabilities)
        pmos = [device for device in self.devices(cell) if device["type"] == "pmos"]
        generator = nbti.run_generator(seed, cell)
        draws = nbti.draw_p(generator, samples, len(pmos))
        failure_times = nbti.tfail(draws, eta, beta)
        stress_times = []
        for device in pmos:
            entry = stress_record["devices"].get(device["name"])
            if entry is None:
                raise FlowError(f"{cell}: no stress record for {device['name']}")
            vectors = [tuple(vector) for vector in entry["vectors"]]
            stress_times.append(nbti.equivalent_stress_time(age, vectors))
        sample_shifts = []
        for k in range(samples):
            row = {}
            for d, device in enumerate(pmos):
                if stress_times[d] == 0.0:
                    row[device["name"]] = 0.0
                else:
                    row[device["name"]] = float(nbti.shift(stress_times[d], failure_times[k, d], vtp_nom, device["aratio"]))
            sample_shifts.append(row)
        settings = {"kit": self.kit, "cell": cell, "age_years": age, "eta_years": eta, "beta": beta, "seed": seed,
                    "samples": samples, "vtp_nom": vtp_nom, "signal_probabilities": stress_record["signal_probabilities"]}
        record = {**settings, "n": nbti.N, "gamma": nbti.GAMMA,
                  "devices": [device["name"] for device in pmos], "aratio": [device["aratio"] for device in pmos],
                  "stress_time_years": stress_times, "p": draws.tolist(), "shifts": sample_shifts}
        path = self.run_dir(cell, age, eta, beta, seed, samples, probabilities) / "shifts.json"
        if path.is_file():
            check_settings(path, read_json(path), **settings)
        write_json(path, record)
        return record

    def monte_carlo(self, cell, run_dir, shift_record, plans, arc_list):
        """Chain: every sample at the ranking points of every arc."""
        limits = montecarlo.thresholds(self.header())
        points = montecarlo.ranking_points(arc_list)
        log(f"characterising {len(shift_record['shifts'])} samples of {cell} at {len(points)} ranking points each ({run_dir.name})")
        results = yield montecarlo.sample_batch(self.kit_cell(cell), self.fresh_netlist(cell), run_dir, points, limits, plans,
                                                shift_record["shifts"])
        for result in results:
            if result["non_switching"]:
                log(montecarlo.not_switching(result))
        return results

    def instance_dir(self, run_dir, percentile):
        return run_dir / f"instance_{percentile_tag(percentile)}"

    def instance(self, cell, run_dir, percentile, shifts, plans, arc_list):
        """Chain: the percentile instance over the whole grid, in blocks."""
        points, charge = montecarlo.grid_points(arc_list)
        instance_dir = self.instance_dir(run_dir, percentile)
        log(f"characterising the {exact(percentile)}th percentile instance of {cell} at {len(points)} points")
        aged_path = instance_dir / f"{cell}.sp"
        files.write_text(aged_path, netlist.with_gate_sources(self.fresh_netlist(cell).read_text(), shifts))
        result = yield from montecarlo.run_blocks(self.kit_cell(cell), aged_path, instance_dir, points,
                                                  montecarlo.thresholds(self.header()), plans, charge, "instance")
        return instance_dir, result

    def instance_hash(self, cell, instance_dir, plans, arc_list):
        points, charge = montecarlo.grid_points(arc_list)
        return montecarlo.expected_hash(self.kit_cell(cell), instance_dir / f"{cell}.sp", instance_dir, points,
                                        montecarlo.thresholds(self.header()), plans, charge, "instance")

    def sample_hashes(self, cell, run_dir, shift_record, plans, arc_list):
        """Deck hash of every sample of a run, from its recorded shifts."""
        points = montecarlo.ranking_points(arc_list)
        limits = montecarlo.thresholds(self.header())
        cell_record = self.kit_cell(cell)
        return [montecarlo.sample_hash(cell_record, self.fresh_netlist(cell), run_dir, points, limits, plans, shifts, k)
                for k, shifts in enumerate(shift_record["shifts"])]

    def load_samples(self, cell, run_dir, shift_record, plans, arc_list):
        """The stored samples of a run, each refused unless its deck is the one the recorded shifts give now."""
        hashes = self.sample_hashes(cell, run_dir, shift_record, plans, arc_list)
        try:
            return [montecarlo.load_checked(Path(run_dir) / f"s{k:03d}" / "result.json", expected)
                    for k, expected in enumerate(hashes)]
        except montecarlo.CharacteriseError as error:
            raise FlowError(str(error)) from error


def command_line():
    return " ".join(["futlib"] + sys.argv[1:])


def grid_lines(grids, sequential=False):
    """Header lines naming the strongly aged netlist of each committed grid, and the constraint rule where a flip-flop is written."""
    settings = {}
    for cell, record in grids.items():
        strong = record.get("strong", {})
        key = tuple(strong.get(name) for name in ("p", "age_years", "eta_years", "beta"))
        settings.setdefault(key, []).append(cell.replace(PREFIX, ""))
    lines = ["Index grids: the kit's, refined on the fresh netlist and on one with every PMOS at"]
    for (p, age, eta, beta), names in settings.items():
        lines.append(f"p = {p:g} and {age:g} years (eta = {eta:g} years, beta = {beta:g}): {', '.join(names)},")
    caps = sorted({record["limits"]["max_index"] for record in grids.values() if "limits" in record})
    if caps:
        lines.append("each interval split where bilinear interpolation missed its midpoint by 3% or 1.2 ps, furthest "
                     f"past that bound first, up to {' or '.join(str(cap) for cap in caps)} points an axis,")
    if sequential:
        lines.append(f"and each constraint interval where it missed by {ff_refine.CONSTRAINT_ABSOLUTE * 1e12:g} ps,")
    lines.append("committed with futlib (make grids) and shared by every age of a cell.")
    return lines


def three_state_lines(records):
    """Header lines stating how three-state arcs and outputs were measured, where a cell has one."""
    if not any(pin.get("three_state") for record in records for pin in record["pins"]):
        return []
    return [
        "Three-state arcs: three_state_enable holds the output at the opposite rail through a switch that opens",
        "at time zero, as .ic would, and runs from the related pin's 50% point to the output's 50% point.",
        f"three_state_disable pulls the output to the opposite rail through {spice.PULL_RESISTANCE / 1e3:g} kohm beside the "
        "table load,",
        f"and runs from the related pin's 50% point to the output moving {spice.DISABLE_SHARE:.0%} of the supply "
        f"({spice.DISABLE_SHARE * spice.VDD:g} V) from its driven level;",
        "its cell_rise is 0 to Z, its cell_fall 1 to Z, and its transitions are the output's slew as the pull takes it.",
        "A three-state output's capacitance is charge over swing with its driver off.",
    ]


def sequential_lines(records):
    """Header lines stating how a flip-flop's arcs and constraints were measured, where a cell has an ff group."""
    loads = [min(arc["tables"]["cell_rise"]["index_2"]) for record in records if record.get("ff")
             for arc in record["arcs"] if arc["timing_type"] == "rising_edge"]
    if not loads:
        return []
    return [
        "Flip-flops: clock-to-Q is measured after a first clock pulse in the same transient has stored the opposite",
        "value, through each data path of next_state, and the slower path is written; clear is measured with the clock",
        "low and high, and the slower is written. A constraint is the smallest offset between the 50% points of the",
        "constrained and the related edge at which the flip-flop still works, with the opposite constraint relaxed,",
        f"found by bisection to {ff_decks.RESOLUTION * 1e12:g} ps at a load of {min(loads):g} pF. For setup, recovery and "
        "a clock pulse it works when Q takes",
        f"its new value with a clock-to-Q at most {ff_decks.PUSH_OUT:.0%} over its value with the edge far earlier or the "
        "pulse wide; for hold",
        f"and removal when Q keeps its old value, disturbed by less than {ff_decks.DISTURBANCE:.0%} of the supply, and for "
        "a hold from the opposite",
        f"stored level when Q switches to the captured value within {ff_decks.PUSH_OUT:.0%} of its clock-to-Q; for a clear "
        "pulse when Q is brought",
        "to 0 and stays there. Each table holds the larger value over its cases (either stored level of a hold, either",
        "level a select pin stores, and a clear pulse with the clock low and high).",
    ]


def fresh_comment(vtp_nom, grids, command, records=()):
    return [
        f"{fresh_library_name()}: time-zero library of futlib's own ngspice runs",
        "on netlists re-extracted with Magic from the kit's layouts (wire resistance on signal pins).",
        f"Corner tt, {spice.TEMPERATURE:g} C, {spice.VDD:g} V. No NBTI shift is applied.",
        f"Vtp_nom {vtp_nom:.4f} V (DC sweep of the minimum pfet_01v8_hvt).",
        *extract.rule_lines(),
        *three_state_lines(records),
        *sequential_lines(records),
        *grid_lines(grids, any(record.get("ff") for record in records)),
        f"Header values are read from the kit's {KIT_LIBRARY} library.",
        f"Command: {command}",
    ]


def repair_text(record):
    """Each device that the repair moved, with the sample its shift now comes from."""
    if not record["moves"]:
        return f"no device moved, predicted worst distance {record['worst_after']:.2f} bounds"
    final = {}
    for move in record["moves"]:
        final[move["device"]] = move["sample"]
    moved = ", ".join(f"{device} sample {sample}" for device, sample in final.items())
    count = len(record["moves"])
    cap = f", stopped at the cap of {tables.REPAIR_MOVES} moves" if record.get("at_cap") else ""
    return (f"{count} {'move' if count == 1 else 'moves'}, {moved}; predicted worst distance {record['worst_before']:.2f} to "
            f"{record['worst_after']:.2f} bounds{cap}")


def aged_comment(age, percentile, eta, beta, seed, samples, vtp_nom, probabilities, instances, grids, command, records=()):
    chosen = []
    for cell, choice in instances.items():
        picks = ", ".join(f"{group['name']} sample {group['sample']}" for group in choice["groups"])
        chosen.append(f"{cell.replace(PREFIX, '')}: {picks}")
        if choice["repair"] is not None:
            chosen.append(f"{cell.replace(PREFIX, '')} repair: {repair_text(choice['repair'])}")
    signals = "; ".join(f"{cell}: " + ", ".join(f"{pin}={exact(value)}" for pin, value in values.items())
                        for cell, values in probabilities.items())
    return [
        f"{aged_library_name(age, percentile)}: PMOS NBTI end-of-life library of futlib's own ngspice runs.",
        f"Ageing model: {MODEL_NAME}.",
        f"dVtp = 0.1 Vtp_nom exp(gamma (Vgs - Vdd)) t^n / (Aratio^0.5 tfail^n), tfail = eta (-ln(1 - p))^(1/beta)",
        f"n = {nbti.N:.6f}, gamma = {nbti.GAMMA:g}, eta = {exact(eta)} years, beta = {exact(beta)}",
        f"age = {exact(age)} years, percentile = {exact(percentile)}",
        "Percentile instance of each cell: a rise and a fall group of each output pin and related pin (and of",
        "each three-state arc type), each group's statistic the mean over its tables' ranking points (corners",
        "and centre of the kit template) of",
        "(aged - fresh) over max(5% of fresh, 2 ps). The group's sample sits at rank ceil(q N / 100) by that",
        "statistic, ties by index. Each PMOS takes its shift from the sample of the group on which its",
        "least-squares slope is largest in magnitude, ties to the first group in pin order, rise before fall.",
        "Repair: a linear model of every ranking-point entry on the shifts, fitted over the samples that switch",
        f"everywhere, predicts the distance from each entry's quantile; while the worst exceeds {tables.REPAIR_STOP:g} bounds,",
        "one device takes another of its sampled shifts, the move that lowers the worst most (ties to the",
        f"smaller sum of squares, then device order, then sample index), at most {tables.REPAIR_MOVES} moves.",
        *[f"  {line}" for line in chosen],
        "The instance netlist, with its gate-series sources, ships beside the library.",
        f"seed = {seed}, samples = {samples}",
        f"signal probabilities: {signals}",
        f"temperature = {spice.TEMPERATURE:g} C, Vdd = {spice.VDD:g} V, Vtp_nom = {vtp_nom:.4f} V",
        *extract.rule_lines(),
        *three_state_lines(records),
        *grid_lines(grids),
        f"Command: {command}",
    ]


def write_library(path, name, header, cells, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = liberty.write(name, header, cells, comment)
    if files.write_text(path, text):
        log(f"wrote {path}")
    else:
        log(f"{path} already holds this library")
    return path


def build_fresh(build, cells, command):
    """The time-zero library of every cell, on the grids that every age shares, every cell's blocks in one pool."""
    vtp_nom = build.prepare(cells)
    header = build.header()
    grids = {cell: build.grid_record(cell) for cell in cells}
    arc_lists = {cell: build.arcs(cell) for cell in cells}
    results = build.drive([build.fresh_chain(cell, arc_lists[cell]) for cell in cells])
    records = [build.cell_record(cell, arc_lists[cell], result) for cell, (_, result) in zip(cells, results)]
    path = build.root / "lib" / "tt" / f"{fresh_library_name()}.lib"
    with build.shared("fresh_library"):
        return write_library(path, fresh_library_name(), header, records, fresh_comment(vtp_nom, grids, command, records))


def build_grids(build, cells, eta, beta, probabilities, max_index=refine.MAX_INDEX):
    """Refine and commit the grid of every cell, every cell's blocks in one pool."""
    vtp_nom = build.prepare(cells)
    return build.drive([build.refine_grid(cell, eta, beta, vtp_nom, probabilities.get(cell, {}), max_index) for cell in cells])


def reduce_cell(build, cell, percentile, run_dir, shift_record, arc_list, fresh_result, plans):
    """Rank the stored ranking-point results of one cell by group and build its percentile instance."""
    samples = build.load_samples(cell, run_dir, shift_record, plans, arc_list)
    quantile = nbti.quantile_from_percentile(percentile)
    try:
        choice = tables.percentile_groups(tables.groups(arc_list), fresh_result["points"], samples, shift_record, quantile)
    except tables.ReduceError as error:
        raise FlowError(f"{cell}: {error}") from error
    return choice, samples


def instance_netlist(build, cell, corner):
    return build.root / corner / f"{cell}.sp"


def write_instance_netlist(build, cell, corner, shifts):
    """The percentile instance's netlist, which ships beside the library and which sign-off and playback replay."""
    text = netlist.with_gate_sources(build.fresh_netlist(cell).read_text(), shifts)
    target = instance_netlist(build, cell, corner)
    files.write_text(target, text)
    return target


def reduce_record(build, age, percentile):
    return build.record(build.root / "reports" / f"reduce_{aged_library_name(age, percentile)}.json")


def cell_runs(build, record, cell):
    """Run folder, shift record and instance folder of one cell of a reduce record."""
    if cell not in record["cells"]:
        raise FlowError(f"{cell} is not in the library's reduce record")
    entry = record["cells"][cell]
    run_dir = build.root / entry["run"]
    return entry, run_dir, build.record(run_dir / "shifts.json", cell=cell), build.root / entry["instance_dir"]


def rewrite_netlists(build, cells, age, percentile):
    """Write every aged netlist again from the recorded shifts, without simulating."""
    record = reduce_record(build, age, percentile)
    corner = aged_corner(age, percentile)
    for cell in cells:
        entry, run_dir, shift_record, instance_dir = cell_runs(build, record, cell)
        fresh_text = build.fresh_netlist(cell).read_text()
        for k, shifts in enumerate(shift_record["shifts"]):
            files.write_text(run_dir / f"s{k:03d}" / f"{cell}.sp", netlist.with_gate_sources(fresh_text, shifts))
        files.write_text(instance_dir / f"{cell}.sp", netlist.with_gate_sources(fresh_text, entry["shifts"]))
        write_instance_netlist(build, cell, corner, entry["shifts"])
        log(f"rewrote {len(shift_record['shifts']) + 2} aged netlists of {cell}")


def check_structure(build, cells, age, percentile):
    """Every aged netlist against the fresh one and the recorded shifts; returns the problems."""
    record = reduce_record(build, age, percentile)
    corner = aged_corner(age, percentile)
    problems = []
    for cell in cells:
        entry, run_dir, shift_record, instance_dir = cell_runs(build, record, cell)
        fresh_text = build.fresh_netlist(cell).read_text()
        targets = [(run_dir / f"s{k:03d}" / f"{cell}.sp", shifts) for k, shifts in enumerate(shift_record["shifts"])]
        targets += [(instance_dir / f"{cell}.sp", entry["shifts"]), (instance_netlist(build, cell, corner), entry["shifts"])]
        for path, shifts in targets:
            if not path.is_file():
                problems.append(f"{path}: missing")
                continue
            problems += [f"{path}: {problem}" for problem in netlist.check_structure(path.read_text(), fresh_text, shifts)]
        log(f"checked the structure of {len(targets)} aged netlists of {cell}")
    return problems


def age_cost(samples, instance):
    """Transients and core-seconds of one age: the samples at their ranking points and the instance deck."""
    runs = samples + [instance]
    return {"transients": sum(result["transients"] for result in runs),
            "transients_per_sample": samples[0]["transients"],
            "instance_transients": instance["transients"],
            "core_seconds": sum(result["core_seconds"] for result in runs),
            "sample_core_seconds": sum(result["core_seconds"] for result in samples),
            "instance_core_seconds": instance["core_seconds"],
            "peak_rss_mb": max(result["peak_rss_mb"] for result in runs)}


def aged_cell(build, cell, age, percentile, eta, beta, seed, samples, vtp_nom, probabilities):
    """Chain: one cell's fresh run, samples, percentile instance and report entry."""
    arc_list = build.arcs(cell)
    plans, fresh_result = yield from build.fresh_chain(cell, arc_list)
    shift_record = build.shifts(cell, age, eta, beta, seed, samples, vtp_nom, probabilities)
    run_dir = build.run_dir(cell, age, eta, beta, seed, samples, probabilities)
    yield from build.monte_carlo(cell, run_dir, shift_record, plans, arc_list)
    choice, sample_results = reduce_cell(build, cell, percentile, run_dir, shift_record, arc_list, fresh_result, plans)
    instance_dir, instance_result = yield from build.instance(cell, run_dir, percentile, choice["shifts"], plans, arc_list)
    if instance_result["non_switching"]:
        raise FlowError(f"{montecarlo.not_switching(instance_result)}, so no library is written")
    write_instance_netlist(build, cell, aged_corner(age, percentile), choice["shifts"])

    rows = tables.distances(arc_list, fresh_result["points"], sample_results, instance_result,
                            nbti.quantile_from_percentile(percentile), choice["repair"]["predicted"] if choice["repair"] else None)
    report = {"run": str(run_dir.relative_to(build.root)), "instance_dir": str(instance_dir.relative_to(build.root)),
              "samples": len(sample_results), "groups": choice["groups"], "devices": choice["devices"],
              "repair": choice["repair"], "shifts": choice["shifts"], "distances": rows, "far_tables": tables.far_tables(rows),
              "cost": age_cost(sample_results, instance_result)}
    for table, row in report["far_tables"].items():
        log(f"{cell} {table}: the instance is {row['distance_ps']:+.2f} ps ({row['distance_bounds']:+.2f} bounds) "
            f"from the per-entry quantile at {row['point']}")
    record = tables.cell_record(build.kit_cell(cell), arc_list, instance_result, spice.VDD)
    return record, choice, shift_record["signal_probabilities"], report


def build_aged(build, cells, age, percentile, eta, beta, seed, samples, probabilities, command):
    """An aged library of every cell, every cell's decks in one pool."""
    try:
        tables.check_sample_count(samples, percentile)
    except tables.ReduceError as error:
        raise FlowError(str(error)) from error
    vtp_nom = build.prepare(cells)
    sequential = [cell for cell in cells if build.sequential(cell)]
    if sequential:
        raise FlowError(f"{', '.join(sequential)}: an aged flip-flop (its samples, constraint groups and instance) is not built "
                        "yet; build it fresh with futlib fresh")
    header = build.header()
    outcomes = build.drive([aged_cell(build, cell, age, percentile, eta, beta, seed, samples, vtp_nom, probabilities.get(cell, {}))
                            for cell in cells])
    records = [outcome[0] for outcome in outcomes]
    instances = {cell: outcome[1] for cell, outcome in zip(cells, outcomes)}
    used_probabilities = {cell: outcome[2] for cell, outcome in zip(cells, outcomes)}
    reports = {cell: outcome[3] for cell, outcome in zip(cells, outcomes)}
    grids = {cell: build.grid_record(cell) for cell in cells}
    comment = aged_comment(age, percentile, eta, beta, seed, samples, vtp_nom, used_probabilities, instances, grids, command,
                           records)
    settings = {"eta_years": eta, "beta": beta, "seed": seed, "samples": samples}
    return write_aged(build, age, percentile, header, records, comment, reports, settings)


def write_aged(build, age, percentile, header, records, comment, reports, settings=None):
    """Write the reduce record, then the library.

    The record goes first, so a library on disk always has the record that
    read-back and playback need.
    """
    name = aged_library_name(age, percentile)
    path = build.root / "lib" / aged_corner(age, percentile) / f"{name}.lib"
    write_json(build.root / "reports" / f"reduce_{name}.json",
               {"kit": build.kit, "library": str(path), "age_years": age, "percentile": percentile, **(settings or {}),
                "cells": reports})
    return write_library(path, name, header, records, comment)


def readback_arcs(arc_list):
    """The arcs as the read-back takes them: plain records, so it needs none of futlib's arc code."""
    return [{"name": arc.name, "pin": arc.output, "related_pin": arc.related_pin, "when": arc.when,
             "rows": len(arc.slews), "columns": len(arc.loads), "timing_type": arc.timing_type,
             "tables": list(arc.tables())} for arc in arc_list]


def run_readback(build, cell, age, percentile):
    """Run the read-back check of one cell of an aged library, with q taken from the caller.

    Every stored result that the check reads must have been made by the deck
    that the build's records give now, so the expected hashes go with it.
    """
    arc_list = build.arcs(cell)
    arcs = readback_arcs(arc_list)
    corner = aged_corner(age, percentile)
    lib_path = build.root / "lib" / corner / f"{aged_library_name(age, percentile)}.lib"
    entry, run_dir, shift_record, instance_dir = cell_runs(build, reduce_record(build, age, percentile), cell)
    plans = read_json(build.root / "runs" / cell / "plan.json")
    expected = {"samples": build.sample_hashes(cell, run_dir, shift_record, plans, arc_list),
                "instance": build.instance_hash(cell, instance_dir, plans, arc_list),
                "fresh": build.fresh_hash(cell, arc_list)}
    return readback.check(lib_path, cell, percentile, run_dir, build.root / "runs" / cell / "fresh", instance_dir,
                          instance_netlist(build, cell, corner), arcs, expected)


def run_playback(build, cells, age=None, percentile=None):
    """Play one written library back under its corner's lock, so two builds never share its run folders."""
    corner = "tt" if age is None else aged_corner(age, percentile)
    with build.shared(f"playback_{corner}"):
        return play_library(build, cells, age, percentile)


def play_library(build, cells, age=None, percentile=None):
    """Play one written library back at its unseen points; fresh when no age is given.

    Every cell's blocks go into one pool. Returns the rows of every cell and
    writes them to the library's playback report.
    """
    if age is None:
        corner, name = "tt", fresh_library_name()
    else:
        corner, name = aged_corner(age, percentile), aged_library_name(age, percentile)
        record = reduce_record(build, age, percentile)
        for cell in cells:
            cell_runs(build, record, cell)
    lib_path = build.root / "lib" / corner / f"{name}.lib"
    limits = montecarlo.thresholds(build.header())

    def play_cell(cell):
        shifts = record["cells"][cell]["shifts"] if age is not None else None
        target = build.root / "playback" / corner / f"{cell}.sp"
        files.write_text(target, playback.aged_netlist(build.fresh_netlist(cell).read_text(), shifts))
        log(f"playing {cell} back against {lib_path.name}")
        run_dir = build.root / "playback" / corner / f"run_{cell}"
        if build.sequential(cell):
            return (yield from flipflop.play(build.kit_cell(cell), build.arcs(cell), lib_path, target, limits, run_dir))
        cell_rows, seconds = yield from playback.play(build.kit_cell(cell), build.arcs(cell), lib_path, target, limits, run_dir)
        count = sum(montecarlo.point_transients(arc) * len(playback.unseen_points(list(arc.slews), list(arc.loads)))
                    for arc in build.arcs(cell))
        return cell_rows, seconds, count

    rows, costs, transients = [], {}, {}
    for cell, (cell_rows, seconds, count) in zip(cells, build.drive([play_cell(cell) for cell in cells])):
        rows += cell_rows
        costs[cell] = seconds
        transients[cell] = count
    report = playback.write_report(rows, build.root / "reports" / f"playback_{name}.csv")
    write_json(build.root / "reports" / f"playback_{name}.json",
               {"library": str(lib_path), "points": len(rows), "core_seconds": costs, "transients": transients, "worst": playback.worst(rows),
                "misses": playback.misses(rows)})
    log(f"wrote {report}")
    return rows


def study_runs(build, cell, age, percentile, eta, beta, seed, samples, probabilities):
    """Runs of a built age that a study reads, refused when the study asks for other settings."""
    record = reduce_record(build, age, percentile)
    entry, run_dir, shift_record, instance_dir = cell_runs(build, record, cell)
    if run_dir != build.run_dir(cell, age, eta, beta, seed, samples, probabilities):
        raise FlowError(f"{cell}: the library's run folder {run_dir.name} has other settings than the study asks for")
    arc_list = build.arcs(cell)
    plans, fresh_result = build.fresh(cell, arc_list)
    return entry, run_dir, shift_record, instance_dir, arc_list, plans, fresh_result


def ranking_study(build, cell, age, percentile, eta, beta, seed, samples, probabilities):
    """The samples of a built age again on the whole grid, against their ranking-point statistics.

    For each group it gives the rank correlation of the two statistics and where
    the written instance falls among the samples by the whole-grid statistic.
    """
    entry, run_dir, shift_record, instance_dir, arc_list, plans, fresh_result = study_runs(
        build, cell, age, percentile, eta, beta, seed, samples, probabilities)
    points, _ = montecarlo.grid_points(arc_list)
    log(f"characterising {samples} samples of {cell} on the whole grid of {len(points)} points")
    whole = montecarlo.run_samples(build.kit_cell(cell), build.fresh_netlist(cell), run_dir, points,
                                   montecarlo.thresholds(build.header()), plans, shift_record["shifts"], build.jobs, folder="w")
    ranked = build.load_samples(cell, run_dir, shift_record, plans, arc_list)
    try:
        instance = montecarlo.load_checked(instance_dir / "result.json", build.instance_hash(cell, instance_dir, plans, arc_list))
    except montecarlo.CharacteriseError as error:
        raise FlowError(str(error)) from error
    quantile = nbti.quantile_from_percentile(percentile)
    position = tables.percentile_rank(quantile, samples)
    rows = []
    for at_points, on_grid in zip(tables.groups(arc_list), tables.groups(arc_list, points)):
        by_points = [tables.statistic(at_points, fresh_result["points"], sample) for sample in ranked]
        by_grid = [tables.statistic(on_grid, fresh_result["points"], sample) for sample in whole]
        instance_value = tables.statistic(on_grid, fresh_result["points"], instance)
        chosen = tables.percentile_instance(by_points, quantile)
        grid_sample = tables.percentile_instance(by_grid, quantile)
        rows.append({"group": at_points["name"], "rank_correlation": tables.rank_correlation(by_points, by_grid),
                     "sample": chosen, "sample_rank_on_grid": tables.rank_of(by_grid, chosen), "grid_sample": grid_sample,
                     "instance_rank_on_grid": sum(1 for value in by_grid if value <= instance_value),
                     "target_rank": position + 1, "instance_distance_bounds": instance_value - by_grid[grid_sample]})
    cost = {"whole_grid": {"transients": sum(result["transients"] for result in whole),
                           "core_seconds": sum(result["core_seconds"] for result in whole)},
            "ranking_points": entry["cost"]}
    study = {"cell": cell, "age_years": age, "percentile": percentile, "run": entry["run"], "samples": samples,
             "groups": rows, "cost": cost}
    write_json(build.root / "reports" / f"ranking_study_{cell}_{age_tag(age)}.json", study)
    return study


STUDY_RULES = (
    ("correlation, groups per output edge", "output", "correlation", False),
    ("slope, groups per output edge", "output", "slope", False),
    ("slope, groups per arc edge", "arc", "slope", False),
    ("slope, groups per arc edge, repaired", "arc", "slope", True),
)


def rule_study(build, cell, age, percentile, eta, beta, seed, samples, probabilities):
    """The instance of each rule of the study, simulated at the ranking points of a built age."""
    entry, run_dir, shift_record, _, arc_list, plans, fresh_result = study_runs(
        build, cell, age, percentile, eta, beta, seed, samples, probabilities)
    sample_results = build.load_samples(cell, run_dir, shift_record, plans, arc_list)
    quantile = nbti.quantile_from_percentile(percentile)

    # Build each rule's instance from the stored samples
    choices = []
    for label, by, attribution, with_repair in STUDY_RULES:
        try:
            choice = tables.percentile_groups(tables.groups(arc_list, by=by), fresh_result["points"], sample_results,
                                              shift_record, quantile, attribution, with_repair)
        except tables.ReduceError as error:
            raise FlowError(f"{cell} ({label}): {error}") from error
        choices.append(choice)

    # Simulate every instance at the ranking points
    points = montecarlo.ranking_points(arc_list)
    log(f"characterising {len(choices)} instances of {cell} at {len(points)} ranking points")
    results = montecarlo.run_samples(build.kit_cell(cell), build.fresh_netlist(cell), run_dir, points,
                                     montecarlo.thresholds(build.header()), plans, [choice["shifts"] for choice in choices],
                                     build.jobs, folder="rule")
    rules = []
    for (label, by, attribution, with_repair), choice, result in zip(STUDY_RULES, choices, results):
        if result["non_switching"]:
            raise FlowError(f"{cell} ({label}): {montecarlo.not_switching(result)}")
        repair = choice["repair"]
        rows = tables.distances(arc_list, fresh_result["points"], sample_results, result, quantile,
                                repair["predicted"] if repair else None)
        worst = {}
        for row in rows:
            if row["table"] not in worst or abs(row["distance_bounds"]) > abs(worst[row["table"]]["distance_bounds"]):
                worst[row["table"]] = row
        rules.append({"rule": label, "groups": by, "attribution": attribution, "repaired": with_repair,
                      "devices": choice["devices"], "worst": worst, "repair": repair,
                      "model_error_bounds": max(abs(row["distance_bounds"] - row["predicted_bounds"]) for row in rows) if repair else None,
                      "transients": result["transients"], "core_seconds": result["core_seconds"]})
    study = {"cell": cell, "age_years": age, "percentile": percentile, "run": entry["run"], "samples": samples, "rules": rules}
    write_json(build.root / "reports" / f"rule_study_{cell}_{age_tag(age)}.json", study)
    return study

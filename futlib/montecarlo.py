"""Characterisation runs and the Monte Carlo over NBTI samples"""

import hashlib
import json
import os
import re
import resource
import time
from pathlib import Path

from . import arcs as arcs_module
from . import files, kit, netlist, spice, workers

T0 = 20e-12
PROBE_SETTLE = 2e-9
PROBE_SETTLE_PER_FARAD = 20e-9 / 1e-12
WINDOW_MARGIN = 1.5
SETTLE_TRANSITIONS = 4.0
STEP_FRACTION = 0.05
RAMP_STEPS = 6
# Window limit in spans: a correct plan stays within 6 (1.5 on four transitions), and the CI and grid builds reached 4.08
PLAN_SPAN_LIMIT = 8.0
# Share of a released output's 20-80% slew in which it moves its first tenth of the supply, ln(1/0.9) / ln(4)
DISABLE_STEP_SHARE = 0.076
# Points of a whole-grid deck; the split follows the grid alone, so a block hashes alike on every host
BLOCK_POINTS = 48
KIT_TOKEN = "$PDK_ROOT"
INCLUDE_LINE = re.compile(r'^\s*\.(?:include|lib)\s+"([^"]+)"', re.IGNORECASE | re.MULTILINE)


class CharacteriseError(RuntimeError):
    """A characterisation run that failed or printed something unreadable."""


def thresholds(header):
    """Slew, delay and derate figures of the decks, from the stored kit header."""
    values = header.get("thresholds") or {}
    missing = [name for name in kit.THRESHOLD_KEYS if values.get(name) is None]
    if header.get("slew_derate_from_library") is None:
        missing.append("slew_derate_from_library")
    if missing:
        raise CharacteriseError(f"kit header has no {', '.join(missing)}")

    lower = values["slew_lower_threshold_pct_rise"] / 100.0
    upper = values["slew_upper_threshold_pct_rise"] / 100.0
    for edge in ("fall",):
        if (values[f"slew_lower_threshold_pct_{edge}"] / 100.0, values[f"slew_upper_threshold_pct_{edge}"] / 100.0) != (lower, upper):
            raise CharacteriseError("rise and fall slew thresholds differ, which the decks don't support")
    for name in ("input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if values[name] != values["input_threshold_pct_rise"]:
            raise CharacteriseError(f"{name} differs from input_threshold_pct_rise, which the decks don't support")
    return {"lower": lower, "upper": upper, "input": values["input_threshold_pct_rise"] / 100.0,
            "output": values["output_threshold_pct_rise"] / 100.0, "derate": header["slew_derate_from_library"]}


def full_ramp(slew, limits):
    """Time of a linear input ramp from rail to rail whose measured slew is slew."""
    return slew * limits["derate"] / (limits["upper"] - limits["lower"])


def grid(arc, time_scale=1e-9, cap_scale=1e-12):
    return [(i, j, slew * time_scale, load * cap_scale)
            for i, slew in enumerate(arc.slews) for j, load in enumerate(arc.loads)]


def probe_plan(slew, load, limits, per_farad=PROBE_SETTLE_PER_FARAD):
    ramp = full_ramp(slew, limits)
    settle = PROBE_SETTLE + per_farad * load + 3 * ramp
    t_second = T0 + ramp + settle
    tstop = t_second + ramp + settle
    return {"slew": slew, "load": load, "t0": T0, "ramp": ramp, "t_second": t_second, "tstop": tstop,
            "tmax": (ramp + settle) / 200}


def window_problem(plan, delays, transitions):
    """The window of a plan that is longer than PLAN_SPAN_LIMIT spans, in words, or None.

    A window's span is the full ramp with the fresh delay (when positive) and
    transition of the output edge it holds. The second window ends at the stop
    time, so the two checks hold the stop time to t0 plus the limit times both
    spans.
    """
    spans = [plan["ramp"] + max(delay, 0.0) + transition for delay, transition in zip(delays, transitions)]
    lengths = (("first window", plan["t_second"] - plan["t0"], spans[0]),
               ("second window", plan["tstop"] - plan["t_second"], spans[1]))
    for label, length, span in lengths:
        # A NaN fails this test too, so a garbled edge is refused
        if not length <= PLAN_SPAN_LIMIT * span:
            return (f"{label} of {length * 1e12:.6g} ps is longer than {PLAN_SPAN_LIMIT:g} times the ramp and fresh "
                    f"edges it holds ({span * 1e12:.6g} ps)")
    return None


def measured_plan(slew, load, limits, delays, transitions, long_tail=False, name="point", separate=False, steps=None):
    """Windows and step of a point, from the fresh cell's delays and transitions.

    Each window is the fresh edge stretched by WINDOW_MARGIN, so an aged sample
    that is up to half again as slow still crosses inside it. The first edge
    settles before the second, unless separate puts each in a transient of its
    own. steps, where given, are the edge times that set the time step in
    place of the transitions. A plan whose windows are out of proportion to
    its edges is refused before any run.
    """
    ramp = full_ramp(slew, limits)
    first = ramp / 2 + max(delays[0], 0.0) + (1.0 if separate else SETTLE_TRANSITIONS) * transitions[0]
    tail = SETTLE_TRANSITIONS if long_tail else 1.0
    second = ramp / 2 + max(delays[1], 0.0) + tail * transitions[1]
    t_second = T0 + max(WINDOW_MARGIN * first, 1.2 * ramp)
    tstop = t_second + max(WINDOW_MARGIN * second, 1.2 * ramp)
    # The ramp is piecewise linear, so a few steps cover it; the output edges set the step
    tmax = min(STEP_FRACTION * min(steps or transitions), ramp / RAMP_STEPS)
    plan = {"slew": slew, "load": load, "t0": T0, "ramp": ramp, "t_second": t_second, "tstop": tstop, "tmax": tmax}

    # Refuse a runaway plan
    problem = window_problem(plan, delays, transitions)
    if problem:
        raise CharacteriseError(f"{name} at slew {slew * 1e9:.6g} ns, load {load * 1e12:.6g} pF: {problem}")
    return plan


def capacitance_points(arc_list):
    """One point a related pin where the input charge is integrated: its first combinational arc, mid grid.

    A pin with three-state arcs alone gets a charge point of its own (arcs.charge_points).
    """
    chosen = {}
    for arc in arc_list:
        if arc.three_state:
            continue
        if arc.related_pin not in chosen:
            chosen[arc.related_pin] = (arc.name, len(arc.slews) // 2, len(arc.loads) // 2)
    return chosen


def grid_points(arc_list):
    """Every grid point of every arc as (arc, key, slew, load), and the keys of charge points.

    The charge points of three-state arcs follow the arcs.
    """
    cap = capacitance_points(arc_list)
    points, charge = [], set()
    for arc in arc_list:
        for i, j, slew, load in grid(arc):
            key = f"{arc.name}/{i}/{j}"
            if cap.get(arc.related_pin) == (arc.name, i, j):
                charge.add(key)
            points.append((arc, key, slew, load))
    for probe in arcs_module.charge_points(arc_list):
        key = f"{probe.name}/0/0"
        charge.add(key)
        points.append((probe, key, probe.slew * 1e-9, probe.load * 1e-12))
    return points, charge


def probe_settling(arc):
    """Settling time of a probe per farad of load.

    A released output reaches 80% of its swing about ln 5 R C after the pull
    takes over, 32 ns/pF at 20 kohm, so a disable probe waits two R C a farad.
    """
    if arc.timing_type == "three_state_disable":
        return max(PROBE_SETTLE_PER_FARAD, 2 * spice.PULL_RESISTANCE)
    return PROBE_SETTLE_PER_FARAD


def schedule(points, plans=None, limits=None):
    """Every (arc, plan) of a run in measurement order, with their keys."""
    order, keys = [], []
    for arc, key, slew, load in points:
        order.append((arc, plans[key] if plans else probe_plan(slew, load, limits, probe_settling(arc))))
        keys.append(key)
    return order, keys


def _switched(run, arc, index, edge_number, output_edge, limits, vdd):
    """True when an edge whose measurement failed did move its output past the measured level.

    A combinational edge switched if the output began on one side of the
    delay threshold and settled on the other. A three-state edge starts in its
    own transient, and a disable edge's level is its share of the supply away
    from where the output was driven.
    """
    rising = output_edge == "rise"
    after = run.value(f"v{edge_number}_{index}")
    if arc.three_state:
        before = run.value(f"b{edge_number}_{index}")
    else:
        before = run.value(f"v{edge_number - 1}_{index}")
    if arc.timing_type == "three_state_disable":
        threshold = before + (spice.DISABLE_SHARE * vdd if rising else -spice.DISABLE_SHARE * vdd)
    else:
        threshold = limits["output"] * vdd
    started = before < threshold if rising else before > threshold
    settled = after > threshold if rising else after < threshold
    return started and settled


def parse_points(run, order, keys, charge, limits, vdd=spice.VDD):
    """Delays, transitions and charges of every point, in seconds and coulombs.

    charge holds the indices of the points whose input charge was integrated.
    """
    points, non_switching = {}, []
    for index, ((arc, point), key) in enumerate(zip(order, keys)):
        entry = {}
        if arc.timing_type == "capacitance":
            edges = ()
        else:
            edges = arc.edges()
        for edge_number, (delay_table, transition_table, output_edge) in enumerate(edges, start=1):
            delay_name, slew_name = f"d{edge_number}_{index}", f"s{edge_number}_{index}"
            if delay_name in run.failed or (transition_table and slew_name in run.failed):
                if _switched(run, arc, index, edge_number, output_edge, limits, vdd):
                    raise CharacteriseError(f"{run.deck}: {arc.name} point {key} crossed but was not measured")
                non_switching.append(f"{key}/{output_edge}")
                continue
            entry[delay_table] = run.value(delay_name)
            if transition_table:
                entry[transition_table] = run.value(slew_name) / limits["derate"]
        if index in charge:
            rising_charge = run.value(f"q1_{index}")
            falling_charge = run.value(f"q2_{index}")
            entry["charge"] = {"rise": -rising_charge, "fall": falling_charge}
        points[key] = entry
    return points, non_switching


def deck_for(cell_record, netlist_path, text, order, charge, label, limits, run_dir):
    """Deck text of one run. The netlist is included by a path relative to the run
    folder, so a copy of the build folder keeps its deck hashes."""
    inputs = arcs_module.input_pins(cell_record)
    outputs = [pin["name"] for pin in cell_record["pins"] if pin["direction"] in ("output", "inout")]
    three_state = [pin["name"] for pin in cell_record["pins"] if pin.get("three_state")]
    relative = os.path.relpath(Path(netlist_path).resolve(), Path(run_dir).resolve())
    return spice.characterisation_deck(
        cell_record["name"], cell_record["ports"], relative, order, inputs, outputs, label,
        thresholds=limits, special_nfet=spice.needs_special_nfet(text), charge_points=charge,
        three_state_outputs=three_state)


def digest(*texts):
    hasher = hashlib.sha256()
    for text in texts:
        hasher.update(text.encode())
        hasher.update(b"\0")
    return hasher.hexdigest()


def deck_hash(deck_text, netlist_text):
    """Hash of a deck as it would run on any host.

    The kit's root is written as a fixed token, so the kit at another path
    gives the same hash, and the content of every model file that the deck
    includes and the ngspice version are taken in, so other models or another
    ngspice never reuse a result.
    """
    root = str(spice.pdk_root())
    models = [f"{path.replace(root, KIT_TOKEN)} {spice.file_hash(path)}"
              for path in INCLUDE_LINE.findall(deck_text) if os.path.isabs(path)]
    return digest(deck_text.replace(root, KIT_TOKEN), netlist_text, *models, spice.version())


def prepared_deck(cell_record, netlist_path, run_dir, points, limits, plans=None, charge=(), label="fresh",
                  netlist_text=None):
    """Deck text, hash and measurement order of one run, without running it.

    netlist_text stands for the netlist file's text where the file is not
    written yet.
    """
    text = Path(netlist_path).read_text() if netlist_text is None else netlist_text
    order, keys = schedule(points, plans, limits)
    charge_indices = {index for index, key in enumerate(keys) if key in charge}
    deck_text = deck_for(cell_record, netlist_path, text, order, charge_indices, label, limits, run_dir)
    return deck_text, deck_hash(deck_text, text), order, keys, charge_indices


def point_transients(arc):
    """Transients that one point of an arc runs: a three-state point runs one for each output edge."""
    return 2 if arc.three_state else 1


def characterise(cell_record, netlist_path, run_dir, points, limits, plans=None, charge=(), label="fresh"):
    """Run one deck over the given points of a cell and store its result beside it.

    points is a list of (arc, key, slew, load). Without plans, each point gets
    the generous windows of a probe. A stored result whose deck hash matches is
    reused, so an interrupted build resumes where it stopped. The run folder is
    locked while its deck runs, so a second build at once waits and then
    reuses the result.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_text, key, order, keys, charge_indices = prepared_deck(cell_record, netlist_path, run_dir, points, limits,
                                                                plans, charge, label)
    result_path = run_dir / "result.json"
    with files.lock(run_dir / "run.lock"):
        if result_path.is_file():
            try:
                stored = load_result(result_path)
            except CharacteriseError as error:
                print(f"futlib: {error}, so {label} runs again", flush=True)
            else:
                if stored["deck_hash"] == key:
                    return stored
        deck = run_dir / "deck.sp"
        files.write_text(deck, deck_text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.time()
        run = spice.run(deck, allow_failed_measures=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        measured, non_switching = parse_points(run, order, keys, charge_indices, limits)
        result = {
            "cell": cell_record["name"],
            "label": label,
            "deck": str(deck),
            "deck_hash": key,
            "transients": sum(point_transients(arc) for arc, _ in order),
            "status": "non_switching" if non_switching else "ok",
            "non_switching": non_switching,
            "points": measured,
            "core_seconds": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
            "wall_seconds": time.time() - started,
            "peak_rss_mb": after.ru_maxrss / 1024.0,
        }
        result["result_digest"] = result_digest(result)
        files.write_text(result_path, json.dumps(result))
    return result


def result_digest(result):
    """Hash of a result's own content, every field but the digest itself."""
    body = {name: value for name, value in result.items() if name != "result_digest"}
    return digest(json.dumps(body, sort_keys=True))


def load_result(path):
    """A stored result, refused when it is not whole JSON or no longer matches its own digest."""
    path = Path(path)
    try:
        stored = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"stored result {path} is not readable ({error})") from error
    if not isinstance(stored, dict) or "deck_hash" not in stored:
        raise CharacteriseError(f"stored result {path} has no deck hash")
    if stored.get("result_digest") != result_digest(stored):
        raise CharacteriseError(f"stored result {path} does not match its own digest")
    return stored


def load_checked(path, expected):
    """A stored result, refused unless it was made by the deck whose hash is expected."""
    stored = load_result(path)
    if stored["deck_hash"] != expected:
        raise CharacteriseError(f"stored result {path} was made by another deck than this build's "
                                f"(hash {stored['deck_hash'][:12]}, expected {expected[:12]}); run the build again")
    return stored


# Whole-grid runs in blocks

def blocks(points, size=None):
    """The points in blocks of BLOCK_POINTS in grid order, the last block holding the rest."""
    size = size or BLOCK_POINTS
    return [points[start:start + size] for start in range(0, len(points), size)]


def block_folder(run_dir, number):
    return Path(run_dir) / f"b{number:03d}"


def block_hashes(cell_record, netlist_path, run_dir, points, limits, plans=None, charge=(), label="fresh"):
    """The deck hash of every block of a whole-grid run, in block order."""
    return [prepared_deck(cell_record, netlist_path, block_folder(run_dir, number), block, limits, plans, charge,
                          f"{label} block {number}")[1]
            for number, block in enumerate(blocks(points))]


def expected_hash(cell_record, netlist_path, run_dir, points, limits, plans=None, charge=(), label="fresh"):
    """Hash of the merged result of a whole-grid run, from the hashes of its blocks."""
    return digest(*block_hashes(cell_record, netlist_path, run_dir, points, limits, plans, charge, label))


def _block_task(arguments):
    return characterise(*arguments)


def run_blocks(cell_record, netlist_path, run_dir, points, limits, plans=None, charge=(), label="fresh"):
    """Chain: a whole-grid run as one deck a block, merged in point order into run_dir/result.json."""
    tasks = [(cell_record, str(netlist_path), str(block_folder(run_dir, number)), block, limits, plans, charge,
              f"{label} block {number}")
             for number, block in enumerate(blocks(points))]
    results = yield workers.Batch(_block_task, tasks, "decks")
    return merge(cell_record["name"], run_dir, label, [result["deck_hash"] for result in results])


def merge(cell, run_dir, label, hashes, combine=None):
    """The stored blocks of a run as one result, in point order, stored beside them.

    Every block must be stored with its expected hash, and a missing or
    foreign block stops the merge with its folder named. combine, where given,
    joins the blocks' point dictionaries in place of a plain update.
    """
    run_dir = Path(run_dir)
    parts = []
    for number, expected in enumerate(hashes):
        path = block_folder(run_dir, number) / "result.json"
        if not path.is_file():
            raise CharacteriseError(f"block {number} of the {label} run of {cell} is missing ({path}); run the build again")
        parts.append(load_checked(path, expected))
    points, non_switching = {}, []
    for part in parts:
        points.update(part["points"])
        non_switching += part["non_switching"]
    if combine is not None:
        points = combine([part["points"] for part in parts])
    result = {
        "cell": cell,
        "label": label,
        "deck": str(run_dir),
        "deck_hash": digest(*hashes),
        "blocks": [{"folder": block_folder(run_dir, number).name, "deck_hash": part["deck_hash"],
                    "transients": part["transients"]} for number, part in enumerate(parts)],
        "transients": sum(part["transients"] for part in parts),
        "status": "non_switching" if non_switching else "ok",
        "non_switching": non_switching,
        "points": points,
        "core_seconds": sum(part["core_seconds"] for part in parts),
        "wall_seconds": sum(part["wall_seconds"] for part in parts),
        "peak_rss_mb": max(part["peak_rss_mb"] for part in parts),
    }
    result["result_digest"] = result_digest(result)
    files.write_text(run_dir / "result.json", json.dumps(result))
    return result


def not_switching(result, shown=4):
    """One line naming the run, and the arc, point and output edge of each entry that did not switch."""
    entries = result["non_switching"]
    listed = ", ".join(entries[:shown]) + (f" and {len(entries) - shown} more" if len(entries) > shown else "")
    return f"{result['label']} of {result['cell']} did not switch at {listed} (arc/row/column/output edge)"


def point_plan(arc, slew, load, limits, entry, long_tail=False, name="point"):
    """Windows and step of one point of an arc, from its delays and transitions in entry (seconds)."""
    first, second = arc.edges()
    delays = (entry[first[0]], entry[second[0]])
    transitions = (entry[first[1]], entry[second[1]])
    steps = None
    if arc.timing_type == "three_state_disable":
        # The pull's slew is slow, but the delay ends on the first tenth of the swing, so that sets the step
        steps = tuple(DISABLE_STEP_SHARE * transition for transition in transitions)
    return measured_plan(slew, load, limits, delays, transitions, long_tail=long_tail, name=name,
                         separate=arc.three_state, steps=steps)


def plans_from_probe(points, probe, limits, charge=()):
    """Measured windows and steps of every point, from a probe run of the fresh cell."""
    if probe["non_switching"]:
        raise CharacteriseError(not_switching(probe))
    plans = {}
    for arc, key, slew, load in points:
        if arc.timing_type == "capacitance":
            plans[key] = probe_plan(slew, load, limits)
            continue
        plans[key] = point_plan(arc, slew, load, limits, probe["points"][key], long_tail=key in charge,
                                name=f"{probe['cell']} point {key}")
    return plans


def fresh_chain(cell_record, netlist_path, build_dir, header, arc_list):
    """Chain: probe the fresh cell, then characterise it on the measured plan, each in blocks."""
    limits = thresholds(header)
    points, charge = grid_points(arc_list)
    base = Path(build_dir) / "runs" / cell_record["name"]
    probe = yield from run_blocks(cell_record, netlist_path, base / "probe", points, limits, charge=charge, label="probe")
    plans = plans_from_probe(points, probe, limits, charge)
    files.write_json(base / "plan.json", plans)
    result = yield from run_blocks(cell_record, netlist_path, base / "fresh", points, limits, plans, charge, label="fresh")
    if result["non_switching"]:
        raise CharacteriseError(not_switching(result))
    return plans, result


def fresh(cell_record, netlist_path, build_dir, header, arc_list):
    """The fresh cell's plan and result, its blocks run one after another in this process."""
    return workers.inline(fresh_chain(cell_record, netlist_path, build_dir, header, arc_list))


def ranking_points(arc_list):
    """The ranking points of every arc as (arc, key, slew, load), in arc order."""
    points = []
    for arc in arc_list:
        for i, j in arc.ranking_indices():
            points.append((arc, f"{arc.name}/{i}/{j}", arc.slews[i] * 1e-9, arc.loads[j] * 1e-12))
    return points


def sample_folder(run_dir, index, folder="s"):
    return Path(run_dir) / f"{folder}{index:03d}"


def aged_netlist_path(cell_record, run_dir):
    """The aged netlist that a run writes into its own folder and its deck includes."""
    return Path(run_dir) / f"{cell_record['name']}.sp"


def aged_run(cell_record, fresh_netlist, run_dir, points, limits, plans, shifts, label, charge=()):
    """Characterise the fresh netlist with gate-series shifts, in its own run folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    aged_path = aged_netlist_path(cell_record, run_dir)
    files.write_text(aged_path, netlist.with_gate_sources(Path(fresh_netlist).read_text(), shifts))
    return characterise(cell_record, aged_path, run_dir, points, limits, plans, charge, label)


def _sample_task(arguments):
    return aged_run(*arguments)


def sample_batch(cell_record, fresh_netlist, run_dir, points, limits, plans, sample_shifts, folder="s"):
    """One task a sample, each in its own run folder, with a progress line every ten."""
    name = cell_record["name"]
    tasks = []
    for index, shifts in enumerate(sample_shifts):
        sample_dir = sample_folder(run_dir, index, folder)
        tasks.append((cell_record, str(fresh_netlist), str(sample_dir), points, limits, plans, shifts, f"sample {index}"))

    def progress(done, total):
        if done % 10 == 0 or done == total:
            print(f"  {name}: {done}/{total} samples", flush=True)

    return workers.Batch(_sample_task, tasks, "samples", progress)


def sample_hash(cell_record, fresh_netlist, run_dir, points, limits, plans, shifts, index, folder="s"):
    """Deck hash of one stored sample, as its run would make it from the recorded shifts."""
    sample_dir = sample_folder(run_dir, index, folder)
    aged_text = netlist.with_gate_sources(Path(fresh_netlist).read_text(), shifts)
    return prepared_deck(cell_record, aged_netlist_path(cell_record, sample_dir), sample_dir, points, limits, plans,
                         label=f"sample {index}", netlist_text=aged_text)[1]


def run_samples(cell_record, fresh_netlist, run_dir, points, limits, plans, sample_shifts, jobs=None, folder="s"):
    """Characterise every sample at the given points in a process pool, one run folder a sample."""
    batch = sample_batch(cell_record, fresh_netlist, run_dir, points, limits, plans, sample_shifts, folder)
    return workers.run(batch.function, batch.tasks, jobs, f"samples of {cell_record['name']}", run_dir, batch.progress)


def _points_task(arguments):
    cell_record, netlist_path, run_dir, points, limits = arguments
    probe = characterise(cell_record, netlist_path, Path(run_dir) / "probe", points, limits, label="probe")
    plans = plans_from_probe(points, probe, limits)
    result = characterise(cell_record, netlist_path, Path(run_dir) / "measured", points, limits, plans, label="measured")
    return result, probe["core_seconds"] + result["core_seconds"]


def _planned_task(arguments):
    result = characterise(*arguments)
    return result, result["core_seconds"]


def planned_chain(cell_record, netlist_path, run_dir, points, limits, plans):
    """Chain: delays and transitions at arbitrary points on plans given, one task a block."""
    tasks = [(cell_record, str(netlist_path), str(block_folder(run_dir, number)), block, limits,
              {key: plans[key] for _, key, _, _ in block}, (), "planned")
             for number, block in enumerate(blocks(points))]
    return (yield from _gather(tasks, _planned_task))


def _gather(tasks, function):
    measured, non_switching, core_seconds = {}, [], 0.0
    for result, seconds in (yield workers.Batch(function, tasks, "decks")):
        measured.update(result["points"])
        non_switching += result["non_switching"]
        core_seconds += seconds
    return measured, non_switching, core_seconds


def measure_chain(cell_record, netlist_path, run_dir, points, limits):
    """Chain: delays and transitions at arbitrary points, probed then measured, one task a block."""
    tasks = [(cell_record, str(netlist_path), str(block_folder(run_dir, number)), block, limits)
             for number, block in enumerate(blocks(points))]
    return (yield from _gather(tasks, _points_task))


def measure_points(cell_record, netlist_path, run_dir, points, limits, jobs=None):
    """Delays and transitions at arbitrary points, in a pool of its own."""
    return workers.drive([measure_chain(cell_record, netlist_path, run_dir, points, limits)], jobs, run_dir)[0]

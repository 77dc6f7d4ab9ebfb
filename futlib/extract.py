"""Magic re-extraction of kit cells"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from futlib import files, kit, workers

LIBRARY = "sky130_fd_sc_hd"
SCRIPT = Path(__file__).with_name("extract.tcl")
MODES = ("rc", "c")
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
# Supplies stay lumped in every library; resisted supplies serve the supply resistance study only
SUPPLY_MODES = ("lumped", "resisted")
DEVICE_PREFIX = "sky130_fd_pr__"

# Magic and the kit both write sizes for `.option scale=1.0u`
SCALE = 1e-6

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
EXTRESIST_NODE = re.compile(r"^(.+)\.([nt])(\d+)$")
MAGIC_BANNER = re.compile(r"^Magic (\d+\.\d+) revision (\d+)")
# Treat extraction warnings as failures, because Magic reports them only as a count
MAGIC_PROBLEM = re.compile(
    r"\berror\b|couldn't be read|cannot open|creating new cell|nothing here to extract|bad file path"
    r"|total of \d+ warnings?",
    re.IGNORECASE,
)


class ExtractError(RuntimeError):
    """A cell whose extraction failed or does not match the kit."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


# Kit paths

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set")
    return Path(root)


def kit_file(path, what):
    if not path.is_file():
        raise ExtractError(f"{what} missing: {path}")
    return path


def mag_dir(pdk="sky130A"):
    return pdk_root() / pdk / "libs.ref" / LIBRARY / "mag"


def magicrc(pdk="sky130A"):
    return kit_file(pdk_root() / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc", "Magic rc file")


def kit_reference(pdk, cell):
    """The kit's port order and subcircuit for one cell."""
    try:
        path = kit.spice_path(pdk)
        ports = kit.spice_ports(path, cell)
    except kit.KitError as error:
        raise ExtractError(str(error)) from error
    return ports, kit_subcircuit(path, cell)


# SPICE reading

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def logical_lines(text):
    """Lines with `+` continuations joined, comments and blank lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ExtractError(f"continuation with no line before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Every subcircuit of a netlist, and the lines that stand outside them."""
    found = []
    outside = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"nested .subckt {line!r}")
            if len(words) < 2:
                raise ExtractError(f".subckt with no name: {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(".ends with no .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current.lines.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise ExtractError(f"subcircuit {current.name} has no .ends")
    return found, outside


def kit_subcircuit(spice_path, cell):
    """One subcircuit of the kit's netlist, read without parsing the whole file."""
    text = Path(spice_path).read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise ExtractError(f"{cell} is not in {spice_path}")
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(text, start.start())
    if not end:
        raise ExtractError(f"{cell} has no .ends in {spice_path}")
    found, _ = subcircuits(text[start.start():end.end()])
    if len(found) != 1 or found[0].name != cell:
        raise ExtractError(f"cannot read {cell} from {spice_path}")
    return found[0]


def devices(subcircuit):
    """Every sky130_fd_pr instance as (model, W, L) in metres, repeated by its multiplier."""
    found = []
    for line in subcircuit.lines:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not nodes:
            raise ExtractError(f"{subcircuit.name}: instance with no model: {line!r}")
        model = nodes[-1]
        if not model.startswith(DEVICE_PREFIX):
            raise ExtractError(f"{subcircuit.name}: instance of {model} is not a kit device: {line!r}")
        if "w" not in params or "l" not in params:
            raise ExtractError(f"{subcircuit.name}: device without w or l: {line!r}")
        width = spice_number(params["w"]) * SCALE
        length = spice_number(params["l"]) * SCALE
        multiplier = spice_number(params.get("m", params.get("mult", "1")))
        if multiplier != int(multiplier) or multiplier < 1:
            raise ExtractError(f"{subcircuit.name}: multiplier {multiplier} is not a whole count: {line!r}")
        found.extend([(model, width, length)] * int(multiplier))
    return found


def device_key(device):
    # Compare sizes in whole picometres, so 420000u and 0.42 give the same key
    model, width, length = device
    return model, round(width * 1e12), round(length * 1e12)


# Netlist checks

def element_counts(subcircuit):
    counts = Counter()
    for line in subcircuit.lines:
        letter = line[0].upper()
        if letter not in "XRC":
            raise ExtractError(f"{subcircuit.name}: unexpected element {line!r}")
        counts[letter] += 1
    return {"devices": counts["X"], "resistors": counts["R"], "capacitors": counts["C"]}


def compare_devices(extracted, reference):
    ours = sorted(device_key(device) for device in devices(extracted))
    theirs = sorted(device_key(device) for device in devices(reference))
    if len(ours) != len(theirs):
        raise ExtractError(f"{extracted.name}: {len(ours)} devices extracted, {len(theirs)} in the kit netlist")
    models = Counter(key[0] for key in ours), Counter(key[0] for key in theirs)
    if models[0] != models[1]:
        raise ExtractError(f"{extracted.name}: device models {dict(models[0])} extracted, {dict(models[1])} in the kit netlist")
    if ours != theirs:
        extra = Counter(ours) - Counter(theirs)
        missing = Counter(theirs) - Counter(ours)
        raise ExtractError(
            f"{extracted.name}: device sizes differ from the kit netlist "
            f"(extracted only {sorted(extra)}, kit only {sorted(missing)}, W and L in pm)"
        )


def order_ports(extracted, ports):
    if len(set(extracted.ports)) != len(extracted.ports):
        raise ExtractError(f"{extracted.name}: repeated port in {extracted.ports}")
    if set(extracted.ports) != set(ports):
        raise ExtractError(f"{extracted.name}: ports {sorted(extracted.ports)} differ from the kit's {sorted(ports)}")
    return Subcircuit(extracted.name, list(ports), extracted.lines)


def single_subcircuit(text, cell):
    found, outside = subcircuits(text)
    if not found:
        raise ExtractError(f"{cell}: Magic wrote no subcircuit")
    if len(found) > 1:
        raise ExtractError(f"{cell}: Magic wrote {len(found)} subcircuits, expected one")
    if found[0].name != cell:
        raise ExtractError(f"{cell}: Magic wrote subcircuit {found[0].name}")
    if outside:
        raise ExtractError(f"{cell}: Magic wrote lines outside the subcircuit: {outside[:3]}")
    return found[0]


def finish_netlist(cell, magic_text, reference, ports, title):
    """Checked netlist text in the given port order, and its element counts."""
    extracted = single_subcircuit(magic_text, cell)
    counts = element_counts(extracted)
    compare_devices(extracted, reference)
    ordered = order_ports(extracted, ports)
    lines = [f"* {line}" for line in title]
    lines += ["", f".subckt {cell} {' '.join(ordered.ports)}"]
    lines += canonical_order(ordered.lines)
    lines += [".ends", ""]
    return "\n".join(lines), counts


def canonical_order(lines):
    """The subcircuit's lines with extresist's nodes renamed and R and C lines sorted and numbered.

    Magic numbers the nodes of a resisted net, and orders the capacitors, by
    the layout of its own memory, which changes with the length of the work
    folder's path. Device terminals (NET.tK) are therefore numbered in the
    order of the device lines, which follows the layout, and the inner nodes
    (NET.nK) by the shape of the resistor network around them.
    """
    devices = [line.split() for line in lines if line[0].upper() == "X"]
    resistors = [line.split() for line in lines if line[0].upper() == "R"]
    capacitors = [line.split() for line in lines if line[0].upper() == "C"]
    names = {}
    counts = Counter()

    # Number the terminals in device order
    for words in devices:
        for node in [word for word in words[1:] if "=" not in word][:-1]:
            match = EXTRESIST_NODE.match(node)
            if match and match.group(2) == "t" and node not in names:
                names[node] = f"{match.group(1)}.t{counts[match.group(1), 't']}"
                counts[match.group(1), "t"] += 1

    # Label the other nodes by their neighbourhoods until the labels stop splitting
    neighbours = {}
    for words in resistors:
        if len(words) < 4:
            raise ExtractError(f"unreadable resistor {' '.join(words)!r}")
        first, second, value = words[1], words[2], words[3]
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    free = sorted(node for node in neighbours if node not in names and EXTRESIST_NODE.match(node))
    labels = {node: names.get(node, node) for node in neighbours}
    for node in free:
        labels[node] = EXTRESIST_NODE.match(node).group(1) + ".?"
    distinct = len(set(labels[node] for node in free))
    for _ in range(len(free)):
        labels = {node: hashlib.sha256(repr((labels[node], sorted((labels[other], value) for other, value in neighbours[node])))
                                       .encode()).hexdigest() if node in free else labels[node] for node in labels}
        now = len(set(labels[node] for node in free))
        if now == distinct:
            break
        distinct = now
    for node in sorted(free, key=lambda node: (EXTRESIST_NODE.match(node).group(1), labels[node])):
        net = EXTRESIST_NODE.match(node).group(1)
        names[node] = f"{net}.n{counts[net, 'n']}"
        counts[net, "n"] += 1

    # Rename, then sort each two-terminal element by its nodes and value
    def rename(word):
        return names.get(word, word)

    renamed = [" ".join([words[0]] + [rename(word) for word in words[1:]]) for words in devices]
    for letter, elements in (("R", resistors), ("C", capacitors)):
        ordered = sorted(sorted([rename(words[1]), rename(words[2])]) + words[3:] for words in elements)
        renamed += [" ".join([f"{letter}{index}"] + words) for index, words in enumerate(ordered)]
    return renamed


# Magic run

def magic_problems(log):
    return [line.strip() for line in log.splitlines() if MAGIC_PROBLEM.search(line)]


def magic_version(log):
    for line in log.splitlines():
        match = MAGIC_BANNER.match(line.strip())
        if match:
            return f"{match.group(1)}.{match.group(2)}"
    raise ExtractError("Magic printed no version banner")


def signal_pins(ports):
    return [port for port in ports if port not in SUPPLY_PINS]


def check_supplies(supplies, mode="rc"):
    if supplies not in SUPPLY_MODES:
        raise ExtractError(f"supplies must be one of {SUPPLY_MODES}, not {supplies!r}")
    if supplies == "resisted" and mode != "rc":
        raise ExtractError(f"resisted supplies need mode rc, not {mode!r}")


def resisted_pins(ports, supplies="lumped"):
    """The pin nets that get wire resistance: the signal pins, and with resisted supplies every supply pin too."""
    check_supplies(supplies)
    if supplies == "lumped":
        return signal_pins(ports)
    return signal_pins(ports) + [port for port in ports if port in SUPPLY_PINS]


def rule_lines():
    """Header lines that state which nets of the characterised netlists carry resistance."""
    return [
        "Extraction rule: every net carries its capacitance to ground and coupling, wire resistance is extracted on",
        f"the signal pin nets only, and the supply nets ({', '.join(SUPPLY_PINS)}) and internal nets are lumped.",
        "The effect of the supply resistance left out is given in the report Supply resistance and in the README, section Method.",
    ]


def run_magic(cell, layouts, work, pins, mode="rc", pdk="sky130A", supplies="lumped"):
    """Run extract.tcl on one layout and return Magic's netlist text and version.

    pins are the nets that get wire resistance in mode rc. Supply pins among
    them are refused unless supplies is resisted.
    """
    if mode not in MODES:
        raise ExtractError(f"mode must be one of {MODES}, not {mode!r}")
    check_supplies(supplies, mode)
    if mode == "rc" and not pins:
        raise ExtractError(f"{cell}: no signal pins to resist")
    named = [pin for pin in pins if pin in SUPPLY_PINS]
    if named and supplies == "lumped":
        raise ExtractError(f"{cell}: supply pins {named} must stay lumped")
    layout = Path(layouts) / f"{cell}.mag"
    if not layout.is_file():
        raise ExtractError(f"{cell}: no layout {layout}")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    rcfile = magicrc(pdk)

    # Start from an empty folder, so no earlier run's files are read
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    raw = work / f"{cell}.spice"

    env = dict(
        os.environ,
        FUTLIB_CELL=cell,
        FUTLIB_MAG_DIR=str(Path(layouts).resolve()),
        FUTLIB_WORK=str(work.resolve()),
        FUTLIB_OUT=str(raw.resolve()),
        FUTLIB_MODE=mode,
        FUTLIB_PINS=" ".join(pins),
        FUTLIB_SUPPLIES=supplies,
    )
    # Give Magic no console input, because it reads stdin when a script stops early
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
        cwd=str(work),
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        preexec_fn=workers.child_setup(),
    )
    log = proc.stdout + proc.stderr
    (work / "magic.log").write_text(log)

    problems = magic_problems(log)
    if proc.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {proc.returncode}"
        raise ExtractError(f"{cell}: Magic failed ({detail}), log {work / 'magic.log'}")
    if not raw.is_file():
        raise ExtractError(f"{cell}: Magic wrote no netlist, log {work / 'magic.log'}")
    return raw.read_text(), magic_version(log)


# Output

def extract_cell(cell, out_dir, work_root, mode="rc", pdk="sky130A", supplies="lumped"):
    check_supplies(supplies, mode)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}.sp"
    summary = out_dir / f"{cell}.json"

    # Remove the last result, so a failed run leaves nothing that looks current
    netlist.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)

    # Check the layout before the kit netlist, so a missing cell names its layout
    layouts = mag_dir(pdk)
    layout = layouts / f"{cell}.mag"
    if not layout.is_file():
        raise ExtractError(f"{cell}: no layout {layout}")
    # Extract and check against the kit
    ports, reference = kit_reference(pdk, cell)
    pins = resisted_pins(ports, supplies)
    work = Path(work_root) / (mode if supplies == "lumped" else f"{mode}_supplies") / cell
    magic_text, version = run_magic(cell, layouts, work, pins, mode, pdk, supplies)

    if mode == "rc" and supplies == "lumped":
        setting = f"mode rc, wire resistance on {' '.join(pins)}, supply and internal nets lumped"
    elif mode == "rc":
        setting = f"mode rc with resisted supplies, wire resistance on {' '.join(pins)}, internal nets lumped"
    else:
        setting = "mode c, capacitance only with no extresist"
    title = [
        f"{cell} generated by futlib with Magic {version}",
        f"{setting}, ports in the order of the kit's SPICE netlist",
    ]
    text, counts = finish_netlist(cell, magic_text, reference, ports, title)

    # Write the netlist and its summary
    files.write_text(netlist, text)
    record = dict(
        cell=cell,
        devices=counts["devices"],
        resistors=counts["resistors"],
        capacitors=counts["capacitors"],
        mode=mode,
        supplies=supplies,
        resisted=pins if mode == "rc" else [],
        magic=version,
    )
    files.write_text(summary, json.dumps(record, indent=2) + "\n")
    return netlist


def _extract_task(arguments):
    # Return the cell's own failure, so the other cells still run and every failure is reported
    try:
        return extract_cell(*arguments), None
    except ExtractError as error:
        return None, str(error)


def extract_cells(cells, out_dir, work_root, jobs=None, mode="rc", pdk="sky130A", supplies="lumped"):
    """Extract cells side by side and return their netlists in the order given."""
    cells = list(cells)
    if len(set(cells)) != len(cells):
        raise ExtractError(f"cell list repeats a cell: {cells}")
    check_supplies(supplies, mode)
    tasks = [(cell, out_dir, work_root, mode, pdk, supplies) for cell in cells]
    results = workers.run(_extract_task, tasks, jobs, "cells")
    failures = [error for _, error in results if error]
    if failures:
        raise ExtractError("extraction failed:\n" + "\n".join(failures))
    return [path for path, _ in results]


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.extract", description="Extract kit cells with Magic.")
    parser.add_argument("cells", nargs="+", help="full cell names, e.g. sky130_fd_sc_hd__clkinv_8 (required)")
    parser.add_argument("--out", required=True, type=Path, help="folder for CELL.sp and CELL.json (required)")
    parser.add_argument("--work", required=True, type=Path, help="folder for Magic's own files (required)")
    parser.add_argument("--mode", choices=MODES, default="rc",
                        help="rc for wire resistance on the signal pins with capacitance, c for capacitance only "
                             "(default: rc)")
    parser.add_argument("--supplies", choices=SUPPLY_MODES, default="lumped",
                        help="lumped, the libraries' rule, or resisted, for the supply resistance study (default: lumped)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="Magic processes run side by side (default: the machine's cores)")
    parser.add_argument("--pdk", default="sky130A", help="kit variant under $PDK_ROOT (default: sky130A)")
    return parser


def main(argv=None):
    args = argument_parser().parse_args(argv)

    start = time.monotonic()
    try:
        paths = extract_cells(args.cells, args.out, args.work, args.jobs, args.mode, args.pdk, args.supplies)
    except (ExtractError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as error:
        print(f"error: {error or 'interrupted'}", file=sys.stderr)
        return 130
    for path in paths:
        record = json.loads(path.with_suffix(".json").read_text())
        print(f"{path}: {record['devices']} devices, {record['resistors']} R, {record['capacitors']} C")
    noun = "cell" if len(paths) == 1 else "cells"
    print(f"{len(paths)} {noun} extracted in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cell interfaces against the kit"""

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .. import kit

STORAGE = ("ff", "latch")
# Groups that make a cell sequential when either side holds one
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable", "test_cell")
# Groups that the kit reader refuses or skips, so a written one can't be compared
UNCOMPARED_GROUPS = ("ff_bank", "latch_bank", "statetable", "bus", "bundle")
PIN_KEYS = ("direction", "function", "three_state")
SEQUENTIAL_PIN_KEYS = PIN_KEYS + ("clock", "nextstate_type")


class InterfaceError(RuntimeError):
    """A written library that the check can't read."""


def _text(value):
    if isinstance(value, EscapedString):
        value = value.value
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{float(value):.10g}"
    if isinstance(value, list):
        return ", ".join(_text(item) for item in value)
    return str(value).strip().strip('"').strip()


def _count(number, word, plural=None):
    return f"{number} {word}" if number == 1 else f"{number} {plural or word + 's'}"


# Written side, read here rather than by the kit reader, so that a fault in one reader can't hide in both

def _attributes(group, where, problems):
    found = {}
    for attribute in group.attributes:
        if attribute.name in found:
            problems.append(f"{where} has {attribute.name} twice")
            continue
        found[attribute.name] = _text(attribute.value)
    return found


def _single(group, kind, where, problems):
    groups = group.get_groups(kind)
    if len(groups) > 1:
        problems.append(f"{where} has {len(groups)} {kind} groups")
    return groups[0] if groups else None


def _written_storage(group, kind, where, problems):
    found = _single(group, kind, where, problems)
    if found is None:
        return None
    label = f"{where} {kind}"
    if found.groups:
        problems.append(f"{label} holds a {found.groups[0].group_name} group")
    return {"names": ", ".join(_text(name) for name in found.args), **_attributes(found, label, problems)}


def _written_pins(group, where, problems):
    pins = {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            problems.append(f"{where} has a pin group with {len(pin.args)} names")
            continue
        name = _text(pin.args[0])
        if name in pins:
            problems.append(f"{where} has pin {name} twice")
            continue
        pins[name] = _attributes(pin, f"{where} pin {name}", problems)
    return pins


def written_cell(group):
    """Interface of one cell group of a written library."""
    problems = []
    entry = {"problems": problems, "groups": sorted({inner.group_name for inner in group.groups
                                                     if inner.group_name in SEQUENTIAL_GROUPS + UNCOMPARED_GROUPS})}
    for kind in entry["groups"]:
        if kind in UNCOMPARED_GROUPS:
            problems.append(f"written {kind} group, which the kit reader doesn't read, can't be compared")
    entry["pins"] = _written_pins(group, "written cell", problems)
    for kind in STORAGE:
        entry[kind] = _written_storage(group, kind, "written cell", problems)

    # Scan view
    entry["test_cell"] = None
    test_cell = _single(group, "test_cell", "written cell", problems)
    if test_cell is not None:
        entry["test_cell"] = {kind: _written_storage(test_cell, kind, "written test_cell", problems) for kind in STORAGE}
        entry["test_cell"]["pins"] = _written_pins(test_cell, "written test_cell", problems)
    return entry


def read_written(path):
    """Name and interface of every cell group of a written library, in file order."""
    path = Path(path)
    if not path.is_file():
        raise InterfaceError("no such file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        reason = str(error).strip().splitlines()
        raise InterfaceError(f"liberty-parser can't read it ({reason[0] if reason else type(error).__name__})") from error
    if library.group_name != "library":
        raise InterfaceError(f"its top group is {library.group_name}, not library")
    cells = []
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            raise InterfaceError(f"a cell group has {len(group.args)} names")
        cells.append((_text(group.args[0]), written_cell(group)))
    return cells


# Kit side

def _kit_storage(group):
    if group is None:
        return None
    return {key: _text(value) for key, value in group.items()}


def kit_interface(facts):
    """The same form as written_cell, from the kit reader's facts."""
    entry = {"problems": [], "groups": [kind for kind in STORAGE + ("test_cell",) if facts[kind] is not None]}
    entry["pins"] = {pin["name"]: {key: _text(value) for key, value in pin.items() if key != "name"}
                     for pin in facts["pins"]}
    for kind in STORAGE:
        entry[kind] = _kit_storage(facts[kind])
    test_cell = facts["test_cell"]
    entry["test_cell"] = None
    if test_cell is not None:
        entry["test_cell"] = {kind: _kit_storage(test_cell.get(kind)) for kind in STORAGE}
        entry["test_cell"]["pins"] = {pin["name"]: {key: _text(value) for key, value in pin.items() if key != "name"}
                                      for pin in test_cell["pins"]}
    return entry


# Comparison

def _compare_values(label, written, expected, keys):
    differences = []
    for key in keys:
        ours, theirs = written.get(key), expected.get(key)
        if ours == theirs:
            continue
        if ours is None:
            differences.append(f"{label} {key} missing (kit {theirs!r})")
        elif theirs is None:
            differences.append(f"{label} {key} {ours!r} extra, the kit has none")
        else:
            differences.append(f"{label} {key} is {ours!r}, kit {theirs!r}")
    return differences


def _union(written, expected):
    return list(expected) + [key for key in written if key not in expected]


def _compare_storage(label, written, expected):
    if written is None and expected is None:
        return []
    if written is None:
        return [f"{label} ({expected['names']}) missing"]
    if expected is None:
        return [f"{label} ({written['names']}) extra, the kit's cell has none"]
    return _compare_values(label, written, expected, _union(written, expected))


def _compare_pins(label, written, expected, keys=None):
    differences = [f"{label} {name} missing" for name in expected if name not in written]
    differences += [f"{label} {name} extra, not in the kit" for name in written if name not in expected]
    for name in (name for name in expected if name in written):
        wanted = keys or _union(written[name], expected[name])
        differences += _compare_values(f"{label} {name}", written[name], expected[name], wanted)
    return differences


def compare(written, expected):
    """Every difference of a written cell's interface from the kit's, and whether the cell is sequential."""
    differences = list(written["problems"]) + list(expected["problems"])
    sequential = any(kind in SEQUENTIAL_GROUPS for kind in written["groups"] + expected["groups"])
    for kind in STORAGE:
        differences += _compare_storage(kind, written[kind], expected[kind])

    # Scan view
    ours, theirs = written["test_cell"], expected["test_cell"]
    if ours is None and theirs is not None:
        differences.append(f"test_cell missing (kit test_cell of {_count(len(theirs['pins']), 'pin')})")
    elif ours is not None and theirs is None:
        differences.append("test_cell extra, the kit's cell has none")
    elif ours is not None:
        for kind in STORAGE:
            differences += _compare_storage(f"test_cell {kind}", ours[kind], theirs[kind])
        differences += _compare_pins("test_cell pin", ours["pins"], theirs["pins"])

    differences += _compare_pins("pin", written["pins"], expected["pins"],
                                 SEQUENTIAL_PIN_KEYS if sequential else PIN_KEYS)
    return differences, sequential


def _summary(entry, sequential):
    parts = []
    for kind in STORAGE:
        if entry[kind] is not None:
            parts.append(f"{kind} ({entry[kind]['names']})")
    if entry["test_cell"] is not None:
        parts.append(f"test_cell of {_count(len(entry['test_cell']['pins']), 'pin')}")
    parts.append(_count(len(entry["pins"]), "pin"))
    return f"{'sequential' if sequential else 'combinational'}, {', '.join(parts)} as in the kit"


def check_library(path, kit_path):
    """Report lines of one written library, and whether it passes."""
    try:
        cells = read_written(path)
    except InterfaceError as error:
        return [f"{path}: can't be read: {error}"], False
    if not cells:
        return [f"{path}: holds no cell, so there is nothing to check"], False

    lines, failed_cells, sequential_cells, seen = [], 0, 0, set()
    for name, written in cells:
        differences = []
        if name in seen:
            differences.append("written twice in the library")
        seen.add(name)
        try:
            expected = kit_interface(kit.read_cell(kit_path, name))
        except kit.KitError as error:
            expected = None
            differences.append(f"can't be read from the kit: {error}")
        if expected is not None:
            found, sequential = compare(written, expected)
            differences += found
            sequential_cells += sequential
        if differences:
            failed_cells += 1
            lines.append(f"{path}: {name}: {_count(len(differences), 'difference')} from the kit")
            lines += [f"{path}: {name}:   {difference}" for difference in differences]
        else:
            lines.append(f"{path}: {name}: {_summary(written, sequential)}")

    if failed_cells:
        lines.append(f"{path}: {failed_cells} of {_count(len(cells), 'cell')} differ from the kit")
    elif sequential_cells:
        lines.append(f"{path}: {_count(len(cells), 'cell')}, {sequential_cells} sequential, every interface as in the kit")
    else:
        lines.append(f"{path}: no sequential cell, so no ff, latch or test_cell to judge; "
                     f"the pins of {_count(len(cells), 'combinational cell')} are as in the kit")
    return lines, not failed_cells


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.checks.interface",
                                     description="Compare the interface of every cell of written libraries with the "
                                                 "kit's: ff, latch and test_cell groups and every pin's direction, "
                                                 "function, clock and nextstate_type.")
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="written Liberty files (required)")
    parser.add_argument("--kit", metavar="KIT.lib", help="the kit's Liberty (default: the kit's typical library)")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)
    try:
        kit_path = Path(arguments.kit) if arguments.kit else kit.liberty_path()
    except kit.KitError as error:
        print(f"interface: {error}")
        return 1
    if not kit_path.is_file():
        print(f"interface: kit Liberty missing: {kit_path}")
        return 1

    passed = True
    for path in arguments.libraries:
        try:
            lines, ok = check_library(path, kit_path)
        except Exception as error:
            lines, ok = [f"{path}: the check stopped: {type(error).__name__}: {error}"], False
        for line in lines:
            print(line, flush=True)
        passed = passed and ok
    print(f"interface: {'PASS' if passed else 'FAIL'} on {_count(len(arguments.libraries), 'library', 'libraries')}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

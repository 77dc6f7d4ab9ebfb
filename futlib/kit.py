"""Kit facts"""

import argparse
import functools
import os
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import files, netlist

LIBRARY_NAME = "sky130_fd_sc_hd"
TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL_KEYS = ("nom_process", "nom_temperature", "nom_voltage")

# The wire-load defaults name wire_load groups that the header does not carry,
# so they are kept with the other attributes and left to the writer.
WIRE_LOAD_DEFAULTS = ("default_wire_load", "default_wire_load_mode", "default_wire_load_selection")
HEADER_SIMPLE_KEYS = (
    set(UNIT_KEYS)
    | set(THRESHOLD_KEYS)
    | set(NOMINAL_KEYS)
    | {"delay_model", "slew_derate_from_library", "default_operating_conditions", "driver_model"}
)

PIN_KEYS = (
    "direction",
    "function",
    "three_state",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
    "max_transition",
    "max_capacitance",
    "related_power_pin",
    "related_ground_pin",
    "clock",
    "nextstate_type",
)
PG_PIN_KEYS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)
BRACE_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
NEXT_TOKEN = re.compile(r"(?:\s|/\*.*?\*/)*(\S?)", re.DOTALL)
LIBRARY_OPEN = re.compile(r'(?:\s|/\*.*?\*/)*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.DOTALL)


class KitError(RuntimeError):
    """A kit file that is missing, garbled or lacks a wanted fact."""


# Kit paths

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _kit_file(pdk, *parts):
    path = pdk_root().joinpath(pdk, *parts)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def liberty_path(pdk="sky130A"):
    return _kit_file(pdk, "libs.ref", LIBRARY_NAME, "lib", TT_LIBERTY)


def lef_path(pdk="sky130A"):
    return _kit_file(pdk, "libs.ref", LIBRARY_NAME, "lef", f"{LIBRARY_NAME}.lef")


def spice_path(pdk="sky130A"):
    return _kit_file(pdk, "libs.ref", LIBRARY_NAME, "spice", f"{LIBRARY_NAME}.spice")


def models_fet_path(pdk="sky130A"):
    return _kit_file(pdk, "libs.tech", "combined", "continuous", "models_fet.spice")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"file missing: {path}")
    stat = path.stat()
    return _cached_text(str(path), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=4)
def _cached_text(path, mtime_ns, size):
    return Path(path).read_text(errors="replace")


# Liberty cutting

def _group_end(text, open_brace, path, what):
    """Index just past the brace that closes the group opened at open_brace."""
    depth = 0
    for match in BRACE_TOKEN.finditer(text, open_brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"unbalanced braces in {what} of {path}")


def _check_balance(text, path):
    # Count raw braces first, which is fast, and scan tokens only on a mismatch
    # because braces inside strings or comments do not count.
    if text.count("{") == text.count("}"):
        return
    depth = 0
    for match in BRACE_TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
    if depth != 0:
        raise KitError(f"unbalanced braces in {path} ({depth:+d})")


def _split_header(text, path):
    first_cell = CELL_START.search(text)
    if first_cell is None:
        raise KitError(f"no cell group in {path}")
    header = text[: first_cell.start()]

    opening = LIBRARY_OPEN.match(header)
    if opening is None:
        raise KitError(f"no library group at the start of {path}")

    # Check that only the library brace is open where the cells begin
    depth = 0
    for match in BRACE_TOKEN.finditer(header, opening.end() - 1):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth <= 0:
                raise KitError(f"library group of {path} closes before its first cell")
    if depth != 1:
        raise KitError(f"unbalanced braces in the header of {path}")
    return opening.group(1), header[opening.end():]


def _cell_text(text, cell, path):
    pattern = re.compile(r'^[ \t]*cell[ \t]*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', re.MULTILINE)
    matches = list(pattern.finditer(text))
    if not matches:
        raise KitError(f"cell {cell} not found in {path}")
    if len(matches) > 1:
        raise KitError(f"cell {cell} appears {len(matches)} times in {path}")
    start = matches[0].start()
    end = _group_end(text, matches[0].end() - 1, path, f"cell {cell}")
    body = text[start:end]

    # Reject a cell that swallowed its neighbour or the library's closing brace
    if CELL_START.search(body, matches[0].end() - start):
        raise KitError(f"cell {cell} in {path} holds another cell group (missing brace)")
    rest = NEXT_TOKEN.match(text, end).group(1)
    if rest == "" or not (rest == "}" or rest.isalpha() or rest == "_"):
        raise KitError(f"cell {cell} in {path} is not followed by a cell or the library end (missing brace)")
    return body


def _parse(lib_path, cells=()):
    text = _read_text(lib_path)
    _check_balance(text, lib_path)
    name, header = _split_header(text, lib_path)
    bodies = [_cell_text(text, cell, lib_path) for cell in cells]
    source = f'library ("{name}") {{\n{header}\n' + "\n".join(bodies) + "\n}\n"
    try:
        return parse_liberty(source)
    except Exception as error:
        raise KitError(f"liberty-parser failed on {lib_path}: {error}") from error


# Attribute values

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, bool):
        return value
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        return value.strip('"')
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return str(value)


def _is_simple(value):
    return not isinstance(value, list)


def _get(group, key, where):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{where} has no {key}")
    if len(values) > 1:
        raise KitError(f"{where} has {len(values)} {key} attributes")
    return _plain(values[0])


def _optional(group, key, where):
    if key not in group:
        return None
    return _get(group, key, where)


def _number(group, key, where):
    value = _get(group, key, where)
    if not isinstance(value, float):
        raise KitError(f"{where}: {key} is not a number ({value!r})")
    return value


def _index(group, key, where):
    """One index attribute as a list of floats."""
    values = group.get_attributes(key)
    if len(values) != 1:
        raise KitError(f"{where} has {len(values)} {key} attributes")
    try:
        rows = group.get_array(key)
    except Exception as error:
        raise KitError(f"{where}: {key} is not a list of numbers") from error
    if rows.ndim != 2 or rows.shape[0] != 1 or rows.shape[1] == 0:
        raise KitError(f"{where}: {key} is not one row of numbers")
    return [float(x) for x in rows[0]]


def _template(group, where):
    entry = {}
    for number in (1, 2, 3):
        variable = f"variable_{number}"
        if variable in group:
            entry[variable] = _get(group, variable, where)
            entry[f"index_{number}"] = _index(group, f"index_{number}", where)
    if "variable_1" not in entry:
        raise KitError(f"{where} has no variable_1")
    return entry


# Header

def read_header(lib_path):
    lib_path = Path(lib_path)
    library = _parse(lib_path)
    where = f"library header of {lib_path}"

    header = {"library": _plain(library.args[0]) if library.args else None}
    header["technology"] = _plain(_complex_one(library, "technology", where))[0]
    header["delay_model"] = _get(library, "delay_model", where)

    # Units
    units = {key: _get(library, key, where) for key in UNIT_KEYS}
    load_unit = _plain(_complex_one(library, "capacitive_load_unit", where))
    if len(load_unit) != 2 or not isinstance(load_unit[0], float):
        raise KitError(f"{where}: capacitive_load_unit is {load_unit!r}")
    units["capacitive_load_unit"] = load_unit
    header["units"] = units

    header["thresholds"] = {key: _number(library, key, where) for key in THRESHOLD_KEYS}
    header["slew_derate_from_library"] = _number(library, "slew_derate_from_library", where)
    for key in NOMINAL_KEYS:
        header[key] = _number(library, key, where)

    # Operating conditions
    conditions = []
    for group in library.get_groups("operating_conditions"):
        name = group.args[0] if group.args else None
        label = f"{where}, operating_conditions {name}"
        conditions.append({
            "name": _plain(name),
            "voltage": _number(group, "voltage", label),
            "process": _number(group, "process", label),
            "temperature": _number(group, "temperature", label),
            "tree_type": _optional(group, "tree_type", label),
        })
    if not conditions:
        raise KitError(f"{where} has no operating_conditions group")
    header["operating_conditions"] = conditions
    header["default_operating_conditions"] = _get(library, "default_operating_conditions", where)
    if header["default_operating_conditions"] not in [c["name"] for c in conditions]:
        raise KitError(f"{where}: default_operating_conditions names no operating_conditions group")

    # Voltage map
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        entry = _plain(entry)
        if len(entry) != 2 or not isinstance(entry[1], float):
            raise KitError(f"{where}: voltage_map entry {entry!r}")
        voltage_map.append(entry)
    if not voltage_map:
        raise KitError(f"{where} has no voltage_map")
    header["voltage_map"] = voltage_map

    # Defaults and the driver waveform
    header["defaults"] = {
        attribute.name: _plain(attribute.value)
        for attribute in library.attributes
        if attribute.name.startswith("default_")
        and _is_simple(attribute.value)
        and attribute.name != "default_operating_conditions"
        and attribute.name not in WIRE_LOAD_DEFAULTS
    }
    header["driver_model"] = _optional(library, "driver_model", where)
    header["normalized_driver_waveform"] = _driver_waveform(library, where)

    # Table templates
    header["lu_table_templates"] = _templates(library, "lu_table_template", where)
    header["power_lut_templates"] = _templates(library, "power_lut_template", where)

    # Remaining attributes
    header["library_features"] = [
        item for entry in library.get_attributes("library_features") for item in _plain(entry)
    ]
    header["defines"] = [[d.attribute_name, d.group_name, d.attribute_type] for d in library.defines]
    header["other"] = {}
    for attribute in library.attributes:
        name = attribute.name
        if name in HEADER_SIMPLE_KEYS or name in header["defaults"]:
            continue
        if _is_simple(attribute.value):
            header["other"][name] = _plain(attribute.value)
        elif name not in ("technology", "capacitive_load_unit", "voltage_map", "library_features"):
            raise KitError(f"{where}: complex attribute {name} is not read")
    return header


def _complex_one(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise KitError(f"{where} has {len(values)} {key} attributes")
    if not isinstance(values[0], list):
        return [values[0]]
    return values[0]


def _templates(library, kind, where):
    templates = {}
    for group in library.get_groups(kind):
        name = _plain(group.args[0]) if group.args else None
        if not name or name in templates:
            raise KitError(f"{where}: {kind} without a name or named twice ({name})")
        templates[name] = _template(group, f"{where}, {kind} {name}")
    return templates


def _driver_waveform(library, where):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        return None
    if len(groups) > 1:
        raise KitError(f"{where} has {len(groups)} normalized_driver_waveform groups")
    group = groups[0]
    label = f"{where}, normalized_driver_waveform"
    index_1 = _index(group, "index_1", label)
    index_2 = _index(group, "index_2", label)
    try:
        values = group.get_array("values")
    except Exception as error:
        raise KitError(f"{label}: values are not numbers") from error
    if values.shape != (len(index_1), len(index_2)):
        raise KitError(f"{label}: values are {values.shape}, index is {len(index_1)} x {len(index_2)}")
    return {
        "template": _plain(group.args[0]) if group.args else None,
        "name": _optional(group, "driver_waveform_name", label),
        "index_1": index_1,
        "index_2": index_2,
        "values": [[float(x) for x in row] for row in values],
    }


# Cells

def read_cell(lib_path, cell):
    return read_cells(lib_path, [cell])[cell]


def read_cells(lib_path, cells):
    """Interface facts of several cells from one parse."""
    lib_path = Path(lib_path)
    cells = list(dict.fromkeys(cells))
    library = _parse(lib_path, cells)
    templates = {
        _plain(group.args[0])
        for group in library.get_groups("lu_table_template")
        if group.args
    }
    facts = {}
    for group in library.get_groups("cell"):
        name = _plain(group.args[0])
        facts[name] = _cell_facts(group, templates, f"cell {name} of {lib_path}")
    missing = [cell for cell in cells if cell not in facts]
    if missing:
        raise KitError(f"cells not read from {lib_path}: {', '.join(missing)}")
    return facts


def _cell_facts(cell, templates, where):
    for kind in ("bus", "bundle", "statetable"):
        if cell.get_groups(kind):
            raise KitError(f"{where} has a {kind} group, which is not read")

    facts = {
        "name": _plain(cell.args[0]),
        "area": _number(cell, "area", where),
        "cell_footprint": _optional(cell, "cell_footprint", where),
    }

    # Power pins
    facts["pg_pins"] = []
    for group in cell.get_groups("pg_pin"):
        name = _plain(group.args[0])
        entry = {"name": name}
        for key in PG_PIN_KEYS:
            value = _optional(group, key, f"{where}, pg_pin {name}")
            if value is not None:
                entry[key] = value
        for key in ("pg_type", "voltage_name"):
            if key not in entry:
                raise KitError(f"{where}, pg_pin {name} has no {key}")
        facts["pg_pins"].append(entry)

    # Signal pins and their arcs
    facts["pins"] = []
    facts["arcs"] = []
    for group in cell.get_groups("pin"):
        name = _plain(group.args[0])
        label = f"{where}, pin {name}"
        entry = {"name": name}
        for key in PIN_KEYS:
            value = _optional(group, key, label)
            if value is not None:
                entry[key] = value
        if "direction" not in entry:
            raise KitError(f"{label} has no direction")
        facts["pins"].append(entry)
        for timing in group.get_groups("timing"):
            facts["arcs"].append(_arc(name, timing, templates, label))

    # Storage and the scan view
    facts["ff"] = _storage(cell, "ff", where)
    facts["latch"] = _storage(cell, "latch", where)
    facts["test_cell"] = _test_cell(cell, where)
    return facts


def _storage(cell, kind, where):
    groups = cell.get_groups(kind)
    if not groups:
        return None
    if len(groups) > 1:
        raise KitError(f"{where} has {len(groups)} {kind} groups")
    group = groups[0]
    label = f"{where}, {kind} group"
    entry = {"names": [_plain(arg) for arg in group.args]}
    if len(entry["names"]) != 2:
        raise KitError(f"{label} names {len(entry['names'])} variables, not 2")
    if group.groups:
        raise KitError(f"{label} holds a {group.groups[0].group_name} group, which is not read")
    for attribute in group.attributes:
        if attribute.name in entry:
            raise KitError(f"{label} has {attribute.name} twice")
        entry[attribute.name] = _plain(attribute.value)
    if kind == "ff":
        for key in ("clocked_on", "next_state"):
            if key not in entry:
                raise KitError(f"{label} has no {key}")
    return entry


def _test_cell(cell, where):
    groups = cell.get_groups("test_cell")
    if not groups:
        return None
    if len(groups) > 1:
        raise KitError(f"{where} has {len(groups)} test_cell groups")
    group = groups[0]
    label = f"{where}, test_cell"
    if group.attributes:
        raise KitError(f"{label} has an attribute {group.attributes[0].name}, which is not read")
    for inner in group.groups:
        if inner.group_name not in ("ff", "latch", "pin"):
            raise KitError(f"{label} has a {inner.group_name} group, which is not read")
    entry = {"ff": _storage(group, "ff", label), "latch": _storage(group, "latch", label), "pins": []}

    # Pins with every simple attribute
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise KitError(f"{label} has a pin group with {len(pin.args)} names")
        name = _plain(pin.args[0])
        pin_label = f"{label}, pin {name}"
        if any(known["name"] == name for known in entry["pins"]):
            raise KitError(f"{label} has pin {name} twice")
        if pin.groups:
            raise KitError(f"{pin_label} holds a {pin.groups[0].group_name} group, which is not read")
        fields = {"name": name}
        for attribute in pin.attributes:
            if attribute.name in fields:
                raise KitError(f"{pin_label} has {attribute.name} twice")
            if not _is_simple(attribute.value):
                raise KitError(f"{pin_label}: complex attribute {attribute.name} is not read")
            fields[attribute.name] = _plain(attribute.value)
        if "direction" not in fields:
            raise KitError(f"{pin_label} has no direction")
        entry["pins"].append(fields)
    if not entry["pins"]:
        raise KitError(f"{label} has no pin")
    return entry


def _arc(pin, timing, templates, where):
    related = _get(timing, "related_pin", f"{where}, timing group")
    label = f"{where}, timing from {related}"
    arc = {
        "pin": pin,
        "related_pin": related,
        # Liberty's default timing_type, written out so every arc states one
        "timing_type": _optional(timing, "timing_type", label) or "combinational",
    }
    sense = _optional(timing, "timing_sense", label)
    if sense is not None:
        arc["timing_sense"] = sense
    arc["when"] = _optional(timing, "when", label)
    output_pin = _optional(timing, "related_output_pin", label)
    if output_pin is not None:
        arc["related_output_pin"] = output_pin

    # Table grids, never their values
    tables = {}
    for table in timing.groups:
        table_label = f"{label} ({arc['timing_type']}), {table.group_name}"
        if "values" not in table:
            raise KitError(f"{table_label} has no values")
        if table.group_name in tables:
            raise KitError(f"{table_label} appears twice")
        template = _plain(table.args[0]) if table.args else None
        if template != "scalar" and template not in templates:
            raise KitError(f"{table_label} names an unknown template {template!r}")
        grid = {"template": template}
        for number in (1, 2, 3):
            key = f"index_{number}"
            if key in table:
                grid[key] = _index(table, key, table_label)
        if template != "scalar" and "index_1" not in grid:
            raise KitError(f"{table_label} has no index_1")
        tables[table.group_name] = grid
    arc["tables"] = tables
    return arc


# LEF and SPICE

def lef_area(lef_path, cell):
    text = _read_text(lef_path)
    start = re.search(r"^\s*MACRO\s+" + re.escape(cell) + r"\s*$", text, re.MULTILINE)
    if start is None:
        raise KitError(f"MACRO {cell} not found in {lef_path}")
    end = re.compile(r"^\s*END\s+" + re.escape(cell) + r"\s*$", re.MULTILINE).search(text, start.end())
    if end is None:
        raise KitError(f"MACRO {cell} in {lef_path} has no END")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text[start.end():end.start()], re.MULTILINE)
    if size is None:
        raise KitError(f"MACRO {cell} in {lef_path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError as error:
        raise KitError(f"MACRO {cell} in {lef_path}: SIZE {size.group(0).strip()}") from error

    # Round away the binary residue of the product, the LEF grid being 1 nm
    return round(width * height, 6)


def _spice_lines(text):
    """Logical lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_ports(spice_path, cell):
    found = []
    for line in _spice_lines(_read_text(spice_path)):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            found.append([word for word in words[2:] if "=" not in word])
    if not found:
        raise KitError(f"subcircuit {cell} not found in {spice_path}")
    if len(found) > 1:
        raise KitError(f"subcircuit {cell} appears {len(found)} times in {spice_path}")
    if not found[0]:
        raise KitError(f"subcircuit {cell} in {spice_path} has no ports")
    return found[0]


def _model_bins(models_path, subckt):
    bins = []
    inside = False
    for line in _spice_lines(_read_text(models_path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == ".model":
            if len(words) < 3:
                raise KitError(f"{models_path}: .model line without a type: {line[:80]}")
            # Join 'key = value' pairs, which the kit writes with spaces around '='
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[3:]))
            bins.append({"model": words[1], "type": words[2].lower(), "parameters": dict(
                (key.lower(), value) for key, value in pairs)})
    return bins


def min_pmos_bin(models_path, device="pfet_01v8_hvt"):
    subckt = f"sky130_fd_pr__{device}"
    bins = _model_bins(models_path, subckt)
    if not bins:
        raise KitError(f"no .model bin of {subckt} in {models_path}")

    # Pick the least lmin * wmin, the first in file order on a tie
    best = None
    for entry in bins:
        sizes = {}
        for key in ("lmin", "wmin", "lmax", "wmax"):
            text = entry["parameters"].get(key)
            if text is None:
                if key in ("lmin", "wmin"):
                    raise KitError(f"{models_path}: bin {entry['model']} of {subckt} has no {key}")
                continue
            try:
                sizes[key] = netlist.spice_number(text)
            except netlist.NetlistError as error:
                raise KitError(f"{models_path}: bin {entry['model']} has {key} = {text}") from error
        area = sizes["lmin"] * sizes["wmin"]
        if best is None or area < best["area"]:
            best = {"model": entry["model"], "type": entry["type"], **sizes, "area": area}
    best["subckt"] = subckt
    best["bins"] = len(bins)
    return best


def min_pmos_area(models_path, device="pfet_01v8_hvt"):
    return min_pmos_bin(models_path, device)["area"]


# Output

def write_kit(out_dir, cells, pdk="sky130A", kit_name="sky130"):
    out_dir = Path(out_dir)
    liberty = liberty_path(pdk)
    lef = lef_path(pdk)
    spice = spice_path(pdk)
    models = models_fet_path(pdk)

    # Read everything before writing anything
    header = read_header(liberty)
    facts = read_cells(liberty, cells)
    for cell in cells:
        facts[cell]["lef_area"] = lef_area(lef, cell)
        facts[cell]["ports"] = spice_ports(spice, cell)
        facts[cell]["sources"] = {"liberty": str(liberty), "lef": str(lef), "spice": str(spice)}
    pmos = min_pmos_bin(models)
    pmos["area_unit"] = "m2"
    pmos["source"] = str(models)
    header["source"] = str(liberty)

    # Write the JSON files
    written = []
    (out_dir / "cells").mkdir(parents=True, exist_ok=True)
    for path, data in [(out_dir / "header.json", header), (out_dir / "pmos.json", pmos)] + [
        (out_dir / "cells" / f"{cell}.json", facts[cell]) for cell in cells
    ]:
        files.write_json(path, {"generator": "futlib.kit", "kit": kit_name, **data})
        written.append(path)
    return written


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.kit", description="Read kit facts into JSON files.")
    parser.add_argument("--out", default="build/kit", help="folder of the JSON files (default: build/kit)")
    parser.add_argument("--cells", nargs="+", required=True, help="full cell names (required)")
    parser.add_argument("--pdk", default="sky130A", help="PDK variant under $PDK_ROOT (default: sky130A)")
    return parser


def main(argv=None):
    args = argument_parser().parse_args(argv)
    try:
        written = write_kit(args.out, args.cells, args.pdk)
    except KitError as error:
        print(f"futlib.kit: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Liberty writer"""

import math

from . import __version__


class LibertyError(ValueError):
    """A library that can't be written as asked."""


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"non-finite value {value}")
    return f"{value:.10g}"


def quoted_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(rows, columns):
    return f"del_1_{rows}_{columns}"


def constraint_template_name(rows, columns=None):
    return f"constraint_{rows}" if columns is None else f"vio_{rows}_{columns}"


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value, quote=False):
        if isinstance(value, str) and quote:
            self.line(f'{name} : "{value}";')
        elif isinstance(value, str):
            self.line(f"{name} : {value};")
        elif isinstance(value, bool):
            self.line(f'{name} : "{str(value).lower()}";')
        else:
            self.line(f"{name} : {number(value)};")

    def open(self, group, *names):
        argument = ",".join(f'"{name}"' for name in names if name)
        self.line(f"{group} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


QUOTED_ATTRIBUTES = {"default_operating_conditions", "in_place_swap_mode", "min_pulse_width_mode", "simulation",
                     "bus_naming_style", "default_wire_load", "delay_model", "driver_model", "time_unit", "voltage_unit",
                     "leakage_power_unit", "current_unit", "pulling_resistance_unit", "switching_power_split_model",
                     "default_wire_load_mode"}
KEPT_OTHER = ("bus_naming_style", "in_place_swap_mode", "min_pulse_width_mode", "simulation", "revision")


def _header(writer, header):
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", header["delay_model"], quote=True)
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        writer.attribute(name, header["units"][name], quote=True)
    scale, unit = header["units"]["capacitive_load_unit"]
    writer.line(f'capacitive_load_unit ({number(scale)}, "{unit}");')
    for name, value in header.get("other", {}).items():
        if name in KEPT_OTHER:
            writer.attribute(name, value, quote=isinstance(value, str))
    for name, value in header["defaults"].items():
        if name in ("default_operating_conditions", "default_wire_load", "default_wire_load_mode"):
            continue
        writer.attribute(name, value, quote=isinstance(value, str))
    for name, value in header["thresholds"].items():
        writer.attribute(name, value)
    writer.attribute("slew_derate_from_library", header["slew_derate_from_library"])
    for name in ("nom_process", "nom_temperature", "nom_voltage"):
        writer.attribute(name, header[name])
    for condition in header["operating_conditions"]:
        writer.open("operating_conditions", condition["name"])
        for key in ("voltage", "process", "temperature"):
            writer.attribute(key, condition[key])
        if "tree_type" in condition:
            writer.attribute("tree_type", condition["tree_type"], quote=True)
        writer.close()
    writer.attribute("default_operating_conditions", header["default_operating_conditions"], quote=True)
    for name, value in header["voltage_map"]:
        writer.line(f'voltage_map ("{name}", {number(value)});')
    writer.attribute("driver_model", header["driver_model"], quote=True)
    waveform = header.get("normalized_driver_waveform")
    if waveform:
        writer.open("lu_table_template", waveform["template"])
        writer.attribute("variable_1", "input_net_transition")
        writer.attribute("variable_2", "normalized_voltage")
        writer.line(f'index_1 ("{", ".join(str(i + 1) for i in range(len(waveform["index_1"])))}");')
        writer.line(f'index_2 ("{", ".join(str(i + 1) for i in range(len(waveform["index_2"])))}");')
        writer.close()
        writer.open("normalized_driver_waveform", waveform["template"])
        writer.line(f"index_1 ({quoted_list(waveform['index_1'])});")
        writer.line(f"index_2 ({quoted_list(waveform['index_2'])});")
        writer.attribute("driver_waveform_name", waveform["name"], quote=True)
        _values(writer, waveform["values"])
        writer.close()


def _values(writer, rows):
    if not rows:
        raise LibertyError("empty table")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise LibertyError("ragged table")
    body = [quoted_list(row) for row in rows]
    if len(body) == 1:
        writer.line(f"values ({body[0]});")
        return
    writer.line(f"values ({body[0]}, \\")
    for row in body[1:-1]:
        writer.line(f"    {row}, \\")
    writer.line(f"    {body[-1]});")


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_ORDER = ("rise_constraint", "fall_constraint")
# Index count of the constraint tables of each constraint timing_type
CONSTRAINT_TYPES = {"setup_rising": 2, "hold_rising": 2, "recovery_rising": 2, "removal_rising": 2,
                    "min_pulse_width": 1}
PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
                  "related_power_pin", "related_ground_pin")
STORAGE_ORDER = ("clear", "clocked_on", "next_state")
TEMPLATE_VARIABLES = {
    "del": ("input_net_transition", "total_output_net_capacitance"),
    "vio": ("related_pin_transition", "constrained_pin_transition"),
    "constraint": ("related_pin_transition",),
}


def _arc_label(arc):
    return f"{arc['pin']} from {arc['related_pin']} ({arc['timing_type']})"


def _table_names(arc):
    """Table names of one arc in writing order, after checking them against its timing_type."""
    label = _arc_label(arc)
    constraint = arc["timing_type"] in CONSTRAINT_TYPES
    order = CONSTRAINT_ORDER if constraint else TABLE_ORDER
    unknown = sorted(set(arc["tables"]) - set(order))
    if unknown:
        kind = "a constraint" if constraint else "a delay"
        raise LibertyError(f"{label}: {', '.join(unknown)} can't be written in {kind} arc")
    # a delay group may carry no table, as a study of side states writes it, but a constraint needs one
    if constraint and not arc["tables"]:
        raise LibertyError(f"{label}: no table")
    if constraint and arc.get("timing_sense"):
        raise LibertyError(f"{label}: a constraint arc has no timing_sense")
    return [name for name in order if name in arc["tables"]]


def _template(arc, name):
    """Template of one table, after checking its shape, indices and values."""
    table = arc["tables"][name]
    label = f"{_arc_label(arc)}, {name}"
    constraint = arc["timing_type"] in CONSTRAINT_TYPES
    dimensions = CONSTRAINT_TYPES.get(arc["timing_type"], 2)
    if not table.get("index_1"):
        raise LibertyError(f"{label}: no index_1")
    if dimensions == 2 and not table.get("index_2"):
        raise LibertyError(f"{label}: a 2-D table without index_2")
    if dimensions == 1 and "index_2" in table:
        raise LibertyError(f"{label}: a 1-D table with index_2")

    # Check the shape and the indices
    indices = ("index_1", "index_2")[:dimensions]
    if dimensions == 1:
        rows, columns = 1, len(table["index_1"])
    else:
        rows, columns = len(table["index_1"]), len(table["index_2"])
    values = table.get("values") or []
    if len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"{label}: values are not {rows} x {columns}")
    for index in indices:
        for value in table[index]:
            number(value)
        if any(b <= a for a, b in zip(table[index], table[index][1:])):
            raise LibertyError(f"{label}: {index} is not increasing")

    if dimensions == 1:
        return constraint_template_name(columns)
    if constraint:
        return constraint_template_name(rows, columns)
    return template_name(rows, columns)


def _table(writer, name, table, template):
    writer.open(name, template)
    writer.line(f"index_1 ({quoted_list(table['index_1'])});")
    if "index_2" in table:
        writer.line(f"index_2 ({quoted_list(table['index_2'])});")
    _values(writer, table["values"])
    writer.close()


def _storage(writer, kind, group):
    writer.open(kind, *group["names"])
    keys = [key for key in STORAGE_ORDER if key in group]
    keys += sorted(key for key in group if key not in STORAGE_ORDER and key != "names")
    for key in keys:
        writer.attribute(key, group[key], quote=True)
    writer.close()


def _test_cell(writer, test_cell):
    writer.open("test_cell")
    for kind in ("ff", "latch"):
        if test_cell.get(kind):
            _storage(writer, kind, test_cell[kind])
    for pin in test_cell["pins"]:
        if "direction" not in pin:
            raise LibertyError(f"test_cell pin {pin['name']} has no direction")
        writer.open("pin", pin["name"])
        writer.attribute("direction", pin["direction"])
        for key, value in pin.items():
            if key not in ("name", "direction"):
                writer.attribute(key, value, quote=True)
        writer.close()
    writer.close()


def _cell(writer, cell):
    writer.open("cell", cell["name"])
    writer.attribute("area", cell["area"])
    if cell.get("cell_footprint"):
        writer.attribute("cell_footprint", cell["cell_footprint"], quote=True)
    for pg_pin in cell["pg_pins"]:
        writer.open("pg_pin", pg_pin["name"])
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if key in pg_pin:
                writer.attribute(key, pg_pin[key], quote=key != "pg_type")
        writer.close()
    for kind in ("ff", "latch"):
        if cell.get(kind):
            _storage(writer, kind, cell[kind])
    for pin in cell["pins"]:
        writer.open("pin", pin["name"])
        writer.attribute("direction", pin["direction"])
        for key in ("function", "three_state", "clock", "nextstate_type"):
            if key in pin:
                writer.attribute(key, pin[key], quote=True)
        for key in PIN_ATTRIBUTES:
            if key in pin:
                writer.attribute(key, pin[key], quote=isinstance(pin[key], str))
        for arc in (arc for arc in cell["arcs"] if arc["pin"] == pin["name"]):
            writer.open("timing")
            writer.attribute("related_pin", arc["related_pin"], quote=True)
            if arc.get("related_output_pin"):
                writer.attribute("related_output_pin", arc["related_output_pin"], quote=True)
            writer.attribute("timing_type", arc["timing_type"])
            if arc.get("timing_sense"):
                writer.attribute("timing_sense", arc["timing_sense"])
            if arc.get("when"):
                writer.attribute("when", arc["when"], quote=True)
            for name in _table_names(arc):
                _table(writer, name, arc["tables"][name], _template(arc, name))
            writer.close()
        writer.close()
    if cell.get("test_cell"):
        _test_cell(writer, cell["test_cell"])
    writer.close()


def _templates(writer, cells):
    """Declare every template that a table names, once each."""
    shapes = {}
    for cell in cells:
        for arc in cell["arcs"]:
            for name in _table_names(arc):
                table = arc["tables"][name]
                shapes[_template(arc, name)] = [len(table[index]) for index in ("index_1", "index_2") if index in table]
    kinds = list(TEMPLATE_VARIABLES)
    for name in sorted(shapes, key=lambda name: (kinds.index(name.split("_")[0]), shapes[name])):
        writer.open("lu_table_template", name)
        for position, variable in enumerate(TEMPLATE_VARIABLES[name.split("_")[0]], 1):
            writer.attribute(f"variable_{position}", variable)
        for position, count in enumerate(shapes[name], 1):
            writer.line(f'index_{position} ("{", ".join(str(i + 1) for i in range(count))}");')
        writer.close()


def write(library_name, header, cells, comment_lines):
    """Liberty text of one library: the kit's header values and futlib's own tables."""
    writer = Writer()
    writer.line("/*")
    for text in comment_lines:
        if "*/" in text:
            raise LibertyError("comment text would end the comment")
        writer.line(f" * {text}")
    writer.line(f" * Generated by futlib {__version__}; do not edit.")
    writer.line(" */")
    writer.open("library", library_name)
    _header(writer, header)
    _templates(writer, cells)
    for cell in cells:
        _cell(writer, cell)
    writer.close()
    return writer.text()

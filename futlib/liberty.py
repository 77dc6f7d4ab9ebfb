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

    def open(self, group, name=""):
        argument = f'"{name}"' if name else ""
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


def _table(writer, name, table):
    rows, columns = len(table["index_1"]), len(table["index_2"])
    if len(table["values"]) != rows or any(len(row) != columns for row in table["values"]):
        raise LibertyError(f"{name}: values are not {rows} x {columns}")
    for index in ("index_1", "index_2"):
        if any(b <= a for a, b in zip(table[index], table[index][1:])):
            raise LibertyError(f"{name}: {index} is not increasing")
    writer.open(name, template_name(rows, columns))
    writer.line(f"index_1 ({quoted_list(table['index_1'])});")
    writer.line(f"index_2 ({quoted_list(table['index_2'])});")
    _values(writer, table["values"])
    writer.close()


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
                  "related_power_pin", "related_ground_pin")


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
    for pin in cell["pins"]:
        writer.open("pin", pin["name"])
        writer.attribute("direction", pin["direction"])
        if "function" in pin:
            writer.attribute("function", pin["function"], quote=True)
        if "three_state" in pin:
            writer.attribute("three_state", pin["three_state"], quote=True)
        for key in PIN_ATTRIBUTES:
            if key in pin:
                writer.attribute(key, pin[key], quote=isinstance(pin[key], str))
        for arc in (arc for arc in cell["arcs"] if arc["pin"] == pin["name"]):
            writer.open("timing")
            writer.attribute("related_pin", arc["related_pin"], quote=True)
            writer.attribute("timing_type", arc["timing_type"])
            if arc.get("timing_sense"):
                writer.attribute("timing_sense", arc["timing_sense"])
            if arc.get("when"):
                writer.attribute("when", arc["when"], quote=True)
            for name in TABLE_ORDER:
                if name in arc["tables"]:
                    _table(writer, name, arc["tables"][name])
            writer.close()
        writer.close()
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
    shapes = sorted({(len(table["index_1"]), len(table["index_2"]))
                     for cell in cells for arc in cell["arcs"] for table in arc["tables"].values()})
    for rows, columns in shapes:
        writer.open("lu_table_template", template_name(rows, columns))
        writer.attribute("variable_1", "input_net_transition")
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{", ".join(str(i + 1) for i in range(rows))}");')
        writer.line(f'index_2 ("{", ".join(str(i + 1) for i in range(columns))}");')
        writer.close()
    for cell in cells:
        _cell(writer, cell)
    writer.close()
    return writer.text()

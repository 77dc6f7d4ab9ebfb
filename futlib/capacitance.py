"""Net capacitance check of an RC extraction"""

import re
from pathlib import Path

from . import files
from .extract import ExtractError, spice_number, subcircuits

RELATIVE = 0.005
ABSOLUTE = 0.01e-15
RESISTOR_NODE = re.compile(r"^(.+)\.[nt]\d+$")


class CapacitanceError(RuntimeError):
    """A netlist that can't be read, or an RC net whose capacitance differs from the C-only one."""


def net_of(node):
    # extresist names the nodes of a resisted net NET.nK and its device terminals NET.tK
    match = RESISTOR_NODE.match(node)
    return match.group(1) if match else node


def value(text, line):
    try:
        number = spice_number(text)
    except ExtractError as error:
        raise CapacitanceError(f"garbled value in {line!r}: {error}") from error
    if number < 0:
        raise CapacitanceError(f"negative value in {line!r}")
    return number


def net_totals(text, name="netlist"):
    """Total capacitance of every net in farads, to ground and coupling, resistor nodes summed to their net.

    A capacitor counts once at each end. One whose two ends lie on the same
    net is no load of that net and is left out.
    """
    try:
        found, outside = subcircuits(text)
    except ExtractError as error:
        raise CapacitanceError(f"{name}: {error}") from error
    if len(found) != 1:
        raise CapacitanceError(f"{name}: {len(found)} subcircuits, expected one")
    if outside:
        raise CapacitanceError(f"{name}: lines outside the subcircuit: {outside[:3]}")
    circuit = found[0]
    totals = {port: 0.0 for port in circuit.ports}

    for line in circuit.lines:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise CapacitanceError(f"{name}: device with no nodes: {line!r}")
            for node in nodes:
                totals.setdefault(net_of(node), 0.0)
        elif letter == "R":
            if len(words) != 4:
                raise CapacitanceError(f"{name}: unparsed resistor {line!r}")
            value(words[3], line)
            first, second = net_of(words[1]), net_of(words[2])
            if first != second:
                raise CapacitanceError(f"{name}: resistor joins nets {first} and {second}: {line!r}")
            totals.setdefault(first, 0.0)
        elif letter == "C":
            if len(words) != 4:
                raise CapacitanceError(f"{name}: unparsed capacitor {line!r}")
            farads = value(words[3], line)
            first, second = net_of(words[1]), net_of(words[2])
            totals.setdefault(first, 0.0)
            totals.setdefault(second, 0.0)
            if first != second:
                totals[first] += farads
                totals[second] += farads
        else:
            raise CapacitanceError(f"{name}: unparsed line {line!r}")
    return totals


def bound(reference):
    return max(RELATIVE * abs(reference), ABSOLUTE)


def compare(rc_text, c_text, rc_name="RC netlist", c_name="C-only netlist"):
    """One row a net, RC total against the C-only total in farads."""
    rc_totals = net_totals(rc_text, rc_name)
    c_totals = net_totals(c_text, c_name)
    rows = []
    for net in sorted(set(rc_totals) | set(c_totals)):
        rc = rc_totals.get(net)
        c = c_totals.get(net)
        row = {"net": net, "rc_f": rc, "c_f": c}
        if rc is None or c is None:
            row.update(difference_f=None, bound_f=None, passed=False,
                       problem=f"net {net} is missing from the {rc_name if rc is None else c_name}")
        else:
            difference = rc - c
            row.update(difference_f=difference, bound_f=bound(c), passed=abs(difference) <= bound(c), problem=None)
        rows.append(row)
    return rows


def excess(row):
    """Difference over bound, infinite for a missing net."""
    if row["difference_f"] is None:
        return float("inf")
    return abs(row["difference_f"]) / row["bound_f"]


def worst(rows):
    return max(rows, key=excess)


def failures(rows):
    """Nets past their bounds, the furthest first."""
    return sorted((row for row in rows if not row["passed"]), key=lambda row: -excess(row))


def describe(row):
    if row["problem"]:
        return row["problem"]
    return (f"{row['net']}: RC {row['rc_f'] * 1e15:.5f} fF, C-only {row['c_f'] * 1e15:.5f} fF, "
            f"{row['difference_f'] * 1e15:+.5f} fF against a bound of {row['bound_f'] * 1e15:.5f} fF")


def check_cell(cell, rc_path, c_path, report_path=None):
    """Compare one cell's two extractions, write the report and raise on any net past its bound."""
    rc_path, c_path = Path(rc_path), Path(c_path)
    for path in (rc_path, c_path):
        if not path.is_file():
            raise CapacitanceError(f"{cell}: missing netlist {path}")
    rows = compare(rc_path.read_text(), c_path.read_text(), str(rc_path), str(c_path))
    if not rows:
        raise CapacitanceError(f"{cell}: no nets in {rc_path}")
    top = worst(rows)
    record = {"cell": cell, "rc": str(rc_path), "c": str(c_path), "relative": RELATIVE, "absolute_f": ABSOLUTE,
              "nets": rows, "worst": top}
    if report_path is not None:
        report_path = Path(report_path)
        report_path.parent.mkdir(parents=True, exist_ok=True)
        files.write_json(report_path, record)
    bad = failures(rows)
    if bad:
        raise CapacitanceError(f"{cell}: {len(bad)} nets differ from the C-only extraction: "
                               + "; ".join(describe(row) for row in bad[:5]))
    return record

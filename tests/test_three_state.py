"""ebufn_4's three-state arcs and stress, against hand calculations"""

import dataclasses
import math

import pytest

from futlib import arcs, flow, montecarlo, spice

EBUFN = "sky130_fd_sc_hd__ebufn_4"


def report(message):
    print(f"[three-state] {message}")


@pytest.fixture(scope="module")
def ebufn(tmp_path_factory):
    """ebufn_4 extracted in a build folder of its own, with its kit facts, devices and Vtp_nom."""
    build = flow.Build(tmp_path_factory.mktemp("ebufn"), jobs=2)
    build.prepare([EBUFN])
    return build


def test_pull_up_stress_by_hand(ebufn):
    # Take unequal probabilities, so a swapped pin or level changes the answer
    probabilities = {"A": 0.3, "TE_B": 0.6}
    record = ebufn.stress(EBUFN, probabilities)
    devices = {device["name"]: device for device in ebufn.devices(EBUFN)}

    # Find the PMOS gated by TE_B and the output pull-ups gated by A's inverse
    header = [name for name, device in devices.items() if device["type"] == "pmos" and device["gate"].startswith("TE_B")]
    output = [name for name, device in devices.items()
              if device["type"] == "pmos" and (device["drain"].startswith("Z") or device["source"].startswith("Z"))]
    assert len(header) == 5 and len(output) == 4, (header, output)

    # A PMOS gated by TE_B is stressed exactly while TE_B is low, whatever A is
    for name in header:
        fraction = record["devices"][name]["fraction"]
        report(f"{name} (gate TE_B): stress fraction {fraction:.4f}, by hand 1 - P(TE_B) = {1 - probabilities['TE_B']:.4f}")
        assert fraction == pytest.approx(1 - probabilities["TE_B"], abs=1e-12)

    # An output pull-up's gate is A inverted, so it sits low while A is high
    for name in output:
        fraction = record["devices"][name]["fraction"]
        report(f"{name} (gate !A): stress fraction {fraction:.4f}, by hand P(A) = {probabilities['A']:.4f}")
        assert fraction == pytest.approx(probabilities["A"], abs=1e-12)


def disable_points(ebufn, tmp_path):
    """The disable arc at the kit's second slew and its two heaviest loads, measured on a probe plan."""
    kit_cell = ebufn.kit_cell(EBUFN)
    arc = next(arc for arc in arcs.cell_arcs(kit_cell) if arc.timing_type == "three_state_disable")
    arc = dataclasses.replace(arc, slews=arc.slews[1:2], loads=arc.loads[-2:])
    points = [(arc, f"{arc.name}/{i}/{j}", slew, load) for i, j, slew, load in montecarlo.grid(arc)]
    limits = montecarlo.thresholds(ebufn.header())
    result = montecarlo.characterise(kit_cell, ebufn.fresh_netlist(EBUFN), tmp_path / "disable", points, limits,
                                     label="disable")
    output = (tmp_path / "disable" / "deck.out").read_text()
    return arc, result, spice.results(output)


def test_disable_slope_by_hand(ebufn, tmp_path):
    arc, result, printed = disable_points(ebufn, tmp_path)
    light, heavy = arc.loads
    resistance = spice.PULL_RESISTANCE
    for edge, table in ((1, "cell_rise"), (2, "cell_fall")):
        delays = [result["points"][f"{arc.name}/0/{j}"][table] for j in (0, 1)]
        slope = (delays[1] - delays[0]) / ((heavy - light) * 1e-12)

        # Past the driver's turn-off the pull alone moves Z, by 10% of the supply from its driven level
        bare = math.log(1 / 0.9) * resistance
        driven = printed[f"b{edge}_1"]
        swing = spice.VDD - driven if table == "cell_rise" else driven
        corrected = math.log(swing / (swing - spice.DISABLE_SHARE * spice.VDD)) * resistance
        report(f"{table}: {delays[0] * 1e12:.1f} ps at {light} pF, {delays[1] * 1e12:.1f} ps at {heavy} pF; slope "
               f"{slope * 1e-3:.4f} ns/pF, ln(1/0.9) R gives {bare * 1e-3:.4f}, with the driven level of {driven:.3f} V "
               f"{corrected * 1e-3:.4f}")
        assert slope == pytest.approx(corrected, rel=0.05)
        assert slope == pytest.approx(bare, rel=0.2)


def test_disable_slew_by_hand(ebufn, tmp_path):
    arc, result, _ = disable_points(ebufn, tmp_path)
    light, heavy = arc.loads
    resistance = spice.PULL_RESISTANCE
    for table in ("rise_transition", "fall_transition"):
        slews = [result["points"][f"{arc.name}/0/{j}"][table] for j in (0, 1)]
        slope = (slews[1] - slews[0]) / ((heavy - light) * 1e-12)

        # The released output relaxes as R C, and 20% to 80% of an exponential takes ln 4 of them
        expected = math.log(4) * resistance
        report(f"{table}: {slews[0] * 1e12:.1f} ps at {light} pF, {slews[1] * 1e12:.1f} ps at {heavy} pF; slope "
               f"{slope * 1e-3:.3f} ns/pF, ln(4) R gives {expected * 1e-3:.3f}")
        assert slope == pytest.approx(expected, rel=0.05)

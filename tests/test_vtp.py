"""Vtp_nom sweep tests"""

import math

import numpy as np
import pytest

from futlib import nbti, vtp

AGES = [0.5, 1, 2, 4, 8, 16]


def linear_region_current(vgs, threshold, vds=vtp.VDS, theta=0.3, beta=2e-4):
    """PMOS drain current in the linear region with mobility degradation, zero below threshold."""
    drive = np.abs(vgs)
    overdrive = np.maximum(drive - threshold - vds / 2, 0.0)
    return -beta * vds * overdrive / (1 + theta * (drive - threshold))


def descending_sweep(points=1801):
    return np.linspace(0.0, -1.8, points)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    result = vtp.measure(tmp_path_factory.mktemp("vtp_fresh"))
    print(f"fresh: Vtp_nom {result['vtp_nom']:.4f} V, ngspice vth {result['vth_ngspice']:.4f} V, "
          f"difference {result['agreement']:.2%}, gm peak at Vgs {result['gm_max_vgs']:.3f} V")
    return result


# Real sweep

def test_real_sweep(fresh):
    assert 0.75 < fresh["vtp_nom"] < 0.95
    assert fresh["vth_ngspice"] > 0
    assert abs(fresh["vtp_nom"] - fresh["vth_ngspice"]) / fresh["vth_ngspice"] <= 0.05
    assert fresh["agreement"] == pytest.approx(abs(fresh["vtp_nom"] - fresh["vth_ngspice"]) / fresh["vth_ngspice"])
    assert -1.8 < fresh["gm_max_vgs"] < -fresh["vtp_nom"]


def test_deck_goes_through_gate_source(tmp_path):
    vtp.measure(tmp_path, gate_shift=0.01)
    deck = (tmp_path / "sweep.sp").read_text()
    assert "X0 d G_nbti_X0 s b sky130_fd_pr__pfet_01v8_hvt" in deck
    assert "Vnbti_X0 G_nbti_X0 g 1.000000000e-02" in deck


# End-to-end ageing

def test_aged_threshold_follows_shift(fresh, tmp_path_factory):
    vtp_nom = fresh["vtp_nom"]
    growths = []
    print(" age (y)   recorded (mV)   measured (mV)   error (uV)")
    for age in AGES:
        recorded = nbti.shift(age, 10.0, vtp_nom, 1.0, vgs=nbti.VDD)
        aged = vtp.measure(tmp_path_factory.mktemp(f"vtp_{age}y"), gate_shift=recorded)
        growth = aged["vtp_nom"] - vtp_nom
        growths.append(growth)
        print(f"{age:8g}   {recorded * 1e3:13.3f}   {growth * 1e3:13.3f}   {(growth - recorded) * 1e6:10.3f}")
        assert growth > 0
        assert abs(growth - recorded) <= max(0.002, 0.03 * recorded)

    slope = np.polyfit(np.log(AGES), np.log(growths), 1)[0]
    print(f"fitted n {slope:.5f}")
    assert abs(slope - 1 / 6) < 0.01


# Extrapolation

@pytest.mark.parametrize("threshold", [0.6, 0.83])
def test_extrapolate_recovers_threshold(threshold):
    vgs = descending_sweep()
    current = linear_region_current(vgs, threshold)
    assert abs(vtp.extrapolate(vgs, current, vtp.VDS) - threshold) < 1e-3
    assert abs(vtp.extrapolate(vgs[::-1], current[::-1], vtp.VDS) - threshold) < 1e-3


def test_extrapolate_same_in_both_directions():
    vgs = descending_sweep()
    current = linear_region_current(vgs, 0.7)
    assert vtp.extrapolate(vgs, current, vtp.VDS) == vtp.extrapolate(vgs[::-1], current[::-1], vtp.VDS)


def test_extrapolate_takes_either_sign_convention():
    vgs = descending_sweep()
    current = linear_region_current(vgs, 0.7)
    assert vtp.extrapolate(-vgs, -current, -vtp.VDS) == pytest.approx(vtp.extrapolate(vgs, current, vtp.VDS), abs=1e-12)


def test_flat_current_raises():
    with pytest.raises(vtp.VtpError, match="gm"):
        vtp.extrapolate(descending_sweep(), np.zeros(1801), vtp.VDS)


def test_nan_current_raises():
    current = linear_region_current(descending_sweep(), 0.7)
    current[900] = np.nan
    with pytest.raises(vtp.VtpError, match="finite"):
        vtp.extrapolate(descending_sweep(), current, vtp.VDS)


@pytest.mark.parametrize("points", [1800, 1802])
def test_unequal_lengths_raise(points):
    current = linear_region_current(descending_sweep(points), 0.7)
    with pytest.raises(vtp.VtpError, match="points"):
        vtp.extrapolate(descending_sweep(), current, vtp.VDS)


def test_repeated_or_mixed_gate_points_raise():
    vgs = descending_sweep()
    current = linear_region_current(vgs, 0.7)
    repeated = vgs.copy()
    repeated[10] = repeated[11]
    with pytest.raises(vtp.VtpError, match="repeats"):
        vtp.extrapolate(repeated, current, vtp.VDS)
    with pytest.raises(vtp.VtpError, match="sign"):
        vtp.extrapolate(vgs + 0.1, current, vtp.VDS)


def test_rising_gm_has_no_maximum():
    vgs = descending_sweep()
    current = -1e-4 * np.maximum(np.abs(vgs) - 0.7, 0.0) ** 2
    with pytest.raises(vtp.VtpError, match="end of the sweep"):
        vtp.extrapolate(vgs, current, vtp.VDS)


@pytest.mark.parametrize("end_ratio, clear", [(0.975, True), (0.985, False)])
def test_peak_margin(end_ratio, clear):
    threshold = 0.7
    theta = (1 / math.sqrt(end_ratio) - 1) / (1.8 - threshold)
    vgs = descending_sweep()
    current = linear_region_current(vgs, threshold, theta=theta)
    if clear:
        assert abs(vtp.extrapolate(vgs, current, vtp.VDS) - threshold) < 1e-3
    else:
        with pytest.raises(vtp.VtpError, match="no clear maximum"):
            vtp.extrapolate(vgs, current, vtp.VDS)


def test_pure_linear_curve_has_no_clear_maximum():
    vgs = descending_sweep()
    current = linear_region_current(vgs, 0.7, theta=0.0)
    with pytest.raises(vtp.VtpError, match="no clear maximum"):
        vtp.extrapolate(vgs, current, vtp.VDS)


# Agreement check

@pytest.mark.parametrize("factor", [1.049, 0.951])
def test_agreement_within_limit_passes(factor):
    vth = 0.821
    assert vtp.check_agreement(vth * factor, vth) == pytest.approx(abs(factor - 1))


@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_agreement_past_limit_raises(factor):
    with pytest.raises(vtp.VtpError, match="differ"):
        vtp.check_agreement(0.821 * factor, 0.821)


@pytest.mark.parametrize("pair", [(0.0, 0.821), (0.83, -0.821), (math.nan, 0.821), (0.83, math.inf)])
def test_agreement_bad_figures_raise(pair):
    with pytest.raises(vtp.VtpError):
        vtp.check_agreement(*pair)


# Missing or garbled inputs

def test_sweep_file_missing(tmp_path):
    with pytest.raises(vtp.VtpError, match="missing"):
        vtp.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("v-sweep i(Vdrain)\n", "no data"),
    ("v-sweep i(Vdrain)\n1.8 5e-14\n1.799 garbled\n", "unreadable"),
    ("v-sweep i(Vdrain)\n1.8 5e-14 7\n", "unreadable"),
])
def test_sweep_file_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(vtp.VtpError, match=message):
        vtp.read_sweep(path)


def test_unknown_device_fails_in_ngspice(tmp_path):
    lines = [".subckt vtp_pmos d g s b", "X0 d g s b sky130_fd_pr__pfet_01v8_nokit w=0.42 l=0.15", ".ends"]
    with pytest.raises(vtp.VtpError, match="ngspice failed"):
        vtp.measure(tmp_path, netlist_lines=lines)


@pytest.mark.parametrize("lines, message", [
    ([".subckt vtp_pmos d g s b", "X0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".ends"], "PMOS"),
    ([".subckt vtp_pmos d g s b", "X0 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
      "X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", ".ends"], "one PMOS"),
    ([".subckt vtp_pmos d g s", "X0 d g s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", ".ends"], "ports"),
    (["X0 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"], "subckt"),
    ([], "subckt"),
])
def test_bad_device_netlist(tmp_path, lines, message):
    with pytest.raises(vtp.VtpError, match=message):
        vtp.measure(tmp_path, netlist_lines=lines)


def test_unknown_corner(tmp_path):
    with pytest.raises(vtp.VtpError, match="corner"):
        vtp.measure(tmp_path, corner="xx")


def test_non_finite_shift(tmp_path):
    with pytest.raises(vtp.VtpError, match="finite"):
        vtp.measure(tmp_path, gate_shift=math.nan)

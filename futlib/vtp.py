"""Nominal PMOS threshold from a DC sweep"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from futlib import files, netlist, spice

MODEL = "sky130_fd_pr__pfet_01v8_hvt"

# Smallest bin of the model, in micrometres because the models scale by 1u
WIDTH_UM = 0.42
LENGTH_UM = 0.15

VDS = 0.05
STEP = 0.001
LIMIT = 0.05

# The gm at either end of the sweep must sit this far below the peak
PEAK_MARGIN = 0.02

DEVICE_LINES = [
    ".subckt vtp_pmos d g s b",
    f"X0 d g s b {MODEL} w={WIDTH_UM} l={LENGTH_UM}",
    ".ends",
]

SWEEP_FILE = "sweep.txt"


class VtpError(RuntimeError):
    """A threshold that can't be measured or whose two figures disagree."""


def _magnitudes(vgs, current, vds):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or current.ndim != 1:
        raise VtpError("vgs and current must be one-dimensional")
    if len(vgs) != len(current):
        raise VtpError(f"vgs has {len(vgs)} points and current {len(current)}")
    if len(vgs) < 5:
        raise VtpError(f"a sweep needs at least 5 points, got {len(vgs)}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise VtpError("sweep holds a value that is not finite")
    if not math.isfinite(vds) or vds == 0:
        raise VtpError(f"vds must be finite and nonzero, got {vds}")
    if np.any(vgs > 0) and np.any(vgs < 0):
        raise VtpError("vgs changes sign within the sweep")

    # Sort by gate drive so either sweep direction reads the same
    drive = np.abs(vgs)
    order = np.argsort(drive, kind="stable")
    drive = drive[order]
    magnitude = np.abs(current)[order]
    if np.any(np.diff(drive) <= 0):
        raise VtpError("vgs repeats a point")
    return drive, magnitude


def transconductance_peak(vgs, current, vds):
    """|Vgs| at the maximum of gm, with |Id| and gm there."""
    drive, magnitude = _magnitudes(vgs, current, vds)
    gm = np.gradient(magnitude, drive)
    index = int(np.argmax(gm))
    peak = gm[index]

    # Reject a sweep without an interior maximum of gm
    if not peak > 0:
        raise VtpError("gm is never positive, so the sweep has no threshold")
    if index in (0, len(drive) - 1):
        raise VtpError(f"gm peaks at the end of the sweep (|Vgs| = {drive[index]:.4f} V)")
    if max(gm[0], gm[-1]) > peak * (1 - PEAK_MARGIN):
        raise VtpError(f"gm has no clear maximum (peak {peak:.4g} S, ends {gm[0]:.4g} S and {gm[-1]:.4g} S)")
    return drive[index], magnitude[index], peak


def extrapolate(vgs, current, vds):
    """Threshold magnitude by linear extrapolation at the gm peak, less |Vds|/2."""
    drive, magnitude, gm = transconductance_peak(vgs, current, vds)
    threshold = drive - magnitude / gm - abs(vds) / 2
    if not threshold > 0:
        raise VtpError(f"extrapolated threshold {threshold:.4f} V is not positive")
    return float(threshold)


def check_agreement(vtp_nom, vth_ngspice, limit=LIMIT):
    """Relative difference of the two figures, against ngspice's own."""
    for name, value in (("vtp_nom", vtp_nom), ("vth_ngspice", vth_ngspice)):
        if not (math.isfinite(value) and value > 0):
            raise VtpError(f"{name} must be a positive magnitude, got {value}")
    difference = abs(vtp_nom - vth_ngspice) / vth_ngspice
    if difference > limit:
        raise VtpError(
            f"extrapolated threshold {vtp_nom:.4f} V and ngspice vth {vth_ngspice:.4f} V "
            f"differ by {difference:.1%}, above {limit:.0%}"
        )
    return difference


def read_sweep(path):
    """Gate voltage and Vdrain current as written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise VtpError(f"sweep data missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or "i(vdrain)" not in lines[0].lower():
        raise VtpError(f"{path}: no wrdata header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(fields[0]), float(fields[1])])
        except ValueError:
            raise VtpError(f"{path}:{number}: unreadable line {line!r}") from None
    if not rows:
        raise VtpError(f"{path}: no data rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def _device(lines, gate_shift):
    text = "\n".join(lines) + "\n"
    try:
        circuit = netlist.parse(text)
        if len(circuit.ports) != 4:
            raise VtpError(f"subcircuit {circuit.name} must have ports d g s b, has {circuit.ports}")
        if len(circuit.pmos) != 1:
            raise VtpError(f"subcircuit {circuit.name} must hold one PMOS, holds {len(circuit.pmos)}")
        device = circuit.pmos[0]
        aged = netlist.with_gate_sources(text, {device.name: gate_shift})
    except netlist.NetlistError as error:
        raise VtpError(f"device netlist: {error}") from error
    return circuit.name, device, aged


def _deck(title, corner, subcircuit, aged, gate_voltage, control):
    try:
        includes = spice.model_includes(corner)
    except spice.SpiceError as error:
        raise VtpError(str(error)) from error
    lines = [f"* {title}"] + includes + [
        f".temp {spice.TEMPERATURE}",
        spice.SOLVER_OPTIONS,
        aged.rstrip("\n"),
        f"Xdut drain gate supply supply {subcircuit}",
        f"Vsupply supply 0 {spice.VDD}",
        f"Vdrain drain 0 {spice.VDD - VDS}",
        f"Vgate gate 0 {gate_voltage}",
        ".control",
    ] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(deck_path, text):
    deck_path.write_text(text)
    try:
        return spice.run(deck_path)
    except spice.SpiceError as error:
        raise VtpError(str(error)) from error


def measure(run_dir, corner="tt", gate_shift=0.0, netlist_lines=None):
    """Threshold of the minimum PMOS by DC sweep, with ngspice's vth beside it.

    gate_shift raises the device gate through the gate-series source, so the
    returned thresholds grow by that amount.
    """
    if not math.isfinite(gate_shift):
        raise VtpError(f"gate shift must be finite, got {gate_shift}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = DEVICE_LINES if netlist_lines is None else netlist_lines
    subcircuit, device, aged = _device(lines, gate_shift)

    # Sweep the gate from Vdd down to 0
    sweep_path = run_dir / SWEEP_FILE
    sweep_path.unlink(missing_ok=True)
    control = [
        "set wr_vecnames",
        "set wr_singlescale",
        f"dc Vgate {spice.VDD} 0 {-STEP}",
        f"wrdata {SWEEP_FILE} i(Vdrain)",
    ]
    _run(run_dir / "sweep.sp", _deck("Vtp sweep of the minimum PMOS", corner, subcircuit, aged, spice.VDD, control))
    gate, current = read_sweep(sweep_path)
    expected = int(round(spice.VDD / STEP)) + 1
    if len(gate) != expected:
        raise VtpError(f"{sweep_path}: {len(gate)} points, expected {expected}")
    vgs = gate - spice.VDD
    vtp_nom = extrapolate(vgs, current, VDS)
    drive, _, _ = transconductance_peak(vgs, current, VDS)

    # Read the BSIM4 vth at Vgs = -Vtp_nom
    instance = f"@m.xdut.{device.name}.m{device.model}[vth]".lower()
    control = ["op", f"let vth = {instance}", "print vth"]
    output = _run(run_dir / "op.sp", _deck("Vtp operating point of the minimum PMOS", corner, subcircuit, aged, spice.VDD - vtp_nom, control))
    values = spice.results(output)
    if "vth" not in values:
        raise VtpError(f"{run_dir / 'op.sp'}: ngspice printed no vth")
    vth_instance = abs(values["vth"])

    # The series source moves the gate, not the instance vth, so add it back
    vth_ngspice = vth_instance + gate_shift
    agreement = check_agreement(vtp_nom, vth_ngspice)
    return {
        "vtp_nom": vtp_nom,
        "vth_ngspice": vth_ngspice,
        "vth_instance": vth_instance,
        "agreement": agreement,
        "gm_max_vgs": round(-float(drive), 6),
        "gate_shift": gate_shift,
    }


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.vtp", description="Measure Vtp_nom of the minimum PMOS")
    parser.add_argument("--out", default="build/vtp/tt.json", help="JSON record to write (default: build/vtp/tt.json)")
    parser.add_argument("--corner", default="tt", help="process corner of the kit's models (default: tt)")
    parser.add_argument("--run-dir", help="folder for the decks (default: run_CORNER beside --out)")
    return parser


def main(argv=None):
    args = argument_parser().parse_args(argv)

    out = Path(args.out)
    run_dir = Path(args.run_dir) if args.run_dir else out.parent / f"run_{args.corner}"
    print(f"sweeping {MODEL} w={WIDTH_UM} l={LENGTH_UM} at {args.corner} in {run_dir}")
    result = measure(run_dir, corner=args.corner)
    record = {
        "generator": "futlib",
        "command": "python3 -m futlib.vtp " + " ".join(sys.argv[1:] if argv is None else argv),
        "corner": args.corner,
        "model": MODEL,
        "w_um": WIDTH_UM,
        "l_um": LENGTH_UM,
        "vdd": spice.VDD,
        "vds": -VDS,
        "step": STEP,
        "temperature": spice.TEMPERATURE,
        **result,
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_json(out, record)
    print(f"Vtp_nom {result['vtp_nom']:.4f} V, ngspice vth {result['vth_ngspice']:.4f} V, "
          f"difference {result['agreement']:.2%}, gm peak at Vgs {result['gm_max_vgs']:.3f} V")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

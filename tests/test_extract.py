"""Magic extraction tests"""

import json
import os
import random
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from futlib import capacitance, extract, kit, spice
from futlib.extract import ExtractError

CASES = Path(__file__).parent / "cases" / "extract"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
NOKIT = "sky130_fd_sc_hd__nokit_1"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
NMOS = "sky130_fd_pr__nfet_01v8"
SPECIAL_NMOS = "sky130_fd_pr__special_nfet_01v8"
CASE_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
NINE = ["a2bb2o_1", "mux2i_2", "fa_1", "ebufn_4", "sdfrtp_1", "clkinv_8", "inv_1", "buf_1", "nand2_1"]
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def header_ports(text):
    headers = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(headers) == 1, f"expected one .subckt line, found {len(headers)}"
    return headers[0][2:]


def instances(text):
    """Instance lines as (model, parameters) pairs."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            model = [word for word in words if "=" not in word][-1]
            found.append((model, dict(word.split("=", 1) for word in words if "=" in word)))
    return found


def kit_text(cell):
    text = kit.spice_path().read_text()
    start = text.index(f".subckt {cell} ")
    return text[start:text.index(".ends", start)]


def case(name):
    return (CASES / name).read_text()


def finish_case(name, ports=CASE_PORTS):
    reference = extract.kit_subcircuit(CASES / "kit.spice", "case_nand2")
    return extract.finish_netlist("case_nand2", case(name), reference, ports, ["case"])


# Real extractions, run once for the module

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract")
    cells = [CLKINV, SDFRTP, A2BB2O]
    print(f"\nextracting {', '.join(cells)} (rc) and {CLKINV} (c)")
    rc = extract.extract_cells(cells, root / "rc", root / "work", jobs=3)
    c_only = extract.extract_cell(CLKINV, root / "c", root / "work", mode="c")
    return {"rc": dict(zip(cells, rc)), "c": c_only, "work": root / "work"}


def test_clkinv_8_rc(built):
    path = built["rc"][CLKINV]
    text = path.read_text()
    assert path.name == f"{CLKINV}.sp"
    assert header_ports(text) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

    devices = instances(text)
    models = Counter(model for model, _ in devices)
    assert models == {PMOS: 12, NMOS: 8}
    for model, params in devices:
        if model == PMOS:
            assert (params["w"], params["l"]) == ("1", "0.15")

    resistors = [line for line in text.splitlines() if line.startswith("R")]
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert resistors and capacitors
    record = json.loads(path.with_suffix(".json").read_text())
    assert record == dict(
        cell=CLKINV, devices=20, resistors=len(resistors), capacitors=len(capacitors),
        mode="rc", supplies="lumped", resisted=["A", "Y"], magic=record["magic"],
    )
    print(f"clkinv_8 rc: {len(devices)} devices, {len(resistors)} R, {len(capacitors)} C")


def test_title_names_futlib_and_magic(built):
    version = subprocess.run(["magic", "--version"], capture_output=True, text=True).stdout.strip()
    assert re.fullmatch(r"\d+\.\d+\.\d+", version), f"magic --version printed {version!r}"
    lines = built["rc"][CLKINV].read_text().splitlines()
    assert lines[0].startswith("* ")
    assert "futlib" in lines[0] and f"Magic {version}" in lines[0]
    assert "mode rc" in lines[1] and "wire resistance on A Y" in lines[1]
    assert sum(line.startswith(".ends") for line in lines) == 1
    assert "mode c," in built["c"].read_text().splitlines()[1]


def test_clkinv_8_c_only(built):
    text = built["c"].read_text()
    assert header_ports(text) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert Counter(model for model, _ in instances(text)) == {PMOS: 12, NMOS: 8}
    assert not [line for line in text.splitlines() if line.startswith("R")]
    assert [line for line in text.splitlines() if line.startswith("C")]
    record = json.loads(built["c"].with_suffix(".json").read_text())
    assert (record["mode"], record["resistors"], record["resisted"]) == ("c", 0, [])


@pytest.mark.parametrize("cell, ports", [
    (SDFRTP, ["CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]),
    (A2BB2O, ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X"]),
])
def test_kit_port_order(built, cell, ports):
    text = built["rc"][cell].read_text()
    assert header_ports(text) == ports == kit.spice_ports(kit.spice_path(), cell)
    ours = Counter(model for model, _ in instances(text))
    theirs = Counter(model for model, _ in instances(kit_text(cell)))
    assert ours == theirs
    print(f"{cell}: {dict(ours)}")


def test_sdfrtp_1_keeps_special_nfet(built):
    text = built["rc"][SDFRTP].read_text()
    special = [params for model, params in instances(text) if model == SPECIAL_NMOS]
    kit_special = [params for model, params in instances(kit_text(SDFRTP)) if model == SPECIAL_NMOS]
    assert len(special) == len(kit_special) > 0
    assert spice.needs_special_nfet(text)


def test_magic_log_is_clean(built):
    log = (built["work"] / "rc" / CLKINV / "magic.log").read_text()
    assert extract.magic_problems(log) == []
    assert extract.magic_version(log) == subprocess.run(
        ["magic", "--version"], capture_output=True, text=True).stdout.strip()


# Two-pass extraction

@pytest.fixture(scope="module")
def nine(tmp_path_factory):
    root = tmp_path_factory.mktemp("nine")
    cells = [f"sky130_fd_sc_hd__{name}" for name in NINE]
    print(f"\nextracting {len(cells)} cells, RC and C-only")
    extract.extract_cells(cells, root / "rc", root / "work", jobs=4)
    extract.extract_cells(cells, root / "c", root / "work", jobs=4, mode="c")
    return root


@pytest.mark.parametrize("name", NINE)
def test_every_net_capacitance_matches_c_only(nine, name):
    cell = f"sky130_fd_sc_hd__{name}"
    record = capacitance.check_cell(cell, nine / "rc" / f"{cell}.sp", nine / "c" / f"{cell}.sp")
    print(f"{name}: {len(record['nets'])} nets, worst {capacitance.describe(record['worst'])}")


@pytest.mark.parametrize("name", NINE)
def test_only_signal_pins_are_resisted(nine, name):
    cell = f"sky130_fd_sc_hd__{name}"
    text = (nine / "rc" / f"{cell}.sp").read_text()
    pins = extract.signal_pins(kit.spice_ports(kit.spice_path(), cell))
    resisted = {capacitance.net_of(line.split()[1]) for line in text.splitlines() if line.startswith("R")}
    assert resisted <= set(pins), f"resistors on {sorted(resisted - set(pins))}"
    assert not resisted & set(SUPPLIES)
    print(f"{name}: resistors on {sorted(resisted)} of the signal pins {pins}")


def test_clkinv_8_y_holds_its_c_only_capacitance(built):
    totals = capacitance.net_totals(built["rc"][CLKINV].read_text())
    reference = capacitance.net_totals(built["c"].read_text())
    print(f"clkinv_8 Y: {totals['Y'] * 1e15:.5f} fF RC, {reference['Y'] * 1e15:.5f} fF C-only")
    assert totals["Y"] * 1e15 == pytest.approx(3.07755, abs=1e-5)
    assert totals["Y"] == pytest.approx(reference["Y"], rel=1e-9)


# Resisted supplies, for the supply resistance study

def test_resisted_pins_by_supplies():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert extract.resisted_pins(ports) == ["A", "Y"]
    assert extract.resisted_pins(ports, "lumped") == ["A", "Y"]
    assert extract.resisted_pins(ports, "resisted") == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    print("lumped supplies resist A Y; resisted supplies add VGND VNB VPB VPWR")


@pytest.mark.parametrize("value", ["resistd", "Resisted", "", None, True])
def test_garbled_supplies_refused(tmp_path, value):
    stale = tmp_path / "out" / f"{CLKINV}.sp"
    stale.parent.mkdir()
    stale.write_text("* stale\n")
    print(f"supplies={value!r} is refused before Magic runs")
    with pytest.raises(ExtractError, match="supplies must be one of"):
        extract.resisted_pins(["A", "VPWR"], value)
    with pytest.raises(ExtractError, match="supplies must be one of"):
        extract.extract_cell(CLKINV, tmp_path / "out", tmp_path / "work", supplies=value)
    with pytest.raises(ExtractError, match="supplies must be one of"):
        extract.extract_cells([CLKINV], tmp_path / "out", tmp_path / "work", supplies=value)
    with pytest.raises(ExtractError, match="supplies must be one of"):
        extract.run_magic(CLKINV, extract.mag_dir(), tmp_path / "work", ["A", "Y"], supplies=value)
    assert stale.read_text() == "* stale\n"
    assert not (tmp_path / "work").exists()


def test_resisted_supplies_need_mode_rc(tmp_path):
    print("capacitance-only extraction has no resistance to put on the supplies")
    with pytest.raises(ExtractError, match="need mode rc"):
        extract.extract_cell(CLKINV, tmp_path / "out", tmp_path / "work", mode="c", supplies="resisted")


def test_command_line_refuses_garbled_supplies(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        extract.main(["--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--supplies", "resistd", CLKINV])
    assert caught.value.code == 2
    assert "invalid choice: 'resistd'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_clkinv_8_resisted_supplies(built, tmp_path):
    path = extract.extract_cell(CLKINV, tmp_path / "rs", tmp_path / "work", supplies="resisted")
    text = path.read_text()
    lumped = built["rc"][CLKINV].read_text()
    resisted = {capacitance.net_of(word) for line in text.splitlines() if line.startswith("R") for word in line.split()[1:3]}
    assert resisted == {"A", "Y", *SUPPLIES}
    assert "mode rc with resisted supplies" in text.splitlines()[1]
    assert header_ports(text) == header_ports(lumped)
    record = json.loads(path.with_suffix(".json").read_text())
    assert (record["supplies"], record["resisted"]) == ("resisted", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"])
    assert json.loads(built["rc"][CLKINV].with_suffix(".json").read_text())["supplies"] == "lumped"
    checked = capacitance.check_cell(CLKINV, path, built["c"])
    print(f"clkinv_8 with resisted supplies: resistors on {sorted(resisted)}, worst net {capacitance.describe(checked['worst'])}")


def test_extraction_is_repeatable(built, tmp_path):
    print("a second extraction of clkinv_8 writes the same netlist, capacitors in one order")
    again = extract.extract_cell(CLKINV, tmp_path / "rc", tmp_path / "work")
    assert again.read_text() == built["rc"][CLKINV].read_text()


def test_canonical_order_sorts_and_numbers():
    lines = ["X0 y.t5 a.t9 c d m", "X1 y.t2 a.t3 c d m", "R0 a.n7 a 5", "R1 a.t9 a.n7 2", "R2 a.t3 a.n7 1",
             "R3 y.t5 y.t2 3", "C0 b a 1f", "C1 a b 2f", "C2 a b 1f"]
    assert extract.canonical_order(lines) == [
        "X0 y.t0 a.t0 c d m", "X1 y.t1 a.t1 c d m",
        "R0 a a.n0 5", "R1 a.n0 a.t0 2", "R2 a.n0 a.t1 1", "R3 y.t0 y.t1 3",
        "C0 a b 1f", "C1 a b 1f", "C2 a b 2f"]


def renumbered(lines, seed):
    """The same netlist as Magic might write it from another run: nodes renumbered, R and C lines shuffled."""
    generator = random.Random(seed)
    nodes = sorted({word for line in lines for word in line.split()[1:] if extract.EXTRESIST_NODE.match(word)})
    numbers = list(range(len(nodes)))
    generator.shuffle(numbers)
    names = {node: f"{extract.EXTRESIST_NODE.match(node).group(1)}.{node.split('.')[-1][0]}{number + 100}"
             for node, number in zip(nodes, numbers)}
    devices = [line for line in lines if line[0] == "X"]
    others = [line for line in lines if line[0] != "X"]
    generator.shuffle(others)
    moved = []
    for line in devices + others:
        words = line.split()
        body = [names.get(word, word) for word in words[1:]]
        if words[0][0] in "RC" and generator.random() < 0.5:
            body[0], body[1] = body[1], body[0]
        moved.append(" ".join([words[0]] + body))
    return moved


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_canonical_order_ignores_magic_numbering(built, seed):
    lines = [line for line in built["rc"][CLKINV].read_text().splitlines() if line[:1] in ("X", "R", "C")]
    again = extract.canonical_order(renumbered(lines, seed))
    assert again == extract.canonical_order(lines) == lines


# Simulation of the extracted netlist

def test_clkinv_8_switches_in_ngspice(built, tmp_path):
    deck = tmp_path / "clkinv_8.sp"
    lines = ["* clkinv_8 extracted netlist switching check"]
    lines += spice.model_includes("tt")
    lines += [
        f'.include "{built["rc"][CLKINV]}"',
        "Vpwr vpwr 0 1.8",
        "Vgnd vgnd 0 0",
        "Va a 0 pwl(0 0 200p 0 300p 1.8)",
        f"X1 a vgnd vgnd vpwr vpwr y {CLKINV}",
        "Cload y 0 10f",
        ".control",
        "set num_threads=1",
        "tran 1p 1.5n",
        "meas tran y_before find v(y) at=150p",
        "meas tran y_after find v(y) at=1.4n",
        "meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
        'echo "y_before = $&y_before"',
        'echo "y_after = $&y_after"',
        'echo "delay = $&delay"',
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    values = spice.results(spice.run(deck))
    print(f"clkinv_8: Y {values['y_before']:.3f} V before, {values['y_after']:.3f} V after, "
          f"delay {values['delay'] * 1e12:.1f} ps")
    assert values["y_before"] > 1.7
    assert values["y_after"] < 0.1
    assert 0 < values["delay"] < 1e-9


# Port order and device checks on hand-written netlists

def test_kit_order_is_kept():
    text, counts = finish_case("magic_kit_order.spice")
    assert header_ports(text) == CASE_PORTS
    assert counts == {"devices": 4, "resistors": 3, "capacitors": 2}
    assert text.startswith("* case\n")


def test_other_order_is_rewritten():
    text, _ = finish_case("magic_other_order.spice")
    assert header_ports(text) == CASE_PORTS
    reference, _ = finish_case("magic_kit_order.spice")
    assert text == reference


def test_kit_order_is_rewritten_to_other_order():
    other = ["Y", "VPWR", "VPB", "VNB", "VGND", "B", "A"]
    text, _ = finish_case("magic_kit_order.spice", ports=other)
    assert header_ports(text) == other


def test_other_port_set_raises():
    with pytest.raises(ExtractError, match="differ"):
        finish_case("magic_other_ports.spice")


def test_repeated_port_raises():
    extracted = extract.Subcircuit("case_nand2", ["A", "A", "Y"], [])
    with pytest.raises(ExtractError, match="repeated port"):
        extract.order_ports(extracted, ["A", "Y"])


@pytest.mark.parametrize("name", ["magic_device_missing.spice", "magic_device_extra.spice"])
def test_device_count_raises(name):
    with pytest.raises(ExtractError, match="devices extracted"):
        finish_case(name)


@pytest.mark.parametrize("name", ["magic_width_off.spice", "magic_length_off.spice"])
def test_device_size_one_picometre_off_raises(name):
    with pytest.raises(ExtractError, match="sizes differ"):
        finish_case(name)


def test_device_model_raises():
    with pytest.raises(ExtractError, match="models"):
        finish_case("magic_model_off.spice")


@pytest.mark.parametrize("name, message", [
    ("magic_no_subckt.spice", "no subcircuit"),
    ("magic_no_ends.spice", "no .ends"),
    ("magic_diode.spice", "unexpected element"),
    ("kit.spice", "2 subcircuits"),
])
def test_bad_magic_output_raises(name, message):
    with pytest.raises(ExtractError, match=re.escape(message)):
        finish_case(name)


def test_empty_magic_output_raises():
    reference = extract.kit_subcircuit(CASES / "kit.spice", "case_nand2")
    with pytest.raises(ExtractError, match="no subcircuit"):
        extract.finish_netlist("case_nand2", "", reference, CASE_PORTS, ["case"])


def test_kit_subcircuit_reads_continuation():
    found = extract.kit_subcircuit(CASES / "kit.spice", "case_nand2")
    assert found.ports == CASE_PORTS
    assert len(found.lines) == 4
    ports = extract.kit_subcircuit(kit.spice_path(), "sky130_fd_sc_hd__sdfbbn_1").ports
    assert ports[-2:] == ["Q", "Q_N"]
    with pytest.raises(ExtractError, match="not in"):
        extract.kit_subcircuit(CASES / "kit.spice", "case_nor2")


def test_sizes_compare_in_metres():
    kit_devices = extract.devices(extract.kit_subcircuit(kit.spice_path(), CLKINV))
    widths = {NMOS: 0.42e-6, PMOS: 1e-6}
    for model, width, length in kit_devices:
        assert width == pytest.approx(widths[model], rel=1e-12)
        assert length == pytest.approx(0.15e-6, rel=1e-12)

    ours = extract.devices(extract.single_subcircuit(case("magic_kit_order.spice"), "case_nand2"))
    theirs = extract.devices(extract.kit_subcircuit(CASES / "kit.spice", "case_nand2"))
    assert sorted(map(extract.device_key, ours)) == sorted(map(extract.device_key, theirs))
    assert sorted(width for _, width, _ in ours) == pytest.approx([0.65e-6, 0.65e-6, 1e-6, 1e-6], rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("1e+06u", 1.0), ("150000u", 0.15), ("0.42", 0.42), ("1meg", 1e6), ("2.5f", 2.5e-15), ("3M", 3e-3),
])
def test_spice_number(text, value):
    assert extract.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1e+06x", "0.15um", "w"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(ExtractError):
        extract.spice_number(text)


def test_device_without_size_raises():
    extracted = extract.Subcircuit("case", [], [f"X0 a b c d {PMOS} w=1"])
    with pytest.raises(ExtractError, match="without w or l"):
        extract.devices(extracted)
    extracted = extract.Subcircuit("case", [], ["X0 a b c d sky130_fd_sc_hd__inv_1"])
    with pytest.raises(ExtractError, match="not a kit device"):
        extract.devices(extracted)


# Magic failures

def test_missing_layout_raises(tmp_path):
    stale = tmp_path / "out" / f"{NOKIT}.sp"
    stale.parent.mkdir()
    stale.write_text("* stale\n")
    with pytest.raises(ExtractError, match="no layout"):
        extract.extract_cell(NOKIT, tmp_path / "out", tmp_path / "work")
    assert not stale.exists()


def test_missing_kit_raises(tmp_path):
    with pytest.raises(ExtractError, match="nokit"):
        extract.extract_cell(CLKINV, tmp_path / "out", tmp_path / "work", pdk="nokit")


def test_missing_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ExtractError, match="PDK_ROOT"):
        extract.extract_cell(CLKINV, tmp_path / "out", tmp_path / "work")


def test_bad_mode_raises(tmp_path):
    with pytest.raises(ExtractError, match="mode"):
        extract.extract_cell(CLKINV, tmp_path / "out", tmp_path / "work", mode="x")


@pytest.mark.parametrize("pins, message", [([], "no signal pins"), (["A", "VPWR"], "supply pins")])
def test_bad_resisted_pins_raise(tmp_path, pins, message):
    with pytest.raises(ExtractError, match=message):
        extract.run_magic(CLKINV, extract.mag_dir(), tmp_path / "work", pins)


@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__garbled_1", "format error"),
    ("sky130_fd_sc_hd__empty_1", "nothing here to extract"),
])
def test_bad_layout_raises(tmp_path, cell, message):
    with pytest.raises(ExtractError, match=message):
        extract.run_magic(cell, CASES, tmp_path / "work", ["A"])


def test_magic_problem_lines():
    log = "\n".join([
        "Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.",
        "Cell x read from path /tmp",
        "Error parsing \"extract.tcl\": invalid command name \"bogus\"",
        "File /tmp/x couldn't be read",
        "Creating new cell",
        "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues",
        "Total of 1 warning.",
    ])
    assert len(extract.magic_problems(log)) == 4
    assert extract.magic_version(log) == "8.3.629"
    with pytest.raises(ExtractError, match="version"):
        extract.magic_version("Starting magic under Tcl interpreter")


@pytest.mark.parametrize("changes, message", [
    ({"FUTLIB_CELL": ""}, "FUTLIB_CELL is not set"),
    ({"FUTLIB_MODE": "x"}, "FUTLIB_MODE must be rc or c"),
    ({"FUTLIB_PINS": ""}, "FUTLIB_PINS is not set"),
    ({"FUTLIB_PINS": "A VGND"}, "FUTLIB_PINS names the supply pin VGND"),
    ({"FUTLIB_PINS": "A VGND", "FUTLIB_SUPPLIES": "lumped"}, "FUTLIB_PINS names the supply pin VGND"),
    ({"FUTLIB_SUPPLIES": "resistd"}, "FUTLIB_SUPPLIES must be lumped or resisted, not resistd"),
])
def test_script_rejects_bad_environment(tmp_path, changes, message):
    env = dict(
        os.environ,
        FUTLIB_CELL=CLKINV,
        FUTLIB_MAG_DIR=str(extract.mag_dir()),
        FUTLIB_WORK=str(tmp_path),
        FUTLIB_OUT=str(tmp_path / "out.spice"),
        FUTLIB_MODE="rc",
        FUTLIB_PINS="A Y",
    )
    env.update(changes)
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(extract.magicrc()), str(extract.SCRIPT)],
        cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    assert proc.returncode == 2
    assert message in proc.stdout + proc.stderr
    assert not (tmp_path / "out.spice").exists()


# Batch runs and the command line

def test_batch_names_failed_cell(tmp_path):
    with pytest.raises(ExtractError, match=NOKIT) as caught:
        extract.extract_cells(["sky130_fd_sc_hd__inv_1", NOKIT], tmp_path / "out", tmp_path / "work", jobs=2)
    assert "inv_1" not in str(caught.value).replace(NOKIT, "")
    assert (tmp_path / "out" / "sky130_fd_sc_hd__inv_1.sp").is_file()


def test_batch_rejects_repeated_cell(tmp_path):
    with pytest.raises(ExtractError, match="repeats"):
        extract.extract_cells([CLKINV, CLKINV], tmp_path / "out", tmp_path / "work")


def test_command_line(tmp_path, capsys):
    out = tmp_path / "out"
    assert extract.main(["--out", str(out), "--work", str(tmp_path / "work"), "sky130_fd_sc_hd__inv_1"]) == 0
    assert (out / "sky130_fd_sc_hd__inv_1.sp").is_file()
    assert "1 cell extracted" in capsys.readouterr().out
    assert extract.main(["--out", str(out), "--work", str(tmp_path / "work"), NOKIT]) == 1
    assert "no layout" in capsys.readouterr().err

import copy
import importlib
import subprocess
import sys
from pathlib import Path

import pytest

from slatik.check import guard_ring
from slatik.check.guard_ring import main
from slatik.layout.kit import load

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "tests" / "cases" / "guard_ring" / "cases.spice"


def build(tmp_path, case, **options):
    module = importlib.import_module(f"tests.cases.guard_ring.{case}")
    gds = tmp_path / f"{options.get('name', case)}.gds"
    return gds, module.build(gds, **options)


def run(capsys, gds, cell, *extra):
    code = main([str(gds), cell, *map(str, extra)])
    return code, capsys.readouterr().out.splitlines()


def failures(lines):
    return [line for line in lines if ": FAIL " in line]


@pytest.mark.parametrize("case", ["clean_nmos", "clean_pmos"])
def test_clean_cell_passes(tmp_path, capsys, case):
    gds, cell = build(tmp_path, case)
    code, lines = run(capsys, gds, cell, "--schematic", SCHEMATICS)
    assert lines == [f"{cell}: 1 device (4 gates) found, 1 enclosed, pass"]
    assert code == 0


FAULTS = [
    ("ring_gap", {}, "ring open: its Activ does not close around the device, nor does its Metal1"),
    ("activ_gap", {}, "ring open: its Activ does not close around the device under a closed Metal1 loop"),
    ("metal_gap", {}, "ring open: its Metal1 does not close around the device"),
    ("side_without_contacts", {}, "ring open: no contact on its left side"),
    ("no_ring", {}, "no ring"),
    ("wrong_type", {"kind": "nmos"}, "wrong type: ntap ring around an nmos"),
    ("wrong_type", {"kind": "pmos"}, "wrong type: ptap ring around a pmos"),
    ("nmos_in_well", {}, "wrong diffusion: its gate is in NWell, so it counts as a pmos, but its source or drain lacks pSD"),
    ("well_apart", {}, "well not joined: the ring's NWell is apart from the device's"),
    ("well_apart", {"gap": 1.0}, "well not joined: the ring's NWell is apart from the device's"),
    ("nested", {"inner": "ntap"}, "wrong type: ntap ring around an nmos"),
    ("nested", {"inner": "ptap"}, "ring open: its Activ does not close around the device, nor does its Metal1"),
]


@pytest.mark.parametrize("case, options, reason", FAULTS,
                         ids=[f"{case}-{'-'.join(map(str, options.values()))}" for case, options, _ in FAULTS])
def test_fault_fails_with_reason(tmp_path, capsys, case, options, reason):
    gds, cell = build(tmp_path, case, **options)
    code, lines = run(capsys, gds, cell)
    assert code == 1
    [line] = failures(lines)
    assert line.startswith(f"{cell}: FAIL ")
    assert line.endswith(f": {reason}")
    assert "at (1.170, 0.500) um, 2.340 x 1.000 um, 4 gates" in line
    assert f"in {cell}_row/" in line
    assert lines[-1] == f"{cell}: 1 device (4 gates) found, 0 enclosed, FAIL"


@pytest.mark.parametrize("case, options", [("well_apart", {"gap": 0}), ("side_without_contacts", {"keep": 1})])
def test_just_inside_the_limit_passes(tmp_path, capsys, case, options):
    gds, cell = build(tmp_path, case, **options)
    code, lines = run(capsys, gds, cell)
    assert lines == [f"{cell}: 1 device (4 gates) found, 1 enclosed, pass"]
    assert code == 0


@pytest.mark.parametrize("ringed_first, bare_x", [(True, 11.17), (False, 1.17)])
def test_only_the_bare_device_is_named(tmp_path, capsys, ringed_first, bare_x):
    gds, cell = build(tmp_path, "one_ringed", ringed_first=ringed_first)
    code, lines = run(capsys, gds, cell)
    assert code == 1
    [line] = failures(lines)
    assert f"nmos at ({bare_x:.3f}, 0.500) um" in line
    assert "in one_ringed_bare_row/nmos (SG13_dev.nmos at" in line
    assert "ringed_row" not in line
    assert line.endswith(": no ring")
    assert lines[-1] == "one_ringed: 2 devices (8 gates) found, 1 enclosed, FAIL"


def test_missing_gds(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds", "clean_nmos")
    assert code == 1
    assert lines == [f"clean_nmos: cannot check, FAIL: no GDS file {tmp_path / 'absent.gds'}"]


@pytest.mark.parametrize("garble", ["text", "truncated", "empty"])
def test_garbled_gds(tmp_path, capsys, garble):
    clean, cell = build(tmp_path, "clean_nmos")
    gds = tmp_path / "garbled.gds"
    data = {"text": b"this is no stream file\n", "truncated": clean.read_bytes()[:300], "empty": b""}[garble]
    gds.write_bytes(data)
    code, lines = run(capsys, gds, cell)
    assert code == 1
    [line] = lines
    assert line.startswith(f"{cell}: cannot check, FAIL: cannot read {gds} as GDS: ")


def test_gds_without_the_cell(tmp_path, capsys):
    gds, _ = build(tmp_path, "clean_nmos")
    code, lines = run(capsys, gds, "absent")
    assert code == 1
    assert lines == [f"absent: cannot check, FAIL: {gds} has no cell absent (top cells: clean_nmos)"]


def test_layer_the_kit_does_not_define(tmp_path, capsys):
    gds, cell = build(tmp_path, "unknown_layer")
    code, lines = run(capsys, gds, cell)
    assert code == 1
    assert lines == [f"{cell}: cannot check, FAIL: cell {cell} has shapes on 255/99, "
                     "which kit ihp-sg13g2 does not define"]


def test_unknown_kit(tmp_path, capsys):
    gds, cell = build(tmp_path, "clean_nmos")
    code, lines = run(capsys, gds, cell, "--kit", "nokit")
    assert code == 1
    [line] = lines
    assert line.startswith(f"{cell}: cannot check, FAIL: unknown kit 'nokit'")


def test_kit_without_a_layer(tmp_path):
    gds, cell = build(tmp_path, "clean_nmos")
    kit = copy.copy(load())
    kit.layers = {name: number for name, number in kit.layers.items() if name != "pSD.drawing"}
    with pytest.raises(guard_ring.CheckError, match="has no layer pSD.drawing"):
        guard_ring.check(gds, cell, kit=kit)


@pytest.mark.parametrize("case, name, verdict", [
    ("ring_only", "ring_only", "ring_only: no MOS device in layout or schematic, nothing to enclose, pass"),
    ("clean_nmos", "clean_nmos_nested", "clean_nmos_nested: 1 device (4 gates) found, 1 enclosed, pass"),
])
def test_schematic_agrees(tmp_path, capsys, case, name, verdict):
    gds, cell = build(tmp_path, case, name=name)
    code, lines = run(capsys, gds, cell, "--schematic", SCHEMATICS)
    assert lines == [verdict]
    assert code == 0


@pytest.mark.parametrize("case, name, problems", [
    ("ring_only", "ring_only_with_nmos",
     ["holds 1 sg13_lv_nmos instance but no nmos device region (GatPoly over Activ) was found"]),
    ("pcell_emptied", "pcell_emptied",
     ["holds 1 sg13_lv_nmos instance but no nmos device region (GatPoly over Activ) was found"]),
    ("clean_nmos", "nmos_without_mos",
     ["1 nmos device region found where schematic"]),
    ("clean_nmos", "nmos_as_pmos",
     ["holds 1 sg13_lv_pmos instance but no pmos device region (GatPoly over Activ, in NWell) was found",
      "1 nmos device region found where schematic"]),
])
def test_schematic_disagrees(tmp_path, capsys, case, name, problems):
    gds, cell = build(tmp_path, case, name=name)
    code, lines = run(capsys, gds, cell, "--schematic", SCHEMATICS)
    assert code == 1
    found = [line for line in lines if line.startswith(f"{cell}: FAIL ")]
    assert len(found) == len(problems)
    for line, problem in zip(sorted(found), sorted(problems)):
        assert problem in line
    assert lines[-1].endswith(", FAIL")


def test_without_schematic_a_cell_without_gates_passes(tmp_path, capsys):
    gds, cell = build(tmp_path, "ring_only")
    code, lines = run(capsys, gds, cell)
    assert lines == [f"{cell}: 0 devices (0 gates) found, 0 enclosed, pass"]
    assert code == 0


@pytest.mark.parametrize("fault, message", [("missing", "no schematic"), ("garbled", "cannot read schematic: ")])
def test_missing_or_garbled_schematic(tmp_path, capsys, fault, message):
    gds, cell = build(tmp_path, "clean_nmos", name="garbled_schematic")
    schematic = tmp_path / "absent.spice" if fault == "missing" else SCHEMATICS
    code, lines = run(capsys, gds, cell, "--schematic", schematic)
    assert code == 1
    [line] = lines
    assert line.startswith(f"{cell}: cannot check, FAIL: {message}")


def test_crash_is_a_failure(tmp_path, capsys, monkeypatch):
    # deliberate test bug: the device search is replaced by one that raises
    def broken(regions):
        raise ValueError("planted")

    monkeypatch.setattr(guard_ring, "find_devices", broken)
    gds, cell = build(tmp_path, "clean_nmos")
    code, lines = run(capsys, gds, cell)
    assert code == 1
    assert lines == [f"{cell}: cannot check, FAIL: the check stopped with ValueError: planted"]


@pytest.mark.parametrize("case, code, last", [
    ("clean_nmos", 0, "clean_nmos: 1 device (4 gates) found, 1 enclosed, pass"),
    ("no_ring", 1, "no_ring: 1 device (4 gates) found, 0 enclosed, FAIL"),
])
def test_runs_as_module(tmp_path, case, code, last):
    gds, cell = build(tmp_path, case)
    done = subprocess.run([sys.executable, "-m", "slatik.check.guard_ring", str(gds), cell],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code, done.stderr
    assert done.stdout.splitlines()[-1] == last
    assert "Traceback" not in done.stderr


def test_module_fails_clearly_on_missing_gds(tmp_path):
    done = subprocess.run([sys.executable, "-m", "slatik.check.guard_ring", str(tmp_path / "absent.gds"), "x"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.strip() == f"x: cannot check, FAIL: no GDS file {tmp_path / 'absent.gds'}"
    assert done.stderr == ""

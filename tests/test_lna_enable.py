"""The enable bench's t_en against the fast start's release and the settling of the loop's closed-loop poles from
the loop-margin check, and its S21 at the tone against the sp bench."""

import os
import re
import shutil
import subprocess

import pytest

from slatik.check import loop_margin
from slatik.netlist import NetlistError, instance_at
from slatik.sizing.point import corners
from tests.figures import ROOT, simulate

# typical kit figures: MIM density, and the gate capacitance of 25 fF for 20 um at L = 0.13 um, taken as oxide
MIM = 1.5e-15
OXIDE = 25e-15 / (20 * 0.13)
# NREF's master diode is 4 um by 1 um at 20 uA, PREF's 8 um by 1 um at 20 uA
NMOS_REFERENCE = 20e-6 / 4
PMOS_REFERENCE = 20e-6 / 8
SCHEMATIC = ("--schematic", "--samples", "0")


def mim(instance):
    return MIM * instance.length_um("w") * instance.length_um("l")


def timer(cell, capacitor, sink, vdd=1.2):
    """The hand calculation of a fast-start timer, in s: its pmos gate capacitor discharged from VDD to VDD / 2 by
    its NREF sink, both given as paths below lna."""
    gate = instance_at(cell, "lna", capacitor)
    capacitance = OXIDE * gate.length_um("w") * gate.length_um("l")
    leg = instance_at(cell, "lna", sink)
    current = NMOS_REFERENCE * leg.length_um("w") / leg.length_um("l")
    return capacitance * (vdd / 2) / current


def test_timer_by_numbers(tmp_path):
    cell = tmp_path / "lna.spice"
    cell.write_text(".subckt lna A B\nxctd a b c d sg13_lv_pmos w=10u l=10u ng=1\n"
                    "xmtd a b c d sg13_lv_nmos w=1u l=2u ng=1\n.ends lna\n")
    # 100 um2 at 9.6 fF/um2 is 0.96 pF, discharged by 0.6 V at 2.5 uA: 231 ns
    assert timer(cell, "xctd", "xmtd") == pytest.approx(0.9615e-12 * 0.6 / 2.5e-6, rel=1e-3)


def test_timer_needs_the_parts(tmp_path):
    cell = tmp_path / "lna.spice"
    cell.write_text(".subckt lna A B\nxctd a b c d sg13_lv_pmos w=10u l=10u ng=1\n.ends lna\n")
    with pytest.raises(NetlistError, match="no instance xmtd"):
        timer(cell, "xctd", "xmtd")


def test_bias_lines_charge_inside_the_upper_bound():
    """Every decap of a bias line charges from its leg, by 1 V at most, before the fast start's upper bound, and
    the dwell is shorter than the bound, so that the window, not the bound, ends the fast start."""
    cell = ROOT / "cells" / "lna.spice"
    bound = timer(cell, "xbias.xctm", "xbias.xmud")
    assert timer(cell, "xbias.xctd", "xbias.xmtd") < bound / 2
    legs = {"xcd1": "xmpl1", "xcd2": "xmpl2", "xcd12": "xmnl12", "xcd8": "xmpl8", "xcdc": "xmplz", "xcc": "xmst"}
    for capacitor, leg in legs.items():
        instance = instance_at(cell, "lna", f"xbias.{leg}")
        reference = NMOS_REFERENCE if leg in ("xmst", "xmnl12") else PMOS_REFERENCE
        current = reference * instance.length_um("w") / instance.length_um("l")
        assert mim(instance_at(cell, "lna", f"xcore.{capacitor}")) * 1.0 / current < bound, capacitor


@pytest.fixture(scope="module")
def enable_tt():
    names = ["t_en_b1_ns", "t_en_b2_ns", "t_en_ns", "s21_tone_b1_db", "s21_tone_b2_db", "release_b1_ns",
             "release_b2_ns"]
    return simulate("signoff/lna.toml", "enable", ["tt"], names, options=SCHEMATIC, missed_rows=True, timeout=900)["tt"]


@pytest.fixture(scope="module")
def loop_tt(tmp_path_factory):
    results, problems = loop_margin.check(["tt"], tmp_path_factory.mktemp("loop"), workers=1)
    assert not problems, problems
    return results


def test_enable_time_against_closed_loop_poles(enable_tt, loop_tt):
    """Once FAST falls, the loop's error decays as its least-damped closed-loop pole pair, so the tone is within
    1 dB by one settling time of that pair after the release; the gain held open during the fast start may
    already be within 1 dB, so t_en is held to at least half of that bound."""
    for band in ("b1", "b2"):
        settles = []
        for result in loop_tt:
            if result.band == band and result.crossing is not None:
                natural, damping = loop_margin.second_order(result.crossing.frequency, result.crossing.margin)
                settles.append(loop_margin.settling_time(natural, damping))
        assert settles, f"no break of {band} at tt has a crossing to take its poles from"
        bound = enable_tt[f"release_{band}_ns"] + max(settles) * 1e9
        print(f"{band} at tt: t_en {enable_tt[f't_en_{band}_ns']:.1f} ns, release {enable_tt[f'release_{band}_ns']:.1f} "
              f"ns, settling of the poles {max(settles) * 1e9:.1f} ns")
        assert bound / 2 <= enable_tt[f"t_en_{band}_ns"] <= bound, band


def test_enable_s21_against_sp_bench(enable_tt):
    # the enable deck's ac runs with EN at its dc value, so it must give the sp bench's S21 at the same tone
    sp = simulate("signoff/lna.toml", "sp", ["tt"], ["s21_centre_b1_db", "s21_centre_b2_db"], options=SCHEMATIC,
                  missed_rows=True)["tt"]
    for band in ("b1", "b2"):
        print(f"{band} at tt: enable {enable_tt[f's21_tone_{band}_db']:.4f} dB, sp {sp[f's21_centre_{band}_db']:.4f} dB")
        assert enable_tt[f"s21_tone_{band}_db"] == pytest.approx(sp[f"s21_centre_{band}_db"], abs=0.05), band


def fast_fall(schematic, folder, corner="tt"):
    """The enable bench's circuit with the given schematic: the time at which FAST last falls through VDD / 2."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    circuit = (ROOT / "benches" / "lna_enable.sp").read_text().split("\n.control")[0]
    circuit = re.sub(r"^\.save.*$", "", circuit, flags=re.MULTILINE)
    deck = (f"* fast start\n{corners()[corner].header()}.include {schematic}\n{circuit.split(chr(10), 1)[1]}\n"
            ".control\nset num_threads=1\ntran 0.2n 400n\nmeas tran fall when v(xdut.fast)={vdd/2} fall=last\n"
            ".endc\n.end\n")
    (folder / "fast.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "fast.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.search(r"^fall\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found.group(1))


def test_upper_bound_ends_a_fast_start_whose_window_never_fires(tmp_path):
    """With the upper comparator's reference at VSS, ZS always reads above its window, the dwell timer is held,
    and only the upper bound can end FAST; it does so near its hand calculation, and after the window would."""
    text = (ROOT / "cells" / "lna.spice").read_text()
    stuck = text.replace("xmwb WH ZRH wt VSS", "xmwb WH VSS wt VSS")
    assert stuck != text
    (tmp_path / "stuck.spice").write_text(stuck)
    bound = fast_fall(tmp_path / "stuck.spice", tmp_path / "stuck")
    normal = fast_fall(ROOT / "cells" / "lna.spice", tmp_path / "normal")
    hand = timer(ROOT / "cells" / "lna.spice", "xbias.xctm", "xbias.xmud")
    print(f"FAST falls at {normal * 1e9:.1f} ns by the window and at {bound * 1e9:.1f} ns by the bound; "
          f"hand {hand * 1e9:.1f} ns")
    assert normal < bound
    assert hand / 2 <= bound <= 2 * hand

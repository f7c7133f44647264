"""The LNA's branch currents at tt (benches/lna_op.sp) against the mirror ratios of cells/lna.spice, and KCL at Y and Z."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from slatik import ngspice
from slatik.netlist import instance_at
from slatik.ngspice import NgspiceError
from tests.figures import ROOT, read_printed

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
REFERENCE = 20e-6
# mirror legs against their masters: pmos legs against xmp0, nmos legs against xmb0
MASTER = {"pmos": ("xbias.xmp0", "sg13_lv_pmos"), "nmos": ("xbias.xmb0", "sg13_lv_nmos")}
# branch, its leg, the device and its replica, as paths below lna
BRANCHES = {
    "m1": ("xbias.xmpl1", "xcore.xm1", "xbias.xmb1"),
    "m12": ("xbias.xmnl12", "xcore.xm12", "xbias.xmb12"),
    "m4": ("xbias.xmpl4", "xcore.xm4", "xbias.xmb4"),
    "m10": ("xbias.xmpl10", "xcore.xm10", "xbias.xmb10"),
    "m8": ("xbias.xmpl8", "xcore.xm8", "xbias.xmb8"),
}


def ratio_current(cell, leg, device, replica):
    """REFERENCE times the leg's width over its master's, times the device's fingers over the replica's."""
    def instance(path):
        return instance_at(cell, "lna", path)

    kind = "pmos" if instance(leg).model == "sg13_lv_pmos" else "nmos"
    master = instance(MASTER[kind][0])
    share = instance(leg).length_um("w") / master.length_um("w")
    fingers = int(instance(device).params["ng"]) / int(instance(replica).params["ng"])
    return REFERENCE * share * fingers


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_op")
    if not SPICEINIT.is_file():
        pytest.fail(f"no kit .spiceinit at {SPICEINIT}")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = (ROOT / "benches" / "lna_op.sp").read_text().replace("../../cells/lna.spice", str(ROOT / "cells" / "lna.spice"))
    (folder / "lna_op.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "lna_op.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [f"{device}_ma" for device in ("m1", "m2", "m12", "m3", "m4", "m5", "m6", "m10", "m11", "m7", "m8")]
    return read_printed(result.stdout, names)


@pytest.mark.parametrize("branch", sorted(BRANCHES))
def test_branch_against_mirror_ratio(operating_point, branch):
    # the replicas sit at Vds = Vgs and their devices lower, so the branches run up to a fifth below the ratio
    hand = ratio_current(ROOT / "cells" / "lna.spice", *BRANCHES[branch]) * 1e3
    print(f"{branch}: {operating_point[f'{branch}_ma']:.3f} mA against {hand:.3f} mA from the ratios")
    assert operating_point[f"{branch}_ma"] == pytest.approx(hand, rel=0.25)


def test_kcl_at_y_and_z(operating_point):
    # M3 carries what M2 takes from Y less M12's share; M6 feeds M4, M10 and the 40 kohm sense divider at Z
    assert operating_point["m3_ma"] == pytest.approx(operating_point["m2_ma"] - operating_point["m12_ma"], rel=0.01)
    assert operating_point["m6_ma"] == pytest.approx(operating_point["m4_ma"] + operating_point["m10_ma"], rel=0.03)
    assert operating_point["m5_ma"] == pytest.approx(operating_point["m4_ma"], rel=1e-3)


def test_ratio_by_numbers(tmp_path):
    cell = tmp_path / "lna.spice"
    cell.write_text(".subckt lna A B\nxcore x g s b lna_core\nxbias g s b v lna_bias\n.ends lna\n"
                    ".subckt lna_core x g s b\nxm1 x g s b sg13_lv_nmos w=200u l=0.2u ng=100\n.ends lna_core\n"
                    ".subckt lna_bias g s b v\nxmp0 a a v v sg13_lv_pmos w=8u l=1u ng=2\n"
                    "xmpl1 b a v v sg13_lv_pmos w=4u l=1u ng=1\nxmb1 g g s b sg13_lv_nmos w=2u l=0.2u ng=1\n"
                    ".ends lna_bias\n")
    # half the master's 20 uA, times 100 fingers
    assert ratio_current(cell, "xbias.xmpl1", "xcore.xm1", "xbias.xmb1") == pytest.approx(1.0e-3)


def test_device_that_is_not_found_fails(tmp_path):
    # the deck reads every device by its path, so a renamed one is an error line of ngspice and fails the run
    folder = tmp_path / "lna_op"
    folder.mkdir()
    renamed = tmp_path / "lna.spice"
    text = (ROOT / "cells" / "lna.spice").read_text()
    assert text.count("\nxm4 ") == 1
    renamed.write_text(text.replace("\nxm4 ", "\nxm4r "))
    deck = (ROOT / "benches" / "lna_op.sp").read_text().replace("../../cells/lna.spice", str(renamed))
    (folder / "lna_op.sp").write_text(deck)
    assert ngspice.main([str(folder), "lna_op.sp"]) == 1
    with pytest.raises(NgspiceError, match="no such device or model name n.xdut.xcore.xm4.nsg13_lv_nmos"):
        ngspice.batch(folder, "lna_op.sp", 120)


def test_node_that_is_not_found_fails(tmp_path):
    folder = tmp_path / "lna_op"
    folder.mkdir()
    deck = (ROOT / "benches" / "lna_op.sp").read_text()
    deck = deck.replace("../../cells/lna.spice", str(ROOT / "cells" / "lna.spice"))
    assert "let y_v = v(xdut.xcore.y)" in deck
    (folder / "lna_op.sp").write_text(deck.replace("let y_v = v(xdut.xcore.y)", "let y_v = v(xdut.y)"))
    with pytest.raises(NgspiceError, match="v\\(xdut.y\\)"):
        ngspice.batch(folder, "lna_op.sp", 120)


def test_printed_twice_fails():
    with pytest.raises(ValueError, match="printed m1_ma 2 times"):
        read_printed("m1_ma = 1\nm1_ma = 2\n", ["m1_ma"])

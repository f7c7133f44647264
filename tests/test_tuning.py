"""The tuning sweep's reader and peak against hand values, and the LNA's peaks at tt inside their bands."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from slatik.sizing import tuning
from slatik.sizing.point import PointError, corners


def write_sweep(path, rows, header="frequency s21"):
    path.write_text(" " + header + "\n" + "".join(f" {f:.8e} {g:.8e}\n" for f, g in rows))
    return path


def parabola(frequencies, top_hz, top_db, curvature=-4.0):
    return [(f, top_db + curvature * ((f - top_hz) / 1e9) ** 2) for f in frequencies]


def test_peak_of_a_parabola_between_samples():
    frequencies = [1.0e9 + 0.1e9 * step for step in range(21)]
    rows = parabola(frequencies, 1.837e9, 14.2)
    frequency, gain = tuning.peak([row[0] for row in rows], [row[1] for row in rows])
    assert frequency == pytest.approx(1.837e9, rel=1e-9)
    assert gain == pytest.approx(14.2, abs=1e-9)


@pytest.mark.parametrize("order", [(12.0, 13.0), (13.0, 12.0)])
def test_greater_of_two_maxima_in_both_orders(order):
    frequencies = [1e9, 1.5e9, 2e9, 2.5e9, 3e9, 3.5e9, 4e9]
    gains = [0.0, order[0], 0.0, 0.0, 0.0, order[1], 0.0]
    frequency, gain = tuning.peak(frequencies, gains)
    assert gain == pytest.approx(13.0)
    assert frequency == pytest.approx(1.5e9 if order[0] > order[1] else 3.5e9)


@pytest.mark.parametrize("edge", [0, -1], ids=["first", "last"])
def test_peak_at_the_sweeps_edge_fails(edge):
    gains = [1.0, 2.0, 3.0, 4.0]
    if edge == 0:
        gains.reverse()
    with pytest.raises(PointError, match="sweep's edge"):
        tuning.peak([1e9, 2e9, 3e9, 4e9], gains)


def test_sweep_reader(tmp_path):
    rows = parabola([1e9, 2e9, 3e9], 2e9, 10.0)
    frequencies, gains = tuning.read_sweep(write_sweep(tmp_path / "ok.txt", rows))
    assert frequencies == [1e9, 2e9, 3e9] and gains[1] == 10.0


@pytest.mark.parametrize("text, message", [
    (None, "no sweep file"),
    ("", "is empty"),
    (" frequency s21_db\n 1 2\n 2 3\n 3 4\n", "header reads 'frequency s21_db'"),
    (" frequency s21\n 1e9 2\n 2e9 x\n 3e9 4\n", ":3: cannot read '2e9 x' as numbers"),
    (" frequency s21\n 1e9 2\n 2e9 3 4\n 3e9 4\n", ":3: 3 columns, where the header names 2"),
    (" frequency s21\n 1e9 2\n 2e9 nan\n 3e9 4\n", ":3: .* not finite"),
    (" frequency s21\n 1e9 2\n 2e9 3\n", "fewer than 3"),
], ids=["missing", "empty", "header", "garbled", "columns", "nan", "short"])
def test_bad_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PointError, match=message):
        tuning.read_sweep(path)


def test_designed_ratio_by_widths(tmp_path):
    cell = tmp_path / "lna.spice"
    top = ".subckt lna A\nxbias a lna_bias\n.ends lna\n"
    cell.write_text(top + ".subckt lna_bias a\nxmpl4 a b c d sg13_lv_pmos w=20u l=1u ng=4\n"
                    "xmpl4b a b e d sg13_lv_pmos w=30u l=1u ng=6\n.ends lna_bias\n")
    assert tuning.designed_ratio(cell) == pytest.approx(2.5)
    cell.write_text(top + ".subckt lna_bias a\nxmpl4 a b c d sg13_lv_pmos w=20u l=1u ng=4\n.ends lna_bias\n")
    with pytest.raises(PointError, match="no instance xbias.xmpl4b below lna"):
        tuning.designed_ratio(cell)
    # the legs at lna's own level, as before the split, are not where the tuning reads them
    cell.write_text(".subckt lna A\nxmpl4 a b c d sg13_lv_pmos w=20u l=1u ng=4\n"
                    "xmpl4b a b e d sg13_lv_pmos w=30u l=1u ng=6\n.ends lna\n")
    with pytest.raises(PointError, match="subcircuit lna has no instance xbias"):
        tuning.designed_ratio(cell)


@pytest.mark.parametrize("old, new, message", [
    ("\nxm4 ", "\nxm4r ", "no instance xcore.xm4 below lna"),
    ("\nxmb4 ", "\nxmb4r ", "no instance xbias.xmb4 below lna"),
], ids=["m4", "replica"])
def test_device_that_is_not_found_fails(tmp_path, capsys, old, new, message):
    text = (tuning.SCHEMATIC).read_text()
    assert text.count(old) == 1
    schematic = tmp_path / "lna.spice"
    schematic.write_text(text.replace(old, new))
    with pytest.raises(PointError, match=message):
        tuning.run(corners()["tt"], tmp_path / "run", schematic)
    assert not (tmp_path / "run").exists()
    assert tuning.main(["--folder", str(tmp_path / "runs"), "--corner", "tt", "--schematic", str(schematic)]) == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert tuning.main(["--folder", str(tmp_path), "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_peaks_at_tt_inside_their_bands(tmp_path):
    low, high = tuning.run(corners()["tt"], tmp_path)
    print(f"tt: {low.peak_hz / 1e9:.3f} GHz at BAND low, {high.peak_hz / 1e9:.3f} GHz at BAND high, "
          f"leg ratio {high.leg / low.leg:.3f}")
    assert 1.80e9 <= low.peak_hz <= 1.88e9
    assert 2.40e9 <= high.peak_hz <= 2.48e9
    # the BAND leg passes its designed share at tt within 5 %
    assert high.leg / low.leg == pytest.approx(tuning.designed_ratio(), rel=0.05)


def test_band_leg_at_every_corner(tmp_path):
    found = corners()
    with ThreadPoolExecutor(max_workers=5) as pool:
        results = dict(zip(found, pool.map(lambda name: tuning.run(found[name], tmp_path / name), found)))
    designed = tuning.designed_ratio()
    for name, (low, high) in results.items():
        print(f"{name}: leg ratio {high.leg / low.leg:.3f} against {designed:.3f}, gm4 ratio {high.gm4 / low.gm4:.3f}")
        assert high.leg / low.leg == pytest.approx(designed, rel=0.05), name

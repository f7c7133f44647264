import importlib.util
import re
import subprocess
from pathlib import Path

import klayout.db as db

from slatik.layout.geometry import DBU
from slatik.sizing.point import read_printed

ROOT = Path(__file__).resolve().parents[1]


def load_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def draw_catalogue(cell, folder):
    """One catalogue cell, labelled as make builds it, into folder/CELL.gds."""
    catalogue = load_module(ROOT / "layout" / "catalogue.py")
    layout = new_layout()
    drawn, ports = catalogue.CELLS[cell](layout)
    catalogue.label_pins(drawn, ports)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    return drawn


def parse_figures(text, bench, corner, names):
    """Figures of one bench and corner from the line that signoff sim prints."""
    match = re.search(rf"^{bench} {corner}: (.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no figures of {bench} at {corner} in the output")
    figures = {}
    for item in match.group(1).split(", "):
        name, sep, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"cannot read figure {item!r}") from None
        if not sep:
            raise ValueError(f"cannot read figure {item!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{bench} printed no {', '.join(missing)}")
    return figures


def simulate(config, bench, corners, names, defines=(), options=(), timeout=600, missed_rows=False):
    """signoff sim of one bench; the figures of each corner.

    signoff sim exits non-zero when a row misses; with missed_rows the figures are still read,
    and a bench that printed none fails in parse_figures.
    """
    command = ["signoff", "sim", config, bench, *options]
    for define in defines:
        command += ["-D", define]
    if len(corners) == 1:
        command += ["--corner", corners[0]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    if not missed_rows:
        assert result.returncode == 0, result.stdout + result.stderr
    return {corner: parse_figures(result.stdout, bench, corner, names) for corner in corners}

"""Test case: the catalogue nmos_pair with every gate finger contacted at the top end only.

The bottom poly heads and their contacts are removed from a copy of the pair, so both
gates are fed from the top buses alone. The bottom buses stay, joined to the risers,
but no longer reach the poly. The pair_rf bench must read a larger Re(Zg) here than
on the catalogue pair.
"""
import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from slatik.layout.geometry import DBU  # noqa: E402


def catalogue():
    spec = importlib.util.spec_from_file_location("catalogue", ROOT / "layout" / "catalogue.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def single_sided(layout, cell="nmos_pair"):
    module = catalogue()
    drawn, ports = module.CELLS[cell](layout)
    row = drawn.info["row"]
    active = drawn.info["active"]
    removed = 0
    for name in ("GatPoly", "Cont"):
        index = layout.find_layer(*drawn.kit.layer(name))
        shapes = row.cell.shapes(index)
        below = [shape for shape in shapes.each() if shape.bbox().top <= active.bottom]
        for shape in below:
            shapes.erase(shape)
        removed += len(below)
    if not removed:
        raise SystemExit(f"{cell}: no bottom gate head found to remove")
    module.label_pins(drawn, ports)
    return drawn, removed


def main():
    parser = argparse.ArgumentParser(description="draw the single-sided pair case as GDS")
    parser.add_argument("out")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    drawn, removed = single_sided(layout)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{drawn.cell.name}: {removed} bottom head shapes removed, written to {out}")


if __name__ == "__main__":
    main()

"""What lna_core's layout adds: the capacitance of its nets and its area, and an estimate of lna_bias's area.

The capacitance of a net is split three ways. Magic extracts the block's own wiring alone (every shape that
layout/lna.py drew outside the primitives, each piece labelled with its net) and the placed primitives alone
(their terminals labelled), with the kit's rc file and capacitance only. The hand calculation takes the same
wiring from the block's record of what it drew, with the coefficients of the kit's Magic tech file: area and
perimeter to substrate, the area not over lower metal only, overlap with other nets' wiring on other layers,
and sidewall coupling to other nets on the same layer within 2 um.
"""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from slatik.parasitics import wiring_capacitance
from slatik.table import simple

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "lna.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
PLANES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
          "metal6": "TopMetal1", "metal7": "TopMetal2"}
SIDEWALL_REACH = 2000
# the architecture's wiring budget, fF
BUDGET = {"Z": 10.0, "Y": 15.0, "X": 20.0}
NETS = ("X", "Y", "Z")
BIAS = "lna_bias"
AREA_ROW = 40000.0


class StudyError(ValueError):
    """A layout, tech file or extraction that cannot be read."""


@dataclass(frozen=True)
class Coefficients:
    """The kit's nominal capacitance per area (aF/um2) and per edge (aF/um), by layer."""

    area: dict
    perimeter: dict
    overlap: dict
    sidewall: dict


def magic_tech(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def read_coefficients(path):
    """The nominal section (variants ()) of the kit's Magic extraction rules."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no Magic tech file {path}")
    text = path.read_text()
    start = text.find("variants ()\n")
    if start < 0:
        raise StudyError(f"{path} has no nominal capacitance section")
    end = text.find("variants", start + len("variants ()"))
    nominal = text[start:end if end > 0 else len(text)]
    area, perimeter, overlap, sidewall = {}, {}, {}, {}
    for match in re.finditer(r"^\s*default(areacap|perimeter)\s+\S+\s+(metal\d)\s+([\d.]+)\s*$", nominal, re.M):
        target = area if match.group(1) == "areacap" else perimeter
        target[PLANES[match.group(2)]] = float(match.group(3))
    for match in re.finditer(r"^\s*defaultoverlap\s+\S+\s+(metal\d)\s+\S+\s+(metal\d)\s+([\d.]+)\s*$", nominal, re.M):
        overlap[PLANES[match.group(1)], PLANES[match.group(2)]] = float(match.group(3))
    for match in re.finditer(r"^\s*defaultsidewall\s+\S+\s+(metal\d)\s+([\d.]+)\s+(-?[\d.]+)\s*$", nominal, re.M):
        sidewall[PLANES[match.group(1)]] = (float(match.group(2)), float(match.group(3)))
    for layer in METALS:
        if layer not in area or layer not in perimeter or layer not in sidewall:
            raise StudyError(f"{path} gives no nominal capacitance for {layer}")
    for upper, lower in ((upper, lower) for index, upper in enumerate(METALS) for lower in METALS[:index]):
        if (upper, lower) not in overlap:
            raise StudyError(f"{path} gives no overlap capacitance of {upper} over {lower}")
    return Coefficients(area, perimeter, overlap, sidewall)


def hand_capacitance(drawn, net, coefficients):
    """(to substrate, {other net: coupling}) in fF of net's wiring in drawn ({layer: {net: Region}})."""
    drawn = {layer: {name: region.merged() for name, region in nets.items()}
             for layer, nets in drawn.items() if layer in METALS}
    every = {layer: sum(nets.values(), db.Region()).merged() for layer, nets in drawn.items()}
    ground, pairs = 0.0, {}
    for index, layer in enumerate(METALS):
        region = drawn.get(layer, {}).get(net)
        if region is None:
            continue
        below = sum((every.get(lower, db.Region()) for lower in METALS[:index]), db.Region())
        free = region - below
        ground += (free.area() * 1e-6 * coefficients.area[layer]
                   + region.perimeter() * 1e-3 * coefficients.perimeter[layer]) * 1e-3
        for other_index, other_layer in enumerate(METALS):
            if other_layer == layer:
                continue
            key = (layer, other_layer) if other_index < index else (other_layer, layer)
            for other, shapes in drawn.get(other_layer, {}).items():
                if other != net:
                    overlap = (region & shapes).area() * 1e-6
                    pairs[other] = pairs.get(other, 0.0) + overlap * coefficients.overlap[key] * 1e-3
        capacitance, offset = coefficients.sidewall[layer]
        for other, shapes in drawn.get(layer, {}).items():
            if other == net:
                continue
            for pair in region.separation_check(shapes, SIDEWALL_REACH, False, db.Metrics.Projection).each():
                length = min(pair.first.length(), pair.second.length()) * 1e-3
                pairs[other] = pairs.get(other, 0.0) + length * capacitance / (pair.distance() * 1e-3 + offset) * 1e-3
    return ground, pairs


def bottom_plates(core, coefficients):
    """{net: fF} of the MIMs' bottom plates (Metal5) to substrate, by the net of the plate."""
    found = {}
    for group in core.groups.values():
        if group.kind != "cap_cmim":
            continue
        plate = group.placed.shapes(core.layout, core.kit, "Metal5")
        value = (plate.area() * 1e-6 * coefficients.area["Metal5"]
                 + plate.perimeter() * 1e-3 * coefficients.perimeter["Metal5"]) * 1e-3
        net = group.instances[0].nodes[1]
        found[net] = found.get(net, 0.0) + value
    return found


def load_layout_script():
    spec = importlib.util.spec_from_file_location("lna_layout", ROOT / "layout" / "lna.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _label(layout, cell, kit, net, layer, point):
    box = db.Box(point.x - 10, point.y - 10, point.x + 10, point.y + 10)
    cell.shapes(layout.layer(*kit.layer(f"{layer}.pin"))).insert(box)
    cell.shapes(layout.layer(*kit.layer(f"{layer}.text"))).insert(db.Text(net, db.Trans(point)))


def split_gds(core, path, part):
    """A flat copy of the block with only its wiring ("wiring") or only its primitives ("cells"), each
    piece of wiring or each terminal labelled with its net, as cell "flat"."""
    layout = db.Layout()
    layout.dbu = core.layout.dbu
    cell = layout.create_cell("flat")
    cell.copy_tree(core.block.cell)
    if part == "wiring":
        for instance in list(cell.each_inst()):
            instance.delete()
    else:
        for index in layout.layer_indexes():
            cell.shapes(index).clear()
    cell.flatten(True)
    if part == "wiring":
        for layer in METALS:
            for net, region in core.block.drawn.get(layer, {}).items():
                for polygon in region.merged().each():
                    inner = next(db.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()
                    _label(layout, cell, core.kit, net, layer, inner)
    else:
        for placed in core.block.placed:
            for pin in placed.pins:
                if pin.layer in METALS:
                    _label(layout, cell, core.kit, pin.net, pin.layer, pin.box.center())
    layout.write(str(path))


MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "flat"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def magic_capacitance(gds, folder, pdk_root=None):
    """Magic's capacitance-only extraction of a flat GDS with the kit's rc file; the netlist's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve()))
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if "SCRIPT FINISHED" not in done.stdout or not (folder / "flat.spice").is_file():
        raise StudyError(f"Magic could not extract {gds}; see {folder / 'extract.log'}")
    return folder / "flat.spice"


def capacitance_table(folder, nets=NETS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not EXTRACTED.is_file():
        raise StudyError(f"no extracted netlist {EXTRACTED}; run signoff extract signoff/lna.toml lna_core")
    coefficients = read_coefficients(magic_tech())
    core = load_layout_script().build(str(SCHEMATIC))
    parts = {}
    for part in ("wiring", "cells"):
        split_gds(core, folder / f"{part}.gds", part)
        parts[part] = wiring_capacitance(magic_capacitance(folder / f"{part}.gds", folder / part), nets)
    whole = wiring_capacitance(EXTRACTED, nets)
    plates = bottom_plates(core, coefficients)
    rows = []
    for net in nets:
        ground, pairs = hand_capacitance(core.block.drawn, net, coefficients)
        hand = ground + sum(pairs.values())
        budget = BUDGET.get(net)
        rows.append([net, f"{whole[net]:.1f}", f"{parts['wiring'][net]:.1f}", f"{hand:.1f}", f"{ground:.1f}",
                     f"{parts['cells'][net]:.1f}", f"{plates.get(net, 0.0):.1f}",
                     f"{budget:g}" if budget else "", f"{parts['wiring'][net] / budget:.1f}" if budget else ""])
    header = ["net", "extracted", "wiring, Magic", "wiring, hand", "of it to substrate", "cells, Magic",
              "MIM bottom plates, hand", "budget", "wiring / budget"]
    return simple(header, rows)


def outline_area(drawn):
    box = drawn.outline
    return box.width() * box.height() * 1e-6


def area_table():
    """lna_core's area against the sum of its cells, and lna_bias drawn with the same primitives."""
    script = load_layout_script()
    core = script.build(str(SCHEMATIC))
    box = core.block.cell.dbbox()
    total = box.width() * box.height()
    core_cells = {}
    for group in core.groups.values():
        core_cells[group.kind] = core_cells.get(group.kind, 0.0) + outline_area(group.drawn)
    factor = total / sum(core_cells.values())

    from slatik.netlist import read_subcircuit
    bias = read_subcircuit(SCHEMATIC, BIAS)
    layout = db.Layout()
    layout.dbu = core.layout.dbu
    layout.technology_name = "sg13g2"
    bias_cells, rounded = {}, []
    for group in script.groups_of(bias).values():
        if group.kind in ("nmos", "pmos"):
            # a finger off the kit's grid is drawn at the nearest width on it, for the estimate only
            instance = group.instances[0]
            fingers = int(instance.params.get("ng", "1"))
            width = instance.length_um("w")
            on_grid = round(width / fingers / 0.005) * 0.005 * fingers
            if abs(on_grid - width) > 1e-9:
                instance.params = dict(instance.params, w=f"{on_grid:.4f}u")
                rounded.append(group.name)
        bias_cells[group.kind] = bias_cells.get(group.kind, 0.0) + outline_area(script.draw_group(layout, group))
    bias_estimate = sum(bias_cells.values()) * factor

    kinds = sorted(set(core_cells) | set(bias_cells))
    rows = [[kind, f"{core_cells.get(kind, 0.0):.0f}", f"{bias_cells.get(kind, 0.0):.0f}"] for kind in kinds]
    rows.append(["cells", f"{sum(core_cells.values()):.0f}", f"{sum(bias_cells.values()):.0f}"])
    rows.append(["block", f"{total:.0f}", f"{bias_estimate:.0f} (estimate)"])
    table = simple(["um2", "lna_core", BIAS], rows)
    lines = [table, "",
             f"lna_core: {box.width():.2f} x {box.height():.2f} um, block over cells {factor:.2f}",
             f"lna_bias: cells times {factor:.2f}, {bias_estimate:.0f} um2; fingers moved onto the grid: "
             f"{', '.join(rounded) or 'none'}",
             f"lna_core and lna_bias: {total + bias_estimate:.0f} um2 against the stretch row's {AREA_ROW:.0f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.layout_study", description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=("capacitance", "area"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "layout_study" / "capacitance"))
    parser.add_argument("--nets", nargs="+", default=list(NETS), help="nets of lna_core, as in its schematic")
    args = parser.parse_args(argv)
    try:
        print(capacitance_table(args.folder, args.nets) if args.what == "capacitance" else area_table())
    except (StudyError, OSError) as error:
        print(f"layout_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

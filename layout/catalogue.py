import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slatik.layout.capacitor import capacitor  # noqa: E402
from slatik.layout.device import device  # noqa: E402
from slatik.layout.geometry import DBU, Canvas  # noqa: E402
from slatik.layout.kit import load  # noqa: E402
from slatik.layout.mirror import mirror  # noqa: E402
from slatik.layout.pair import pair  # noqa: E402
from slatik.layout.resistor import resistor_array  # noqa: E402
from slatik.layout.ring import enclose, guard_ring  # noqa: E402
from slatik.netlist import read_subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def finger_size(instance):
    fingers = int(instance.params.get("ng", "1"))
    return instance.length_um("w") / fingers, instance.length_um("l"), fingers


def build_device(layout, cell, kind):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    main = schematic.instance("XM1")
    width, length, fingers = finger_size(main)
    dummies = any(instance.name.upper().startswith("XD") for instance in schematic.instances)
    drain, gate, source, bulk = main.nodes
    row = device(layout, kind, width, length, fingers, dummies=dummies,
                 name=f"{cell}_row", nets=(gate, source, drain, bulk))
    return enclose(layout, row, cell), schematic.ports


def build_pair(layout, cell, kind, unit=2):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    half_a = schematic.instance("XMA")
    half_b = schematic.instance("XMB")
    if finger_size(half_a) != finger_size(half_b):
        raise SystemExit(f"{cell}: the halves XMA and XMB differ in size")
    width, length, fingers = finger_size(half_a)
    dummies = any(instance.name.upper().startswith("XD") for instance in schematic.instances)
    drain_a, gate_a, source, bulk = half_a.nodes
    drain_b, gate_b, _, _ = half_b.nodes
    drawn = pair(layout, kind, width, length, fingers, unit=unit, dummies=dummies, name=cell,
                 nets=(gate_a, gate_b, drain_a, drain_b, source, bulk))
    return drawn, schematic.ports


def build_mirror(layout, cell, kind, unit=2):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    reference = schematic.instance("XMR")
    output = schematic.instance("XMO")
    width, length, ref_fingers = finger_size(reference)
    out_width, out_length, out_fingers = finger_size(output)
    if (width, length) != (out_width, out_length):
        raise SystemExit(f"{cell}: the fingers of XMR and XMO differ in size")
    if ref_fingers % unit or out_fingers % ref_fingers:
        raise SystemExit(f"{cell}: {ref_fingers} and {out_fingers} fingers give no whole ratio in units of {unit}")
    drain, gate, source, bulk = reference.nodes
    out_drain, out_gate, out_source, out_bulk = output.nodes
    if drain != gate or (out_gate, out_source, out_bulk) != (gate, source, bulk):
        raise SystemExit(f"{cell}: XMR must be diode-connected and share gate, source and bulk with XMO")
    dummies = any(instance.name.upper().startswith("XD") for instance in schematic.instances)
    drawn = mirror(layout, kind, width, length, unit=unit, ratio=out_fingers // ref_fingers,
                   ref_units=ref_fingers // unit, dummies=dummies, name=cell,
                   nets=(gate, out_drain, source, bulk))
    return drawn, schematic.ports


def build_ring(layout, cell, kind):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    opening = db.Box(0, 0, 10000, 6000)
    drawn = guard_ring(layout, kind, opening, net=schematic.ports[0], name=cell)
    return drawn, schematic.ports


def equal_units(cell, instances, keys=("w", "l")):
    sizes = {tuple(instance.length_um(key) for key in keys) for instance in instances}
    if len(sizes) != 1:
        raise SystemExit(f"{cell}: the units differ in size or there are none")
    return sizes.pop()


def build_ladder(layout, cell):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    units = [instance for instance in schematic.instances if instance.name.upper().startswith("XR")]
    dummies = [instance for instance in schematic.instances if instance.name.upper().startswith("XD")]
    width, length = equal_units(cell, units)
    taps = [units[0].nodes[0]] + [instance.nodes[1] for instance in units]
    for before, after in zip(units, units[1:]):
        if before.nodes[1] != after.nodes[0]:
            raise SystemExit(f"{cell}: {before.name} and {after.name} do not share a tap")
    bulk = units[0].nodes[2]
    drawn = resistor_array(layout, width, length, len(units), join="ladder", dummies=bool(dummies),
                           name=cell, nets=taps, bulk=bulk)
    return drawn, schematic.ports


def build_mim(layout, cell):
    schematic = read_subcircuit(ROOT / "cells" / f"{cell}.spice", cell)
    units = [instance for instance in schematic.instances if instance.name.upper().startswith("XC")]
    width, length = equal_units(cell, units)
    top, bottom = units[0].nodes[:2]
    if any(instance.nodes[:2] != [top, bottom] for instance in units):
        raise SystemExit(f"{cell}: the units are not all in parallel, top plate first")
    drawn = capacitor(layout, width=width, length=length, units=len(units), name=cell,
                      nets=(top, bottom))
    return drawn, schematic.ports


CELLS = {
    "nmos_device": lambda layout: build_device(layout, "nmos_device", "nmos"),
    "pmos_device": lambda layout: build_device(layout, "pmos_device", "pmos"),
    "nmos_pair": lambda layout: build_pair(layout, "nmos_pair", "nmos"),
    "pmos_pair": lambda layout: build_pair(layout, "pmos_pair", "pmos"),
    "nmos_mirror": lambda layout: build_mirror(layout, "nmos_mirror", "nmos"),
    "pmos_mirror": lambda layout: build_mirror(layout, "pmos_mirror", "pmos"),
    "ptap_ring": lambda layout: build_ring(layout, "ptap_ring", "ptap"),
    "ntap_ring": lambda layout: build_ring(layout, "ntap_ring", "ntap"),
    "rppd_ladder": lambda layout: build_ladder(layout, "rppd_ladder"),
    "mim_cap": lambda layout: build_mim(layout, "mim_cap"),
}


def label_pins(drawn, ports):
    canvas = Canvas(drawn.cell.layout(), drawn.cell, drawn.kit)
    for port in ports:
        terminal = drawn.terminal(port)
        canvas.label(terminal.layer, port, terminal.box)


def main():
    parser = argparse.ArgumentParser(description="build the catalogue cells as GDS")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"no catalogue cell {name}")
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        drawn, ports = CELLS[name](layout)
        label_pins(drawn, ports)
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {drawn.cell.dbbox().width():.2f} x {drawn.cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()

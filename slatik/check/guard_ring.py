import argparse
import re
import sys
import traceback
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from slatik.layout.geometry import DBU
from slatik.layout.kit import KitError, load
from slatik.layout.ring import RING_FOR
from slatik.netlist import NetlistError, read_subcircuit

LAYERS = ("Activ", "GatPoly", "NWell", "pSD", "Cont", "Metal1")
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PCELL_LIBRARY = "SG13_dev"
KINDS = ("nmos", "pmos")
ARTICLE = {"nmos": "an", "pmos": "a"}


class CheckError(Exception):
    """The check cannot judge its input."""


@dataclass
class Device:
    active: db.Polygon
    gates: db.Region
    kind: str = None
    instances: list = field(default_factory=list)

    def describe(self):
        box = self.active.bbox().to_dtype(DBU)
        centre = box.center()
        count = self.gates.count()
        text = (f"{self.kind or 'MOS'} at ({centre.x:.3f}, {centre.y:.3f}) um, "
                f"{box.width():.3f} x {box.height():.3f} um, {count} gate{'s' * (count != 1)}")
        if self.instances:
            text += ", in " + ", ".join(self.instances)
        return text


@dataclass
class Result:
    cell: str
    devices: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    schematic: dict = None

    @property
    def passed(self):
        return not self.failures and not self.problems

    def lines(self):
        lines = [f"{self.cell}: FAIL {device.describe()}: {reason}" for device, reason in self.failures]
        lines += [f"{self.cell}: FAIL {problem}" for problem in self.problems]
        verdict = "pass" if self.passed else "FAIL"
        if not self.devices and self.schematic is not None and not any(self.schematic.values()):
            lines.append(f"{self.cell}: no MOS device in layout or schematic, nothing to enclose, {verdict}")
        else:
            found = len(self.devices)
            gates = sum(device.gates.count() for device in self.devices)
            enclosed = found - len(self.failures)
            lines.append(f"{self.cell}: {found} device{'s' * (found != 1)} ({gates} gate{'s' * (gates != 1)}) "
                         f"found, {enclosed} enclosed, {verdict}")
        return lines


@contextmanager
def _library_set_aside(name):
    # while the kit's PCell library is registered, klayout rebuilds every SG13_dev
    # cell of a layout from the library, on reading and again whenever the library
    # is registered anew, so the file's own geometry would be lost; the library is
    # unregistered for as long as the layout is read and judged
    library = db.Library.library_by_name(name)
    if library is None:
        yield
        return
    library.unregister()
    try:
        yield
    finally:
        library.register(name)


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {str(error).strip()}") from None
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"{path} has no cell {name} (top cells: {tops})")
    return layout, cell


def flat_regions(layout, cell, kit):
    numbers = {}
    for name in LAYERS:
        try:
            numbers[name] = kit.layer(name)
        except KitError as error:
            raise CheckError(str(error)) from None

    known = set(kit.layers.values())
    strange = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not cell.begin_shapes_rec(index).at_end():
            strange.append(f"{info.layer}/{info.datatype}")
    if strange:
        raise CheckError(f"cell {cell.name} has shapes on {', '.join(strange)}, "
                         f"which kit {kit.name} does not define")

    regions = {}
    indexes = {}
    for name, number in numbers.items():
        index = layout.find_layer(*number)
        indexes[name] = index
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions, indexes


def find_devices(regions):
    """One device for each Activ polygon that holds a gate (GatPoly over Activ)."""
    active = regions["Activ"].merged()
    gates = (regions["GatPoly"] & active).merged()
    devices = []
    for polygon in active.interacting(gates).each():
        devices.append(Device(active=polygon, gates=gates.interacting(db.Region(polygon))))
    devices.sort(key=lambda device: (device.active.bbox().left, device.active.bbox().bottom))
    return devices, active.not_interacting(gates)


def classify(device, regions):
    """Sets the device's kind from its well; returns a fault, or None."""
    gates = device.gates
    in_well = gates & regions["NWell"]
    if in_well.is_empty():
        device.kind = "nmos"
    elif (gates - regions["NWell"]).is_empty():
        device.kind = "pmos"
    else:
        return "gate straddles the NWell edge"
    diffusion = db.Region(device.active) - regions["GatPoly"]
    if device.kind == "nmos" and not (diffusion & regions["pSD"]).is_empty():
        return "wrong diffusion: its gate is outside NWell, so it counts as an nmos, but its source or drain lies under pSD"
    if device.kind == "pmos" and not (diffusion - regions["pSD"]).is_empty():
        return "wrong diffusion: its gate is in NWell, so it counts as a pmos, but its source or drain lacks pSD"
    return None


def name_instances(layout, cell, index, devices):
    """Cell path down to the cell that draws each device's gates, PCells named by library."""
    if index is None:
        return
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            placed = db.Region(polygon.transformed(shapes.trans()))
            for device in devices:
                if placed.bbox().overlaps(device.active.bbox()) and not (placed & device.gates).is_empty():
                    label = _instance_label(layout, cell, shapes)
                    if label not in device.instances:
                        device.instances.append(label)
        shapes.next()


def _instance_label(layout, top, shapes):
    path = [element.inst().cell.name for element in shapes.path()]
    leaf = layout.cell(shapes.cell_index())
    if not path:
        return f"top cell {top.name}"
    label = "/".join(path)
    if leaf.is_proxy():
        origin = shapes.trans().disp
        title = re.match(r"(?:<defunct>)?([^\s(]*)", leaf.display_title()).group(1)
        label += f" ({title} at ({origin.x * DBU:.3f}, {origin.y * DBU:.3f}) um)"
    return label


def _holds(polygon, gates):
    """Whether every gate lies in a hole of the polygon."""
    return (gates - db.Region(polygon).holes()).is_empty()


def _tap_kind(ring, regions):
    inside_psd = (ring - regions["pSD"]).is_empty()
    touches_psd = not (ring & regions["pSD"]).is_empty()
    inside_well = (ring - regions["NWell"]).is_empty()
    touches_well = not (ring & regions["NWell"]).is_empty()
    if inside_psd and not touches_well:
        return "ptap", None
    if inside_well and not touches_psd:
        return "ntap", None
    parts = []
    if touches_psd:
        parts.append("under pSD" if inside_psd else "partly under pSD")
    if touches_well:
        parts.append("in NWell" if inside_well else "partly in NWell")
    if not parts:
        parts.append("outside NWell without pSD")
    return None, " and ".join(parts)


def _side_bands(outer, hole):
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }


def closed_ring_faults(device, polygon, regions, wells):
    """Faults of one Activ loop around the device; an empty list is a good ring."""
    faults = []
    ring = db.Region(polygon)
    kind, mixed = _tap_kind(ring, regions)
    wanted = RING_FOR[device.kind]
    if mixed:
        faults.append(f"wrong type: its Activ is {mixed}, so it is neither ptap nor ntap")
    elif kind != wanted:
        faults.append(f"wrong type: {kind} ring around {ARTICLE[device.kind]} {device.kind}")
    elif kind == "ntap":
        joined = any((device.gates + ring - db.Region(well)).is_empty()
                     for well in wells.interacting(ring).each())
        if not joined:
            faults.append("well not joined: the ring's NWell is apart from the device's")

    metal = (regions["Metal1"] & ring).merged()
    loops = [loop for loop in metal.each() if _holds(loop, device.gates)]
    if not loops:
        faults.append("ring open: its Metal1 does not close around the device")
        return faults

    loop_region = db.Region()
    for loop in loops:
        loop_region.insert(loop)
    hole = ring.holes().interacting(device.gates).bbox()
    missing = []
    for side, band in _side_bands(polygon.bbox(), hole).items():
        if regions["Cont"].inside(db.Region(band) & loop_region).is_empty():
            missing.append(side)
    if missing:
        faults.append(f"ring open: no contact on its {', '.join(missing)} side{'s' * (len(missing) > 1)}")
    return faults


def open_ring_faults(device, polygon, regions):
    metal = regions["Metal1"].merged().interacting(db.Region(polygon))
    closed = any(_holds(loop, device.gates) for loop in metal.each())
    return ["ring open: its Activ does not close around the device"
            + (" under a closed Metal1 loop" if closed else ", nor does its Metal1")]


def ring_faults(device, taps, regions, wells):
    """None when a good ring encloses the device, else the faults of the innermost ring tried."""
    gate_box = device.gates.bbox()
    tried = []
    for polygon in taps.each():
        if _holds(polygon, device.gates):
            faults = closed_ring_faults(device, polygon, regions, wells)
            if not faults:
                return None
            tried.append((polygon.bbox().area(), faults))
        elif gate_box.inside(polygon.bbox()):
            tried.append((polygon.bbox().area(), open_ring_faults(device, polygon, regions)))
    if not tried:
        return ["no ring"]
    tried.sort(key=lambda entry: entry[0])
    return tried[0][1]


def schematic_devices(path, name):
    """Count of MOS instances by kind, through subcircuits defined in the same file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic {path}")
    defined = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(),
                                                     flags=re.IGNORECASE | re.MULTILINE)}
    counts = dict.fromkeys(KINDS, 0)

    def walk(subcircuit, stack):
        try:
            circuit = read_subcircuit(path, subcircuit)
        except NetlistError as error:
            raise CheckError(f"cannot read schematic: {error}") from None
        for instance in circuit.instances:
            model = instance.model.lower()
            if model in MOS_MODELS:
                counts[MOS_MODELS[model]] += 1
            elif model in defined:
                if model in stack:
                    raise CheckError(f"schematic {path}: subcircuit {model} contains itself")
                walk(model, stack + [model])

    walk(name, [name.lower()])
    return counts


def compare(result, counts, schematic):
    found = dict.fromkeys(KINDS, 0)
    for device in result.devices:
        if device.kind in found:
            found[device.kind] += 1
    for kind in KINDS:
        model = f"sg13_lv_{kind}"
        if counts[kind] and not found[kind]:
            result.problems.append(
                f"schematic {schematic} holds {counts[kind]} {model} instance{'s' * (counts[kind] != 1)} "
                f"but no {kind} device region (GatPoly over Activ{', in NWell' * (kind == 'pmos')}) was found")
        if found[kind] and not counts[kind]:
            result.problems.append(
                f"{found[kind]} {kind} device region{'s' * (found[kind] != 1)} found "
                f"where schematic {schematic} holds no {model}")


def check(gds, cell, schematic=None, kit="ihp-sg13g2"):
    """Result of the guard-ring check of one cell, or a CheckError if it cannot be judged."""
    try:
        kit = load(kit)
    except KitError as error:
        raise CheckError(str(error)) from None
    counts = schematic_devices(schematic, cell) if schematic is not None else None
    with _library_set_aside(PCELL_LIBRARY):
        layout, top = read_cell(gds, cell)
        regions, indexes = flat_regions(layout, top, kit)
        devices, taps = find_devices(regions)
        name_instances(layout, top, indexes["GatPoly"], devices)
        wells = regions["NWell"].merged()

        result = Result(cell=cell, devices=devices, schematic=counts)
        for device in devices:
            fault = classify(device, regions)
            if fault:
                result.failures.append((device, fault))
                continue
            faults = ring_faults(device, taps, regions, wells)
            if faults:
                result.failures.append((device, "; ".join(faults)))
    if counts is not None:
        compare(result, counts, schematic)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m slatik.check.guard_ring",
        description="check that every MOS device of a cell sits in a closed guard ring of its type")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--schematic", help="the cell's SPICE file, to compare its MOS instances")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.schematic, args.kit)
    except CheckError as error:
        print(f"{args.cell}: cannot check, FAIL: {error}")
        return 1
    except Exception as error:
        # a crash is reported as a failure of the cell, never as a pass
        print(f"{args.cell}: cannot check, FAIL: the check stopped with {type(error).__name__}: {error}")
        traceback.print_exc()
        return 1
    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

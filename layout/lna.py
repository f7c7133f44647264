import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slatik.layout.block import Block, RouteError  # noqa: E402
from slatik.layout.capacitor import capacitor  # noqa: E402
from slatik.layout.device import device  # noqa: E402
from slatik.layout.geometry import DBU, Terminal, nm  # noqa: E402
from slatik.layout.kit import load  # noqa: E402
from slatik.layout.resistor import resistor_array  # noqa: E402
from slatik.layout.ring import enclose  # noqa: E402
from slatik.netlist import NetlistError, Subcircuit, read_subcircuit, resistor_units  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# signal path left to right: rows of instance groups, x order within a row
NMOS_ROW = ["xm1", "xr1", "xm2", "xmf10", "xm10", "xm11", "xm4", "xm5", "xmf4", "xm3", "xms12", "xrf",
            "xm7", "xm8"]
# neighbours on one bulk whose guard rings abut into one wall
SHARED_RING = {("xm1", "xr1"), ("xm10", "xm11"), ("xm4", "xm5"), ("xm7", "xm8")}
PMOS_ROW = ["xmf10p", "xm12", "xmf4p", "xms11", "xm6"]
RESISTOR_ROW = ["xr12", "xri1", "xri2", "xri12", "xr10", "xr4", "xric", "xr3", "xrzs", "xrzb", "xr7", "xri8"]
MIM_ROW = ["xcd1", "xcd2", "xcd12", "xc10", "xc4", "xcdc", "xcc", "xc3", "xczs", "xc7", "xcd8"]
ENDS = ["xcin", "xcout"]

# nets of the radio-frequency path, drawn wide
RF = {"X", "Y", "Z", "O", "D4", "D10", "s1", "s3", "s6", "s12", "G3", "G4", "G7", "G10", "RFIN", "RFOUT"}
SUPPLY = {"VDD", "VSS"}
PORTS = {"RFIN", "RFOUT", "Z", "ZS", "VB1", "VB2", "VB12", "VB4", "VB10", "VB8", "ZR", "VG6", "ENH", "ENB",
         "FAST", "FASTB", "VDD", "VSS"}

GAP = 5000
CHANNEL_SPACE = 300


@dataclass
class Group:
    """Instances of the schematic drawn as one primitive cell."""

    name: str
    kind: str
    instances: list
    drawn: object = None
    placed: object = None
    nets: dict = field(default_factory=dict)


def groups_of(schematic):
    """The schematic's instances gathered into the cells that the layout draws: a MOS device each,
    a resistor with its units, a MIM with its parallel units."""
    found = {}
    for instance in schematic.instances:
        model = instance.model.lower()
        base = instance.name.lower().split("_")[0]
        if model in MOS:
            found[base] = Group(base, MOS[model], [instance])
        elif model in ("rppd", "cap_cmim"):
            found.setdefault(base, Group(base, model, [])).instances.append(instance)
        else:
            raise NetlistError(f"lna_core: no layout for {instance.name} of model {instance.model}")
    return found


def draw_group(layout, group):
    first = group.instances[0]
    if group.kind in ("nmos", "pmos"):
        fingers = int(first.params.get("ng", "1"))
        width = first.length_um("w") / fingers
        drain, gate, source, bulk = first.nodes
        row = device(layout, group.kind, round(width, 3), first.length_um("l"), fingers, dummies=False,
                     name=f"{group.name}_row", nets=(gate, source, drain, bulk))
        return enclose(layout, row, group.name)
    if group.kind == "rppd":
        units = resistor_units(_holder(group), group.name)
        join = "parallel" if units.join == "parallel" else "series"
        return resistor_array(layout, units.width, units.length, units.count, join=join, dummies=False,
                              name=group.name, nets=list(units.ends), bulk=units.bulk)
    sizes = {(instance.length_um("w"), instance.length_um("l")) for instance in group.instances}
    ends = {tuple(instance.nodes[:2]) for instance in group.instances}
    if len(sizes) != 1 or len(ends) != 1:
        raise NetlistError(f"lna_core: the units of {group.name} differ in size or nets")
    width, length = sizes.pop()
    top, bottom = ends.pop()
    return capacitor(layout, width=width, length=length, units=len(group.instances), name=group.name,
                     nets=(top, bottom), exit_length=4.0)


def _holder(group):
    return Subcircuit(group.name, [], list(group.instances))


class Core:
    def __init__(self, schematic_path, name="lna_core"):
        self.schematic = read_subcircuit(schematic_path, name)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.kit = load()
        self.groups = groups_of(self.schematic)
        listed = NMOS_ROW + PMOS_ROW + RESISTOR_ROW + MIM_ROW + ENDS
        missing = sorted(set(self.groups) - set(listed))
        unknown = sorted(set(listed) - set(self.groups))
        if missing or unknown:
            raise NetlistError(f"lna_core: the floorplan lacks {missing} and names {unknown} that the "
                               f"schematic does not hold")
        for group in self.groups.values():
            group.drawn = draw_group(self.layout, group)
        self.block = Block(self.layout, name)



def main():
    parser = argparse.ArgumentParser(description="draw lna_core from the sizes in cells/lna.spice")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "lna.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "lna_core.gds"))
    args = parser.parse_args()
    core = build(args.schematic)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(out))
    box = core.block.cell.dbbox()
    print(f"lna_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


def width_of(net):
    if net in SUPPLY:
        return 3000
    return 2000 if net in RF else 1000


def build(schematic):
    core = Core(schematic)
    block = core.block
    groups = core.groups

    # x of each cell: the DC blocks at the two ends, the rows between them
    rotations = {name: 0 for name in groups}
    for name in RESISTOR_ROW:
        if groups[name].drawn.outline.height() > groups[name].drawn.outline.width():
            rotations[name] = 1
    for name in MIM_ROW:
        rotations[name] = 2
    # the DC blocks turned so that the top plate's exit faces left and the bottom plate's right
    for name in ENDS:
        rotations[name] = 1

    def outline(name):
        return groups[name].drawn.outline.transformed(db.Trans(rotations[name], False, 0, 0))

    left = outline("xcin").width() + 2 * GAP
    rows = {"nmos": NMOS_ROW, "pmos": PMOS_ROW, "resistor": RESISTOR_ROW, "mim": MIM_ROW}
    xs = {}
    right = left
    for names in rows.values():
        x = left
        for index, name in enumerate(names):
            if index and (names[index - 1], name) in SHARED_RING:
                x = xs[names[index - 1]] + block.step(groups[names[index - 1]].drawn, groups[name].drawn)
            xs[name] = x
            x += outline(name).width() + GAP
        right = max(right, x)
    xs["xcin"] = 0
    xs["xcout"] = right + GAP

    # nets and their pins, by the cells' x alone; the devices drop into the lower channel, the resistors
    # and MIMs above the VDD rail into the upper one
    upper = set(RESISTOR_ROW) | set(MIM_ROW)
    pins = {}
    for name, group in groups.items():
        shift = db.Trans(rotations[name], False, 0, 0)
        corner = group.drawn.outline.transformed(shift).p1
        trans = db.Trans(rotations[name], False, xs[name] - corner.x, 0)
        for pin in group.drawn.pins:
            pins.setdefault(pin.net, []).append((name, pin.transformed(trans)))
    routed = sorted(net for net in pins if net not in ("RFIN", "RFOUT") and _needs_trunk(net, pins[net]))
    spans = {net: (min(pin.box.left for _, pin in pins[net]), max(pin.box.right for _, pin in pins[net]))
             for net in routed}
    used = {"lower": [], "upper": []}
    for net in routed:
        names = {name for name, _ in pins[net]}
        if names - upper or net in SUPPLY:
            used["lower"].append(net)
        if names & upper:
            used["upper"].append(net)
    tracks = {channel: assign_tracks(nets, spans) for channel, nets in used.items()}

    # rows bottom to top: VSS rail, nmos, lower channel, pmos, VDD rail, upper channel, resistors, MIMs
    rail = 3000
    nmos_y = rail
    nmos_top = nmos_y + max(outline(name).height() for name in NMOS_ROW)
    centres = {"lower": {}, "upper": {}}
    y = stack_tracks(tracks["lower"], nmos_top + 2 * GAP, centres["lower"])
    pmos_y = y + 2 * GAP
    pmos_top = pmos_y + max(outline(name).height() for name in PMOS_ROW)
    vdd_bottom = pmos_top
    y = stack_tracks(tracks["upper"], vdd_bottom + rail + 2 * GAP, centres["upper"])
    resistor_y = y + 2 * GAP
    resistor_top = resistor_y + max(outline(name).height() for name in RESISTOR_ROW)
    mim_y = resistor_top + 2 * GAP

    for name in NMOS_ROW:
        groups[name].placed = block.place(groups[name].drawn, xs[name], nmos_y, rotations[name], name=name)
    for name in PMOS_ROW:
        height = outline(name).height()
        groups[name].placed = block.place(groups[name].drawn, xs[name], pmos_top - height, rotations[name],
                                          name=name)
    for name in RESISTOR_ROW:
        groups[name].placed = block.place(groups[name].drawn, xs[name], resistor_y, rotations[name], name=name)
    for name in MIM_ROW:
        groups[name].placed = block.place(groups[name].drawn, xs[name], mim_y, rotations[name], name=name)
    for name in ENDS:
        groups[name].placed = block.place(groups[name].drawn, xs[name], nmos_y, rotations[name], name=name)
    core.centres = centres
    core.tracks = tracks

    # supply rails under the nmos rings and over the pmos rings
    width = xs["xcout"] + outline("xcout").width()
    inner_right = xs["xcout"] - GAP
    vss_top = min(groups[name].placed.ring.outer.bottom for name in NMOS_ROW) + nm(0.5)
    block.rail("VSS", "Metal1", db.Box(0, 0, width, vss_top))
    vdd_low = max(groups[name].placed.ring.outer.top for name in PMOS_ROW) - nm(0.5)
    first = min(xs[name] for name in PMOS_ROW)
    block.rail("VDD", "Metal1", db.Box(first, vdd_low, inner_right, vdd_bottom + rail))
    core.rails = {"VSS": Terminal("VSS", "Metal1", db.Box(0, 0, width, vss_top - nm(0.5))),
                  "VDD": Terminal("VDD", "Metal1", db.Box(first, vdd_bottom + nm(0.5), inner_right,
                                                          vdd_bottom + rail))}

    # every routed net: a drop from each terminal to its trunk, gate risers first since their place is
    # fixed, then short straps, the MIMs' exits, long straps and rails; the trunks last
    jobs = []
    for name, group in groups.items():
        risers = set()
        for pin in group.placed.pins:
            if pin.net not in spans or skipped(group, name, pin):
                continue
            # a small device's gate drops from one riser; its buses join the other
            if pin.layer == "Metal3" and group.placed.outline.width() < nm(20):
                if pin.net in risers:
                    continue
                risers.add(pin.net)
            jobs.append((name, group, pin, "upper" if name in upper else "lower"))
    order = {"Metal3": 0, "TopMetal1": 1, "Metal5": 2, "Metal2": 3, "Metal1": 4}

    def rank(pin):
        # short straps have the fewest places to drop from
        if pin.layer == "Metal2" and max(pin.box.width(), pin.box.height()) < nm(10):
            return 0.5
        return order[pin.layer]

    jobs.sort(key=lambda job: (rank(job[2]), job[2].net not in RF, job[2].net, job[0]))
    drops = {"lower": {net: [] for net in used["lower"]}, "upper": {net: [] for net in used["upper"]}}
    reached = set()
    for name, group, pin, channel in jobs:
        # one side of a guard ring reaches its trunk; the ring joins the others
        ring = group.placed.ring
        if pin.layer == "Metal1" and ring is not None and pin.net == ring.net:
            if name in reached:
                continue
            try:
                drops[channel][pin.net].extend(drop_pin(core, group, pin, centres[channel][pin.net], None))
                reached.add(name)
            except RouteError:
                sides = [other for _, other_group, other, _ in jobs if other_group is group
                         and other.layer == "Metal1" and other.net == ring.net]
                if pin is sides[-1]:
                    raise
            continue
        # the pmos row drops on Metal5 past its own gate landings and turns to Metal3 below the row, so that
        # it never meets the nmos row's Metal5 in the channel
        switch = (pmos_y - 2 * GAP // 3, "Metal3") if name in PMOS_ROW else None
        drops[channel][pin.net].extend(drop_pin(core, group, pin, centres[channel][pin.net], switch))
    for net, rail in core.rails.items():
        for index in range(6):
            near = rail.box.left + (2 * index + 1) * rail.box.width() // 12
            drops["lower"][net].append(block.drop(rail, centres["lower"][net], 2000, trunk_width=width_of(net),
                                                  near=near))

    # upper trunks, each joined to its lower trunk by one drop through the pmos row
    trunks = {}
    for net in sorted(used["upper"]):
        if net in centres["lower"]:
            # anywhere along the net's span, the upper trunk is drawn out to it
            wide = width_of(net)
            middle = centres["upper"][net]
            reach = db.Box(spans[net][0], middle - wide // 2, spans[net][1], middle - wide // 2 + wide)
            joint = block.drop(Terminal(net, "Metal4", reach), centres["lower"][net], min(wide, 2000),
                               trunk_width=wide)
            drops["lower"][net].append(joint)
            drops["upper"][net].append(joint)
        trunks[net] = draw_trunk(block, net, centres["upper"][net], drops["upper"][net])
    for net in sorted(used["lower"]):
        trunks[net] = draw_trunk(block, net, centres["lower"][net], drops["lower"][net])
    for net in sorted(trunks):
        if net in PORTS:
            block.label(net, "Metal4", trunks[net])
    block.label("RFIN", "TopMetal1", groups["xcin"].placed.terminal("RFIN").box)
    block.label("RFOUT", "Metal5", groups["xcout"].placed.terminal("RFOUT").box)
    return core


def assign_tracks(nets, spans):
    """Tracks of a channel by the left-edge rule: nets of one width share a track where their spans keep
    4 um apart."""
    tracks = []
    for net in sorted(nets, key=lambda net: (-width_of(net), spans[net][0])):
        for track in tracks:
            if track["width"] == width_of(net) and all(
                    spans[net][0] > spans[other][1] + 4000 or spans[net][1] < spans[other][0] - 4000
                    for other in track["nets"]):
                track["nets"].append(net)
                break
        else:
            tracks.append({"width": width_of(net), "nets": [net]})
    return tracks


def stack_tracks(tracks, bottom, centres):
    y = bottom
    for track in tracks:
        y += track["width"] // 2
        for net in track["nets"]:
            centres[net] = y
        y += track["width"] - track["width"] // 2 + CHANNEL_SPACE + 300
    return y


def draw_trunk(block, net, centre, drops):
    if not drops:
        raise RouteError(f"lna_core: net {net} has no terminal to route")
    wide = width_of(net)
    low = min(box.left for box in drops)
    high = max(box.right for box in drops)
    return block.wire(net, "Metal4", db.Box(low, centre - wide // 2, high, centre - wide // 2 + wide))


def skipped(group, name, pin):
    """Ring sides that already sit on their rail."""
    if pin.layer != "Metal1" or group.placed.ring is None or pin.net not in SUPPLY:
        return False
    return name in NMOS_ROW or (name in PMOS_ROW and group.placed.ring.net == "VDD")


def drop_pin(core, group, pin, track, switch):
    block = core.block
    wide = width_of(pin.net)
    width = min(wide, 2000)
    if pin.layer == "TopMetal1":
        width = max(width, 2000)
    length = max(pin.box.width(), pin.box.height())
    count = 1
    if pin.layer == "Metal2" and pin.box.width() > pin.box.height() and (pin.net in RF or pin.net in SUPPLY):
        count = max(1, length // nm(8))
    drops = []
    for index in range(count):
        near = pin.box.left + (2 * index + 1) * pin.box.width() // (2 * count)
        # a MIM's two drops keep to opposite sides, since one of them passes the other's exit
        if pin.layer == "TopMetal1":
            near = pin.box.left
        elif pin.layer == "Metal5":
            near = pin.box.right
        widths = [width] + ([1000] if width > 1000 and pin.layer != "TopMetal1" else [])
        failure = None
        for tried in widths:
            try:
                drops.append(block.drop(pin, track, tried, switch=switch, trunk_width=wide, near=near))
                break
            except RouteError as error:
                failure = error
        else:
            # one tap of several may be left out; a lone terminal must reach its trunk
            if count > 1:
                continue
            if pin.box.width() < pin.box.height() or pin.layer != "Metal2":
                raise failure
            drops.append(drop_beside(core, group, pin, track, switch, wide))
    if not drops:
        raise RouteError(f"lna_core: no tap of {group.name}'s {pin.net} strap reaches its trunk")
    return drops


def drop_beside(core, group, pin, track, switch, wide):
    """A short strap between gate risers holds no via stack: it is carried out of the cell on its own metal,
    to whichever side is clear, and dropped beside it."""
    failure = None
    for toward_left in (pin.box.center().x < group.placed.outline.center().x,
                        pin.box.center().x >= group.placed.outline.center().x):
        try:
            pieces, end = extend(core, group, pin, 1000, toward_left)
            drop = core.block.drop(end, track, 1000, switch=switch, trunk_width=wide)
        except RouteError as error:
            failure = error
            continue
        for piece in pieces:
            core.block.wire(pin.net, pin.layer, piece)
        return drop
    raise failure


def extend(core, group, pin, width, toward_left):
    outline = group.placed.outline
    reach = GAP // 2 + width // 2 + 300
    if toward_left:
        box = db.Box(outline.left - reach, pin.box.bottom, pin.box.right, pin.box.top)
        end = db.Box(box.left, box.bottom, outline.left, box.top)
    else:
        box = db.Box(pin.box.left, pin.box.bottom, outline.right + reach, pin.box.top)
        end = db.Box(outline.right, box.bottom, box.right, box.top)
    # a thin strap gets an end tall enough for its vias
    least = 2 * GAP // 10
    if end.height() < least:
        middle = end.center().y - end.center().y % 10
        end = db.Box(end.left, middle - least // 2, end.right, middle - least // 2 + least)
    core.block._check(pin.net, pin.layer, box)
    core.block._check(pin.net, pin.layer, end)
    return [box, end], Terminal(pin.net, pin.layer, end)


def _needs_trunk(net, found):
    return len(found) > 1 or net in PORTS


if __name__ == "__main__":
    main()

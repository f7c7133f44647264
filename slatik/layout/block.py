import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .geometry import Canvas, pins_of, snap_down, snap_up
from .kit import KitError, ParameterError, load
from .rules import rules_of

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_BETWEEN = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
    ("TopMetal1", "TopMetal2"): "TopVia2",
}


class RouteError(ParameterError):
    pass


@dataclass(frozen=True)
class ViaRule:
    size: int
    space: int
    wide_space: int
    below: int
    above: int


@dataclass(frozen=True)
class MetalRule:
    width: int
    space: int


def via_rules(kit):
    """Cut size, spaces and the metal enclosure below and above, in nm, for each via layer."""
    rules = rules_of(kit)
    # Via2 to Via4 share the kit's Vn rules; the endcap is taken on every side, so any
    # wire direction holds the enclosure
    small = ViaRule(rules.via2, rules.via2_space, rules.via2_wide_space, rules.via2_endcap, rules.via2_endcap)
    return {
        "Via1": ViaRule(rules.via, rules.via_space, rules.via_wide_space, rules.via_m1_endcap, rules.metal_endcap),
        "Via2": small, "Via3": small, "Via4": small,
        "TopVia1": ViaRule(rules.top_via, rules.top_via_space, rules.top_via_space, rules.top_via_m5_enclosure,
                           rules.top_via_enclosure),
        "TopVia2": ViaRule(rules.top_via2, rules.top_via2_space, rules.top_via2_space, rules.top_via2_enclosure,
                           rules.top_via2_top_enclosure),
    }


def metal_rules(kit):
    rules = rules_of(kit)
    found = {"Metal1": MetalRule(rules.m1_width, rules.m1_wide_space)}
    for level in ("Metal2", "Metal3", "Metal4", "Metal5"):
        found[level] = MetalRule(rules.metal_width, rules.metal_wide_space)
    found["TopMetal1"] = MetalRule(rules.top_metal_width, rules.top_metal_space)
    found["TopMetal2"] = MetalRule(rules.top_metal2_width, rules.top_metal2_space)
    return found


def via_count(span, rule, wide=False):
    """Cuts of one row across `span` nm of metal, after the enclosure on both sides; 0 where none fits."""
    room = span - 2 * max(rule.below, rule.above)
    if room < rule.size:
        return 0
    space = rule.wide_space if wide else rule.space
    return (room - rule.size) // (rule.size + space) + 1


def levels_between(lower, upper):
    first, last = LEVELS.index(lower), LEVELS.index(upper)
    if first > last:
        first, last = last, first
    return list(LEVELS[first:last + 1])


def read_interconnect(path=None):
    """Sheet resistance of each metal (ohm per square) and resistance of each via cut (ohm) from the kit's
    interconnect file."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's interconnect file cannot be found")
        path = Path(root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no interconnect file {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if not match:
            continue
        key = "RPSQ" if match.group(1) == "CONDUCTOR" else "RPV"
        found = re.search(rf"\b{key}=(\S+)", match.group(3))
        if found:
            try:
                values[match.group(2)] = float(found.group(1))
            except ValueError:
                raise KitError(f"{path}: cannot read {key} of {match.group(2)}: {found.group(1)!r}") from None
    missing = [name for name in LEVELS + tuple(VIA_BETWEEN.values()) if name not in values]
    if missing:
        raise KitError(f"{path} gives no resistance for {', '.join(missing)}")
    return values


@dataclass
class Route:
    """What a route drew: its wires (layer, box, direction) and its via arrays (via layer, cuts)."""

    net: str
    wires: list = field(default_factory=list)
    arrays: list = field(default_factory=list)

    def resistance(self, values):
        """Series resistance in ohm: each wire along its direction, each via array as parallel cuts."""
        total = 0.0
        for layer, box, direction in self.wires:
            length, width = (box.width(), box.height()) if direction == "x" else (box.height(), box.width())
            total += values[layer] * length / width
        for layer, cuts in self.arrays:
            total += values[layer] / cuts
        return total


class Placed:
    """A primitive placed in a block: its terminals and ring moved by the placement."""

    def __init__(self, drawn, trans, name):
        self.drawn = drawn
        self.trans = trans
        self.name = name
        self.pins = [pin.transformed(trans) for pin in drawn.pins]
        self.ring = drawn.ring.transformed(trans) if drawn.ring else None
        self.outline = drawn.outline.transformed(trans)
        self._shapes = {}

    def terminals_of(self, net, layer=None):
        return pins_of(self.pins, net, layer, lambda: self.name)

    def terminal(self, net, layer=None):
        return self.terminals_of(net, layer)[0]

    def shapes(self, layout, kit, layer):
        if layer not in self._shapes:
            index = layout.find_layer(*kit.layer(layer))
            region = db.Region()
            if index is not None:
                region = db.Region(self.drawn.cell.begin_shapes_rec(index)).merged().transformed(self.trans)
            self._shapes[layer] = region
        return self._shapes[layer]


class Block:
    """A cell assembled from placed primitives, with routes that keep clear of every other net."""

    def __init__(self, layout, name, kit="ihp-sg13g2"):
        self.kit = load(kit)
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell, self.kit)
        self.grid = self.canvas.grid
        self.vias = via_rules(self.kit)
        self.metals = metal_rules(self.kit)
        self.rules = rules_of(self.kit)
        # least metal areas in nm2
        self.area = {"Metal1": self.rules.m1_area}
        for level in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.area[level] = self.rules.metal_area
        self.placed = []
        self.drawn = {}

    # placement

    def place(self, drawn, x=0, y=0, rotation=0, mirror=False, name=None):
        """An instance of a primitive with its outline's lower left corner at (x, y) nm, turned
        anticlockwise by `rotation` quarter turns (0 to 3) after mirroring about the x axis."""
        if rotation not in (0, 1, 2, 3):
            raise ParameterError(f"rotation counts quarter turns, 0 to 3, not {rotation!r}")
        turn = db.Trans(rotation, mirror, 0, 0)
        corner = drawn.outline.transformed(turn).p1
        for value in (x, y):
            if value % self.grid:
                raise ParameterError(f"placement ({x}, {y}) is off the kit's {self.grid} nm grid")
        trans = db.Trans(rotation, mirror, x - corner.x, y - corner.y)
        self.cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        placed = Placed(drawn, trans, name or drawn.cell.name)
        self.placed.append(placed)
        return placed

    def step(self, left, right, rotation=0):
        """The distance from the left edge of one primitive's outline to the next one's, placed to its
        right and turned alike: rings of one kind and net abut, so that they form one wall of contacts,
        and other neighbours keep the kit's space between wells and implants."""
        turn = db.Trans(rotation, False, 0, 0)
        first, second = left.outline.transformed(turn), right.outline.transformed(turn)
        if left.ring and right.ring and (left.ring.kind, left.ring.net) == (right.ring.kind, right.ring.net):
            outer = left.ring.transformed(turn).outer
            inner = right.ring.transformed(turn).outer
            return (outer.right - first.left) - (inner.left - second.left)
        space = max(self.rules.nwell_space_active, self.rules.nwell_space_psd)
        return first.width() + space

    def beside(self, previous, drawn, rotation=0, name=None):
        """A primitive placed to the right of a placed one, bottoms aligned, at step()."""
        x = previous.outline.left + self.step(previous.drawn, drawn, rotation)
        return self.place(drawn, x, previous.outline.bottom, rotation, name=name)

    # drawing with a clearance check

    def _space(self, layer):
        if layer in self.metals:
            return self.metals[layer].space
        rule = self.vias[layer]
        return rule.wide_space

    def _check(self, net, layer, box):
        """Refuse a shape that comes within the layer's space of another net's metal.

        The block's own shapes carry their nets. A primitive's shapes are known by its terminals only: a
        shape of a placed cell may be met only where it holds a terminal of the same net on that layer."""
        space = self._space(layer)
        probe = db.Region(box).sized(space - 1)
        itself = db.Region(box)
        for other, region in self.drawn.get(layer, {}).items():
            near = region.interacting(probe)
            if near.is_empty():
                continue
            if other != net:
                raise RouteError(f"{net} on {layer} at {box.to_dtype(0.001)} comes within {space} nm of {other}")
            # a shape of the same net either joins the new one or keeps the full space: a narrower gap is a
            # notch, and two cuts must not overlap in part
            if layer not in self.metals:
                if not near.is_empty():
                    raise RouteError(f"{net} on {layer} at {box.to_dtype(0.001)} comes within {space} nm of "
                                     f"another of its cuts")
            elif not (near - near.interacting(itself)).is_empty():
                raise RouteError(f"{net} on {layer} at {box.to_dtype(0.001)} leaves a notch to its own metal")
        # plates of MIMs and other wide metal keep the wide-metal space, which the kit's deck applies from
        # 5 um of width
        wide_space = self.rules.metal_plate_space if layer in ("Metal2", "Metal3", "Metal4", "Metal5") else space
        wide_probe = db.Region(box).sized(max(space, wide_space) - 1)
        for placed in self.placed:
            if not placed.outline.overlaps(wide_probe.bbox()) and not placed.outline.touches(wide_probe.bbox()):
                continue
            near = placed.shapes(self.layout, self.kit, layer).interacting(probe)
            near += placed.shapes(self.layout, self.kit, layer).interacting(wide_probe).with_bbox_min(
                5000, None, False)
            for polygon in near.each():
                owners = {pin.net for pin in placed.pins if pin.layer == layer and polygon.bbox().overlaps(pin.box)
                          and not db.Region(polygon).interacting(db.Region(pin.box)).is_empty()}
                if layer not in self.metals or owners != {net}:
                    what = ", ".join(sorted(owners)) or "an inner shape"
                    raise RouteError(f"{net} on {layer} at {box.to_dtype(0.001)} comes within {space} nm of "
                                     f"{what} of {placed.name}")

    def wire(self, net, layer, box, check=True):
        box = db.Box(box)
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.grid:
                raise RouteError(f"{net} on {layer} at {box} is off the kit's {self.grid} nm grid")
        if layer in self.metals and min(box.width(), box.height()) < self.metals[layer].width:
            raise RouteError(f"{net} on {layer} is {min(box.width(), box.height())} nm wide, below the kit's "
                             f"{self.metals[layer].width} nm")
        if check:
            self._check(net, layer, box)
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)
        self.drawn.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)
        return box

    def via_array(self, net, box, lower, upper):
        """Cuts between two adjacent metals over `box`, as many as its size holds; the number of cuts."""
        via = VIA_BETWEEN.get((lower, upper))
        if via is None:
            raise RouteError(f"no via joins {lower} and {upper}")
        rule = self.vias[via]
        enclosure = max(rule.below, rule.above)
        columns = via_count(box.width(), rule)
        rows = via_count(box.height(), rule)
        wide = rows > 3 and columns > 3
        if wide:
            columns = via_count(box.width(), rule, wide=True)
            rows = via_count(box.height(), rule, wide=True)
        if not rows or not columns:
            raise RouteError(f"{net}: {box.width()} x {box.height()} nm holds no {via} with its "
                             f"{enclosure} nm enclosure")
        space = rule.wide_space if wide else rule.space
        pitch = rule.size + space
        left = box.left + (box.width() - (columns * pitch - space)) // 2
        bottom = box.bottom + (box.height() - (rows * pitch - space)) // 2
        left = snap_down(left, self.grid)
        bottom = snap_down(bottom, self.grid)
        cuts = [db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + rule.size,
                       bottom + row * pitch + rule.size) for row in range(rows) for column in range(columns)]
        for cut in cuts:
            self._check(net, via, cut)
        for cut in cuts:
            self.canvas.box(via, cut.left, cut.bottom, cut.right, cut.top)
            self.drawn.setdefault(via, {}).setdefault(net, db.Region()).insert(cut)
        return rows * columns

    def stack(self, net, box, lower, upper, route=None):
        """Via arrays over `box` from `lower` to `upper`, with a pad of the box on every metal between."""
        levels = levels_between(lower, upper)
        cuts = []
        for below, above in zip(levels, levels[1:]):
            count = self.via_array(net, box, below, above)
            cuts.append((VIA_BETWEEN[(below, above)], count))
        for level in levels[1:-1]:
            pad = self._padded(box, level)
            self.wire(net, level, pad)
        if route is not None:
            route.arrays.extend(cuts)
        return cuts

    def _padded(self, box, layer):
        """A pad over `box` at least the layer's width on each side and its least area."""
        least = self.metals[layer].width
        grow_x = max(0, least - box.width())
        grow_y = max(0, least - box.height())
        area = self.area.get(layer, 0)
        if (box.width() + grow_x) * (box.height() + grow_y) < area:
            # lengthen along the longer side
            if box.width() + grow_x >= box.height() + grow_y:
                grow_x = snap_up(-(-area // (box.height() + grow_y)) - box.width(), 2 * self.grid)
            else:
                grow_y = snap_up(-(-area // (box.width() + grow_x)) - box.height(), 2 * self.grid)
        if not grow_x and not grow_y:
            return box
        return db.Box(box.left - snap_up(grow_x // 2, self.grid), box.bottom - snap_up(grow_y // 2, self.grid),
                      box.right + snap_up(grow_x // 2, self.grid), box.top + snap_up(grow_y // 2, self.grid))

    # routes

    def landing(self, terminal, layer, width, along=None, near=None, route=None):
        """A square of `width` nm on `layer` over the terminal, joined to it by via arrays.

        The square sits inside the terminal box on the axis `along` ('x' or 'y', the box's longer side by
        default), as near as it can to `near` nm on that axis; places that would come too near another net
        are skipped. Returns the landing box on `layer`."""
        box = terminal.box
        along = along or ("x" if box.width() >= box.height() else "y")
        across = (box.bottom, box.top) if along == "x" else (box.left, box.right)
        span = (box.left, box.right) if along == "x" else (box.bottom, box.top)
        size_across = min(width, across[1] - across[0])
        size_along = width
        if span[1] - span[0] < size_along:
            size_along = span[1] - span[0]
        middle_across = snap_down((across[0] + across[1]) // 2, self.grid)
        low = span[0] + size_along // 2
        high = span[1] - size_along // 2
        if near is None:
            near = (span[0] + span[1]) // 2
        start = min(max(near, low), high)
        step = max(self.grid, snap_up(width // 4, self.grid))
        candidates = sorted(range(low, high + 1, step), key=lambda value: (abs(value - start), value))
        if not candidates:
            candidates = [start]
        failure = None
        for centre in candidates:
            centre = snap_down(centre, self.grid)
            if along == "x":
                cut = db.Box(centre - size_along // 2, middle_across - size_across // 2,
                             centre + size_along // 2, middle_across + size_across // 2)
            else:
                cut = db.Box(middle_across - size_across // 2, centre - size_along // 2,
                             middle_across + size_across // 2, centre + size_along // 2)
            cut = db.Box(snap_down(cut.left, self.grid), snap_down(cut.bottom, self.grid),
                         snap_up(cut.right, self.grid), snap_up(cut.top, self.grid)) & box
            try:
                self._trial(terminal.net, cut, terminal.layer, layer)
            except RouteError as error:
                failure = error
                continue
            trial = self._land(terminal, cut, layer)
            if route is not None:
                route.arrays.extend(trial.arrays)
            return cut
        raise RouteError(f"no place on {terminal.net}'s {terminal.layer} terminal at {box.to_dtype(0.001)} "
                         f"takes a landing on {layer}: {failure}")

    def _land(self, terminal, cut, layer):
        """The stack from a terminal up to `layer` over a place that passed its trial, as a Route."""
        trial = Route(terminal.net)
        if terminal.layer != layer:
            self.stack(terminal.net, cut, terminal.layer, layer, trial)
        return trial

    def _trial(self, net, box, lower, upper):
        """The checks that stack() would make, without drawing."""
        levels = levels_between(lower, upper)
        for below, above in zip(levels, levels[1:]):
            via = VIA_BETWEEN[(below, above)]
            rule = self.vias[via]
            if not via_count(box.width(), rule) or not via_count(box.height(), rule):
                raise RouteError(f"{box.width()} x {box.height()} nm holds no {via}")
            self._check(net, via, box.enlarged(-max(rule.below, rule.above), -max(rule.below, rule.above)))
        for level in levels[1:]:
            self._check(net, level, self._padded(box, level))

    def path(self, net, points, layer, width, route=None):
        """A Manhattan wire of `width` nm through points (nm), each corner squared off."""
        boxes = []
        half = width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise RouteError(f"{net}: the step from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            boxes.append((box, "x" if y0 == y1 else "y"))
        for box, _ in boxes:
            self._check(net, layer, box)
        for box, direction in boxes:
            self.wire(net, layer, box, check=False)
            if route is not None:
                # the square at each end is shared with the landing or the next segment
                length = (box.width() if direction == "x" else box.height()) - width
                if length > 0:
                    if direction == "x":
                        inner = db.Box(box.left + half, box.bottom, box.left + half + length, box.top)
                    else:
                        inner = db.Box(box.left, box.bottom + half, box.right, box.bottom + half + length)
                    route.wires.append((layer, inner, direction))
        return [box for box, _ in boxes]

    def connect(self, first, second, layer, width, corner="xy", near=(None, None)):
        """A route from one terminal to another on `layer`: a landing on each, joined by an L.

        corner 'xy' runs along x from the first landing and then along y; 'yx' the other way round."""
        if first.net != second.net:
            raise RouteError(f"a route cannot join {first.net} and {second.net}")
        # a refused route leaves nothing behind: what it drew is taken out again
        saved = {level: {net: region.dup() for net, region in nets.items()} for level, nets in self.drawn.items()}
        self.canvas.journal = []
        try:
            return self._connect(first, second, layer, width, corner, near)
        except RouteError:
            for index, shape in reversed(self.canvas.journal):
                self.cell.shapes(index).erase(shape)
            self.drawn = saved
            raise
        finally:
            self.canvas.journal = None

    def _connect(self, first, second, layer, width, corner, near):
        route = Route(first.net)
        start = self.landing(first, layer, width, near=near[0], route=route)
        end = self.landing(second, layer, width, near=near[1], route=route)
        a, b = start.center(), end.center()
        a = db.Point(snap_down(a.x, self.grid), snap_down(a.y, self.grid))
        b = db.Point(snap_down(b.x, self.grid), snap_down(b.y, self.grid))
        turn = db.Point(b.x, a.y) if corner == "xy" else db.Point(a.x, b.y)
        points = [(a.x, a.y), (turn.x, turn.y), (b.x, b.y)]
        points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
        if len(points) > 1:
            self.path(first.net, points, layer, width, route)
        return route

    def rail(self, net, layer, box):
        return self.wire(net, layer, box)

    def label(self, net, layer, box):
        """A pin and its text on metal in the block's cell."""
        self.canvas.label(layer, net, db.Box(box))

    def drop(self, terminal, track, width, layer="Metal5", trunk="Metal4", trunk_width=None, near=None,
             route=None, switch=None):
        """A landing on the terminal and a straight wire on `layer` from it to the trunk at height `track`
        (the trunk's centre line), joined to the trunk by a via array.

        switch (height, layer) changes the wire's layer at that height on its way to the trunk. The landing
        moves along the terminal until the landing, the wire and the array keep clear of every other net.
        Returns the wire's box."""
        box = terminal.box
        along = "x" if box.width() >= box.height() else "y"
        half_trunk = (trunk_width or width) // 2
        crossing_rows = (track - half_trunk, track + half_trunk)
        if along == "x":
            low, high = box.left + width // 2, box.right - width // 2
            if high < low:
                low = high = snap_down(box.center().x, self.grid)
            middle = (box.left + box.right) // 2
        else:
            low = high = snap_down(box.center().x, self.grid)
            middle = low
        start = middle if near is None else min(max(near, low), high)
        step = max(self.grid, snap_up(width // 2, self.grid))
        candidates = sorted(set(snap_down(value, self.grid) for value in range(low, high + 1, step)) | {
            snap_down(start, self.grid)}, key=lambda value: (abs(value - start), value))
        failure = None
        for centre in candidates:
            left, right = centre - width // 2, centre - width // 2 + width
            if along == "x":
                # at the terminal's edge that faces the trunk, no deeper than the wire is wide
                depth = min(width, box.height())
                if abs(box.bottom - track) < abs(box.top - track):
                    cut = db.Box(max(left, box.left), box.bottom, min(right, box.right), box.bottom + depth)
                else:
                    cut = db.Box(max(left, box.left), box.top - depth, min(right, box.right), box.top)
                cut = self._fit(cut, width)
            else:
                end = box.bottom if abs(box.bottom - track) < abs(box.top - track) else box.top - min(width, box.height())
                if box.width() > width:
                    left = snap_down(box.center().x - width // 2, self.grid)
                    right = left + width
                else:
                    grow = width - box.width()
                    left = box.left - snap_up(grow // 2, self.grid)
                    right = box.right + snap_up(grow - grow // 2, self.grid)
                cut = db.Box(max(left, box.left), end, min(right, box.right), end + min(width, box.height()))
            reach_low = min(cut.bottom, crossing_rows[0])
            reach_high = max(cut.top, crossing_rows[1])
            pieces = [(layer, db.Box(left, reach_low, right, reach_high))]
            joint = None
            if switch is not None:
                height, second = switch
                half = width // 2
                middle = snap_down(height, self.grid)
                joint = db.Box(left, middle - half, right, middle - half + width)
                if track < height:
                    pieces = [(layer, db.Box(left, middle - half, right, reach_high)),
                              (second, db.Box(left, reach_low, right, middle - half + width))]
                else:
                    pieces = [(layer, db.Box(left, reach_low, right, middle - half + width)),
                              (second, db.Box(left, middle - half, right, reach_high))]
            last = pieces[-1][0]
            crossing = db.Box(left, crossing_rows[0], right, crossing_rows[1])
            try:
                if terminal.layer != layer:
                    self._trial(terminal.net, cut, terminal.layer, layer)
                for level, piece in pieces:
                    self._check(terminal.net, level, piece)
                if joint is not None:
                    self._trial(terminal.net, joint, layer, last)
                self._trial(terminal.net, crossing, trunk, last)
            except RouteError as error:
                failure = error
                continue
            trial = self._land(terminal, cut, layer)
            for level, piece in pieces:
                self.wire(terminal.net, level, piece, check=False)
                trial.wires.append((level, piece, "y"))
            if joint is not None:
                self.stack(terminal.net, joint, layer, last, trial)
            self.stack(terminal.net, crossing, trunk, last, trial)
            if route is not None:
                route.arrays.extend(trial.arrays)
                route.wires.extend(trial.wires)
            return pieces[-1][1]
        raise RouteError(f"no place on {terminal.net}'s {terminal.layer} terminal at {box.to_dtype(0.001)} "
                         f"takes a drop to the trunk at {track / 1000} um: {failure}")

    def _fit(self, cut, width):
        left = snap_up(cut.left, self.grid)
        right = snap_down(cut.right, self.grid)
        return db.Box(left, cut.bottom, right, cut.top)

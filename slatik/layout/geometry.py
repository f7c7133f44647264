from dataclasses import dataclass, field

import klayout.db as db

from .kit import ParameterError, load
from .rules import rules_of

DBU = 0.001


@dataclass(frozen=True)
class Terminal:
    """Where a net can be reached: a box (database units) on one kit layer."""

    net: str
    layer: str
    box: db.Box

    def um(self):
        return self.box.to_dtype(DBU)

    def transformed(self, trans):
        return Terminal(self.net, self.layer, self.box.transformed(trans))


@dataclass(frozen=True)
class Ring:
    """A guard ring: its kind (ptap or ntap), its net, and its inner and outer edges (database units)."""

    kind: str
    net: str
    inner: db.Box
    outer: db.Box

    def sides(self):
        inner, outer = self.inner, self.outer
        return {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }

    def transformed(self, trans):
        return Ring(self.kind, self.net, self.inner.transformed(trans), self.outer.transformed(trans))


def pins_of(pins, net, layer, owner):
    """The terminals of a net, on one layer if given; none is a KeyError naming the owner, which is called
    for its name only then."""
    found = [pin for pin in pins if pin.net == net and (layer is None or pin.layer == layer)]
    if not found:
        where = f" on {layer}" if layer else ""
        raise KeyError(f"{owner()} has no terminal {net}{where}")
    return found


@dataclass
class Drawn:
    """A primitive's cell, the terminals that a caller may route to, its ring and its outline.

    pins holds every terminal; terminal(net) gives the first of a net, which is
    the one the primitive names as the net's main terminal.
    """

    cell: db.Cell
    kit: object
    kind: str
    pins: list = field(default_factory=list)
    ring: Ring = None
    bulk_links: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    def add(self, net, layer, box):
        terminal = Terminal(net, layer, box)
        self.pins.append(terminal)
        return terminal

    def replace(self, net, terminals):
        """The net's terminals become `terminals`, in that order."""
        self.pins = [pin for pin in self.pins if pin.net != net] + list(terminals)

    def nets(self):
        return list(dict.fromkeys(pin.net for pin in self.pins))

    def terminals_of(self, net, layer=None):
        return pins_of(self.pins, net, layer, lambda: f"cell {self.cell.name}")

    def terminal(self, net, layer=None):
        return self.terminals_of(net, layer)[0]

    @property
    def terminals(self):
        """net -> main terminal, for reading only."""
        first = {}
        for pin in self.pins:
            first.setdefault(pin.net, pin)
        return first

    @property
    def outline(self):
        return self.cell.bbox()


class Canvas:
    """Draws rectangles on kit layers into one cell, in database units."""

    def __init__(self, layout, cell, kit):
        if abs(layout.dbu - DBU) > 1e-12:
            raise ParameterError(f"the layout's database unit must be {DBU} um, not {layout.dbu}")
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.grid = rules_of(kit).grid
        self.journal = None

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def box(self, name, left, bottom, right, top):
        box = db.Box(int(left), int(bottom), int(right), int(top))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.grid:
                raise ParameterError(f"{name} shape {box} is off the kit's {self.grid} nm grid")
        shape = self.cell.shapes(self.index(name)).insert(box)
        if self.journal is not None:
            self.journal.append((self.index(name), shape))
        return box

    def label(self, layer, text, box):
        """A pin shape and its text on a metal layer, e.g. layer 'Metal2'."""
        self.cell.shapes(self.index(f"{layer}.pin")).insert(box)
        self.cell.shapes(self.index(f"{layer}.text")).insert(db.Text(text, db.Trans(box.center())))


def merged_boxes(cell, kit, layer, key):
    """Bounding boxes of the merged shapes of one kit layer below a cell, sorted by key."""
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=key)


def centred(middle, count, pitch):
    """Centres of `count` equal steps of `pitch` about `middle`."""
    return [middle + (2 * index - (count - 1)) * pitch // 2 for index in range(count)]


def nm(value_um):
    return int(round(value_um * 1000))


def snap_up(value, grid):
    return -(-int(value) // grid) * grid


def snap_down(value, grid):
    return (int(value) // grid) * grid


def kit_of(kit):
    return load(kit)


def check_kind(kind, allowed=("nmos", "pmos")):
    if kind not in allowed:
        raise ParameterError(f"kind must be one of {', '.join(allowed)}, not {kind!r}")


def check_size(kit, kind, width, length):
    """Width of one finger and gate length, in um, against the kit's minima and grid."""
    rules = rules_of(kit)
    min_width, min_length = (value / 1000 for value in rules.mos_minimum(kind))
    if width < min_width - 1e-9:
        raise ParameterError(f"finger width {width} um is below the kit's minimum {min_width:g} um for {kind}")
    if length < min_length - 1e-9:
        raise ParameterError(f"gate length {length} um is below the kit's minimum {min_length:g} um for {kind}")
    grid = rules.grid
    for name, value in (("finger width", width), ("gate length", length)):
        if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % grid:
            raise ParameterError(f"{name} {value} um is off the kit's {grid} nm grid")
    # the kit's PCells lose their contacts on narrow fingers off a 10 nm step
    if width < 0.3 and nm(width) % 10:
        raise ParameterError(f"finger width {width} um under 0.3 um must be a multiple of 10 nm")


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ParameterError(f"{name} must be at least {least}, not {value}")

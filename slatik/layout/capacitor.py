import math

import klayout.db as db

from .geometry import Canvas, Drawn, check_count, nm
from .kit import ParameterError, load, um
from .rules import rules_of


def capacitor(layout, capacitance=None, width=None, length=None, units=None, name=None,
              kit="ihp-sg13g2", nets=("TOP", "BOTTOM"), exit_length=2.0):
    """A MIM capacitor from the kit's cmim PCell, of one unit or several equal units in parallel.

    capacitance: pF, sized at the kit's area capacitance; or width and length of
    one unit in um. A value beyond the kit's largest MIM is split into as many
    equal units as it needs. TopMetal1 joins the top plates and Metal5 the bottom
    plates, and each plate leaves the array on its own metal.
    """
    kit = load(kit)
    rules = rules_of(kit)
    limits = mim_limits(kit)
    if units is not None:
        check_count("units", units)
    if capacitance is not None:
        if width is not None or length is not None:
            raise ParameterError("give either a capacitance or a width and length, not both")
        width, length, units = _size_from_capacitance(kit, limits, capacitance, units)
    elif width is None or length is None:
        raise ParameterError("a MIM capacitor needs a capacitance or a width and a length")
    else:
        units = units or 1
    check_mim_size(kit, limits, width, length)
    least_exit = rules.top_metal_width / 1000
    if exit_length < least_exit - 1e-9:
        raise ParameterError(f"exit length {exit_length} um is below the TopMetal1 minimum width {least_exit:g} um")
    top_net, bottom_net = nets
    if top_net == bottom_net:
        raise ParameterError(f"the two plates need two nets, not {top_net} twice")
    name = name or f"cmim_w{width:g}_l{length:g}_n{units}".replace(".", "p")

    pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(length)})
    if pcell is None:
        raise ParameterError(f"kit {kit.name} has no cmim PCell")
    unit = _read_pcell(layout, pcell, kit)
    # the PCell's top plate spans its TopVia1 columns only, so a side under 2.4 um gets
    # a plate narrower than TopMetal1 may be
    plate = min(unit["top"].width(), unit["top"].height())
    if plate < rules.top_metal_width:
        layout.delete_cell(pcell.cell_index())
        raise ParameterError(
            f"the kit's cmim PCell draws a {plate / 1000:g} um TopMetal1 plate for {width:g} x {length:g} um, "
            f"below the TopMetal1 minimum width {least_exit:g} um")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)

    # near-square array of units filled row by row from the bottom, the bottom plates of neighbours abutting
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    gap = rules.mim_gap
    step_x = unit["mim"].width() + gap
    step_y = unit["mim"].height() + gap
    shifts = [db.Vector((index % columns) * step_x, (index // columns) * step_y) for index in range(units)]
    mims = []
    for shift in shifts:
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(shift)))
        mims.append(unit["mim"].moved(shift))

    # plates joined across the gaps between neighbours only, so a short top row leaves no bare plate
    plates = {}
    for layer, key in (("TopMetal1", "top"), ("Metal5", "bottom")):
        region = db.Region([unit[key].moved(shift) for shift in shifts])
        region = region.sized(gap).sized(-gap).merged()
        cell.shapes(canvas.index(layer)).insert(region)
        plates[layer] = region

    # exits: the top row's top plate upwards on TopMetal1, the bottom row's bottom plate downwards on Metal5
    reach = nm(exit_length)
    top_row = [shift for shift in shifts if shift.y == shifts[-1].y]
    bottom_row = [shift for shift in shifts if shift.y == 0]
    rim = unit["bottom"].top - unit["top"].top
    top_left = unit["top"].moved(top_row[0])
    top_right = unit["top"].moved(top_row[-1])
    top_exit = canvas.box("TopMetal1", top_left.left, top_left.top, top_right.right, top_left.top + rim + reach)
    bottom_left = unit["bottom"].moved(bottom_row[0])
    bottom_right = unit["bottom"].moved(bottom_row[-1])
    bottom_exit = canvas.box("Metal5", bottom_left.left, bottom_left.bottom - reach,
                             bottom_right.right, bottom_left.bottom)

    drawn = Drawn(cell=cell, kit=kit, kind="cmim")
    drawn.add(
        top_net, "TopMetal1", db.Box(top_exit.left, top_exit.top - reach, top_exit.right, top_exit.top))
    drawn.add(bottom_net, "Metal5", bottom_exit)
    area = units * width * length
    drawn.info.update(
        units=units, width=width, length=length, columns=columns, rows=rows, mims=mims,
        area_um2=area, capacitance_pf=area * limits["area_capacitance"] * 1e12,
        top_plate=plates["TopMetal1"], bottom_plate=plates["Metal5"], exits=(top_exit, bottom_exit),
        nets=(top_net, bottom_net), pcell=pcell)
    return drawn


def mim_limits(kit):
    """Area capacitance (F/um2), side limits (um) and largest area of one MIM (um2) from the kit."""
    rules = rules_of(kit)
    area_capacitance = rules.cmim_area_capacitance
    largest = min(rules.mim_max_area / 1e6, rules.cmim_max_capacitance / area_capacitance)
    return {
        "area_capacitance": area_capacitance,
        "least_side": max(rules.cmim_min_side, rules.mim_min_side) / 1000,
        "greatest_side": rules.cmim_max_side / 1000,
        "least_area": rules.mim_min_area / 1e6,
        "greatest_area": largest,
    }


def check_mim_size(kit, limits, width, length):
    grid = rules_of(kit).grid
    for label, value in (("width", width), ("length", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"MIM {label} must be a number of um, not {value!r}")
        if value < limits["least_side"] - 1e-9:
            raise ParameterError(f"MIM {label} {value} um is below the kit's minimum {limits['least_side']:g} um")
        if value > limits["greatest_side"] + 1e-9:
            raise ParameterError(f"MIM {label} {value} um is above the kit's maximum {limits['greatest_side']:g} um")
        if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % grid:
            raise ParameterError(f"MIM {label} {value} um is off the kit's {grid} nm grid")
    area = width * length
    if area < limits["least_area"] - 1e-9:
        raise ParameterError(f"MIM area {area:g} um2 is below the kit's minimum {limits['least_area']:g} um2")
    if area > limits["greatest_area"] + 1e-9:
        raise ParameterError(
            f"MIM area {area:g} um2 is above the kit's largest single MIM, {limits['greatest_area']:g} um2")


def _size_from_capacitance(kit, limits, capacitance, units):
    if not isinstance(capacitance, (int, float)) or isinstance(capacitance, bool) or capacitance <= 0:
        raise ParameterError(f"capacitance must be a positive number of pF, not {capacitance!r}")
    area = capacitance * 1e-12 / limits["area_capacitance"]
    least = max(limits["least_area"], limits["least_side"] ** 2)
    if area < least - 1e-9:
        raise ParameterError(
            f"capacitance {capacitance:g} pF is below the kit's least MIM, "
            f"{least * limits['area_capacitance'] * 1e12:.4g} pF")
    needed = math.ceil(area / limits["greatest_area"] - 1e-9)
    if units is None:
        units = needed
    elif units < needed:
        raise ParameterError(f"{capacitance:g} pF needs at least {needed} MIM units, not {units}")
    grid = rules_of(kit).grid
    steps = round(math.sqrt(area / units) * 1000 / grid)
    if (steps * grid / 1000) ** 2 > limits["greatest_area"]:
        steps -= 1
    side = steps * grid / 1000
    return side, side, units


def _read_pcell(layout, pcell, kit):
    def bbox(layer):
        index = layout.find_layer(*kit.layer(layer))
        if index is None:
            return db.Box()
        return db.Region(pcell.begin_shapes_rec(index)).bbox()

    parts = {"mim": bbox("MIM"), "top": bbox("TopMetal1"), "bottom": bbox("Metal5")}
    if any(box.empty() for box in parts.values()):
        raise ParameterError("the kit's cmim PCell drew no MIM, TopMetal1 or Metal5")
    return parts

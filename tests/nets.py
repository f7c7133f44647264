import klayout.db as db

# layers that join one net to the next, Activ left out so that source and drain stay apart;
# MIM is reached from TopMetal1 through Vmim but never joined to Metal5, its other plate
STACK = [("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
         ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"),
         ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
         ("TopMetal1", "Vmim"), ("Vmim", "MIM")]


def flat_regions(cell, kit, names):
    layout = cell.layout()
    regions = {}
    for name in names:
        index = layout.find_layer(*kit.layer(name))
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def trace(cell, kit, layer, box):
    """Every shape, by layer, that is joined to the given box on the given layer."""
    names = sorted({name for pair in STACK for name in pair})
    regions = {name: region.merged() if not name.startswith(("Cont", "Via", "TopVia", "Vmim")) else region
               for name, region in flat_regions(cell, kit, names).items()}
    found = {name: db.Region() for name in names}
    found[layer] = regions[layer].interacting(db.Region(box))
    while True:
        grown = False
        for lower, upper in STACK:
            for source, target in ((lower, upper), (upper, lower)):
                new = regions[target].interacting(found[source]) - found[target]
                if not new.is_empty():
                    found[target] = found[target] + new
                    grown = True
        if not grown:
            return found


def mirrored(region, axis_x):
    return region.transformed(db.Trans(db.Trans.M90, 2 * axis_x, 0))

# deliberate test bug: a clean nmos cell whose PCell variant loses its GatPoly in the
# file, while the kit's library would draw it again if it rebuilt the cell on reading
import klayout.db as db

from slatik.check.guard_ring import PCELL_LIBRARY, _library_set_aside
from slatik.layout.kit import load
from tests.cases.guard_ring import clean_nmos


def build(path, name="pcell_emptied"):
    clean_nmos.build(path, name)
    gate = load().layer("GatPoly")
    with _library_set_aside(PCELL_LIBRARY):
        layout = db.Layout()
        layout.read(str(path))
        layout.cell("nmos").shapes(layout.layer(*gate)).clear()
        layout.write(str(path))
    return name

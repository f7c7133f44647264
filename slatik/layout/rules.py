import re
from dataclasses import dataclass, field, fields
from functools import lru_cache

from .kit import KitError, load


def _rule(key, unit="nm"):
    return field(metadata={"key": key, "unit": unit})


@dataclass(frozen=True)
class KitRules:
    """The kit's rule values that the primitives draw to, each read from the key named beside it.

    Lengths are in nm and areas in nm2, as integers; the MIM capacitance values are in
    farad and farad per um2.
    """

    grid: int = _rule("grid")

    # contact
    cont: int = _rule("Cnt_a")
    cont_space: int = _rule("Cnt_b")
    cont_active_enclosure: int = _rule("Cnt_c")
    poly_cont_enclosure: int = _rule("Cnt_d")

    # gate poly
    poly_space: int = _rule("Gat_b")
    poly_endcap: int = _rule("Gat_c")
    nmos_min_width: int = _rule("nmos_minW")
    nmos_min_length: int = _rule("nmos_minL")
    pmos_min_width: int = _rule("pmos_minW")
    pmos_min_length: int = _rule("pmos_minL")

    # Metal1 and Via1
    m1_width: int = _rule("M1_a")
    m1_space: int = _rule("M1_b")
    m1_cont_endcap: int = _rule("M1_c1")
    via: int = _rule("V1_a")
    via_space: int = _rule("V1_b")
    via_m1_enclosure: int = _rule("V1_c")
    via_m1_endcap: int = _rule("V1_c1")
    via_wide_space: int = _rule("V1_b1")
    m1_wide_space: int = _rule("M1_e")
    m1_area: int = _rule("M1_d", "nm2")

    # Via2
    via2: int = _rule("Vn_a")
    via2_space: int = _rule("Vn_b")
    via2_wide_space: int = _rule("Vn_b1")
    via2_wide_count: int = _rule("Vn_b1_nr", "count")
    via2_endcap: int = _rule("Vn_c1")

    # Metal2 to Metal5
    metal_width: int = _rule("Mn_a")
    metal_space: int = _rule("Mn_b")
    metal_enclosure: int = _rule("Mn_c")
    metal_endcap: int = _rule("Mn_c1")
    metal_area: int = _rule("Mn_d", "nm2")
    metal_wide_space: int = _rule("Mn_e")
    metal_wide_width: int = _rule("Mn_e_w")
    metal_plate_space: int = _rule("Mn_f")

    # TopMetal1
    top_metal_width: int = _rule("TM1_a")
    top_metal_space: int = _rule("TM1_b")
    top_via: int = _rule("TV1_a")
    top_via_space: int = _rule("TV1_b")
    top_via_m5_enclosure: int = _rule("TV1_c")
    top_via_enclosure: int = _rule("TV1_d")

    # TopMetal2 and TopVia2
    top_metal2_width: int = _rule("TM2_a")
    top_metal2_space: int = _rule("TM2_b")
    top_via2: int = _rule("TV2_a")
    top_via2_space: int = _rule("TV2_b")
    top_via2_enclosure: int = _rule("TV2_c")
    top_via2_top_enclosure: int = _rule("TV2_d")

    # implants and well
    psd_space: int = _rule("pSD_b")
    psd_active_enclosure: int = _rule("pSD_c1")
    nwell_active_enclosure: int = _rule("NW_e")
    nwell_space_active: int = _rule("NW_c1")
    nwell_space_psd: int = _rule("NW_d1")

    # rppd
    salblock_space: int = _rule("Sal_b")
    salblock_extension: int = _rule("Sal_c")
    rppd_psd_enclosure: int = _rule("Rppd_b")
    rppd_min_width: int = _rule("rppd_minW")
    rppd_min_length: int = _rule("rppd_minL")

    # MIM
    mim_min_side: int = _rule("Mim_a")
    mim_space: int = _rule("Mim_b")
    mim_enclosure: int = _rule("Mim_c")
    mim_min_area: int = _rule("Mim_f", "nm2")
    mim_max_area: int = _rule("Mim_g", "nm2")
    cmim_min_side: int = _rule("cmim_minLW")
    cmim_max_side: int = _rule("cmim_maxLW")
    cmim_area_capacitance: float = _rule("cmim_caspec", "F/um2")
    cmim_max_capacitance: float = _rule("cmim_maxC", "F")

    def mos_minimum(self, kind):
        """Least finger width and gate length of an nmos or pmos."""
        return getattr(self, f"{kind}_min_width"), getattr(self, f"{kind}_min_length")

    @property
    def m1_bar_width(self):
        """Metal1 as wide as a contact with its end caps, at least the Metal1 minimum."""
        return self._snap_up(max(self.m1_width, self.cont + 2 * self.m1_cont_endcap))

    @property
    def rppd_unit_space(self):
        """Space between neighbouring rppd units that keeps their salicide blocks, implants and poly apart."""
        salblock = self.salblock_space + 2 * self.salblock_extension
        implant = self.psd_space + 2 * self.rppd_psd_enclosure
        return self._snap_up(max(salblock, implant, self.poly_space))

    @property
    def mim_gap(self):
        """Gap between neighbouring MIMs: the MIM space, or more where their Metal5 plates would overlap."""
        return self._snap_up(max(self.mim_space, 2 * self.mim_enclosure))

    def _snap_up(self, value):
        return -(-value // self.grid) * self.grid


def rules_of(kit="ihp-sg13g2"):
    """The rules of a kit, given as a loaded kit or its name, read once and kept."""
    if isinstance(kit, str):
        kit = load(kit)
    return _read(kit)


@lru_cache(maxsize=None)
def _read(kit):
    values = {}
    for item in fields(KitRules):
        values[item.name] = _READERS[item.metadata["unit"]](kit, item.metadata["key"])
    return KitRules(**values)


def _count(kit, key):
    value = kit.rule(key)
    if value != int(value) or value < 0:
        raise KitError(f"kit {kit.name} gives {key} = {value:g}, which is no count")
    return int(value)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si_value(kit, key):
    """A kit value such as '1.5m' or '8p' as a plain number."""
    if key not in kit.rules:
        raise KitError(f"kit {kit.name} gives no rule {key}")
    text = str(kit.rules[key])
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)\s*", text)
    if not match:
        raise KitError(f"cannot read the kit value {key} = {text!r}")
    return float(match.group(1)) * _SI[match.group(2)]


_READERS = {
    "nm": lambda kit, key: round(kit.rule(key) * 1000),
    "nm2": lambda kit, key: round(kit.rule(key) * 1e6),
    "count": _count,
    "F": si_value,
    "F/um2": lambda kit, key: si_value(kit, key) * 1e-12,
}

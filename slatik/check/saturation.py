"""Saturation margin of the LNA's signal-path devices: Vds - Vdsat at the operating point.

signoff renumbers the devices of an extracted netlist, so this margin is read on the schematic, at
every corner and BAND setting, and the least over the signal path is held to 50 mV (slatik
architecture, section LNA, headroom). For a pmos the magnitudes are taken.
"""
from dataclasses import dataclass

from slatik.sizing.point import PointError, read_printed

LIMIT_V = 0.050
PREFIX = "xdut."
# name: instance in cells/lna.spice and its kind; the switches and the bias network are not on the signal path
DEVICES = {
    "m1": ("xm1", "nmos"), "m2": ("xm2", "nmos"), "m12": ("xm12", "pmos"), "m3": ("xm3", "nmos"),
    "m4": ("xm4", "nmos"), "m5": ("xm5", "nmos"), "m6": ("xm6", "pmos"), "m10": ("xm10", "nmos"),
    "m11": ("xm11", "nmos"), "m7": ("xm7", "nmos"), "m8": ("xm8", "nmos"),
}


@dataclass(frozen=True)
class Margin:
    device: str
    band: int
    volts: float


def control(band, prefix=PREFIX, devices=DEVICES):
    """ngspice lines, after an op, that print each device's margin as NAME_margin_bBAND = VALUE."""
    lines = []
    for name, (instance, kind) in devices.items():
        node = f"@n.{prefix}{instance}.nsg13_lv_{kind}"
        lines.append(f"let {name}_margin_b{band} = abs({node}[vds]) - abs({node}[vdss])")
    lines.append("print " + " ".join(f"{name}_margin_b{band}" for name in devices))
    return lines


def read(text, bands, devices=DEVICES):
    """Every device's margin at every band from ngspice's printed output; a missing or garbled value fails."""
    names = [f"{name}_margin_b{band}" for band in bands for name in devices]
    values = read_printed(text, names)
    return [Margin(name, band, values[f"{name}_margin_b{band}"]) for band in bands for name in devices]


def least(margins):
    """The smallest margin; the first of equal ones."""
    if not margins:
        raise PointError("no saturation margin to judge")
    return min(margins, key=lambda margin: margin.volts)

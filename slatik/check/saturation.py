"""Saturation margin of the LNA's signal-path devices: Vds - Vdsat at the operating point.

signoff renumbers the devices of an extracted netlist, so this margin is read on the schematic, at
every corner and BAND setting, and the least over the signal path is held to 50 mV (slatik
architecture, section LNA, headroom). For a pmos the magnitudes are taken.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slatik.check.loop_margin import LoopError, listed
from slatik.ngspice import NgspiceError, batch
from slatik.sizing.point import LIMITS, SCHEMATIC, PointError, corners, device_path, read_printed
from slatik.table import simple

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "lna_supply.sp"
PENDING_ROW = "check:saturation_margin"
LIMIT_V = 0.050
PREFIX = "xdut."
TIMEOUT = 300
# the label of each BAND setting, as in the specification's rows, and the bench's band parameter
BANDS = {1: 0, 2: 1}
BAND_NAMES = {1: "low", 2: "high"}
# name: path below lna in cells/lna.spice and kind; the switches and the bias network are not on the signal path
DEVICES = {
    "m1": ("xcore.xm1", "nmos"), "m2": ("xcore.xm2", "nmos"), "m12": ("xcore.xm12", "pmos"),
    "m3": ("xcore.xm3", "nmos"), "m4": ("xcore.xm4", "nmos"), "m5": ("xcore.xm5", "nmos"),
    "m6": ("xcore.xm6", "pmos"), "m10": ("xcore.xm10", "nmos"), "m11": ("xcore.xm11", "nmos"),
    "m7": ("xcore.xm7", "nmos"), "m8": ("xcore.xm8", "nmos"),
}


@dataclass(frozen=True)
class Margin:
    device: str
    band: int
    volts: float


def control(band, prefix=PREFIX, devices=DEVICES):
    """ngspice lines, after an op, that print each device's margin as NAME_margin_bBAND = VALUE."""
    lines = []
    for name, (path, kind) in devices.items():
        node = f"@n.{prefix}{path}.nsg13_lv_{kind}"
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


def deck(corner, schematic=SCHEMATIC, bench=BENCH, bands=BANDS, prefix=PREFIX, devices=DEVICES):
    """The supply bench's circuit, enabled, with an op and the margins at each BAND setting."""
    text = Path(bench).read_text()
    circuit, found, _ = text.partition("\n.control")
    if not found:
        raise PointError(f"{bench} has no .control block")
    _, _, body = circuit.partition("\n")
    lines = ["set num_threads=1"]
    for band, value in bands.items():
        lines += ["alterparam enable=1", f"alterparam band={value}", "reset", "op",
                  *control(band, prefix, devices)]
    title = f"* saturation: margins of the LNA's signal path at {corner.name}, on the circuit of {Path(bench).name}"
    return (f"{title}\n{corner.header()}.include {Path(schematic).resolve()}\n{body}\n.control\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def verify(schematic=SCHEMATIC, devices=DEVICES):
    """Fails unless the schematic holds every device at its path and of its kind."""
    for path, kind in devices.values():
        device_path(schematic, path, kind)


def run(corner, folder, schematic=SCHEMATIC, bands=BANDS, devices=DEVICES):
    """Every device's margin at every band of one corner, from one ngspice run in folder."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise PointError(f"no schematic {schematic}")
    verify(schematic, devices)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "saturation.sp").write_text(deck(corner, schematic, bands=bands, devices=devices))
    try:
        stdout = batch(folder, "saturation.sp", TIMEOUT)
    except NgspiceError as error:
        raise PointError(str(error)) from None
    return read(stdout, list(bands), devices)


def check(names, folder, schematic=SCHEMATIC, limits=LIMITS, workers=2):
    """The margins of every named corner; any corner that cannot be run or read fails the whole check."""
    known = corners(limits)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise PointError(f"{limits} has no corner {', '.join(unknown)}")
    if not names:
        raise PointError("no corner to run")

    def one(name):
        try:
            return run(known[name], Path(folder) / name, schematic), None
        except PointError as error:
            return None, f"{name}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        outcomes = dict(zip(names, pool.map(one, names)))
    problems = [problem for _, problem in outcomes.values() if problem]
    if problems:
        raise PointError("; ".join(problems))
    return {name: margins for name, (margins, _) in outcomes.items()}


def complete(results, names, bands=BANDS, devices=DEVICES):
    """Fails unless results hold every device at every named corner and band, exactly once."""
    for name in names:
        if name not in results:
            raise PointError(f"no margins at {name}")
        found = sorted((margin.band, margin.device) for margin in results[name])
        wanted = sorted((band, device) for band in bands for device in devices)
        if found != wanted:
            raise PointError(f"the margins at {name} are not every device at every band once")


def worst(results):
    """The corner and the least margin over every corner, the first of equal ones."""
    if not results:
        raise PointError("no corner was measured")
    chosen = None
    for name, margins in results.items():
        margin = least(margins)
        if chosen is None or margin.volts < chosen[1].volts:
            chosen = (name, margin)
    return chosen


def table(results, devices=DEVICES):
    """An rst table of the margins in mV, a row for each corner and band."""
    header = ["Corner", "BAND", "Least", "mV"] + [name.upper() for name in devices]
    rows = []
    for name, margins in results.items():
        for band in sorted({margin.band for margin in margins}):
            group = [margin for margin in margins if margin.band == band]
            lowest = least(group)
            volts = {margin.device: margin.volts for margin in group}
            rows.append([name, BAND_NAMES.get(band, str(band)), lowest.device.upper(), f"{lowest.volts * 1e3:.1f}"]
                        + [f"{volts[device] * 1e3:.1f}" for device in devices])
    return simple(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.check.saturation",
                                     description="Vds - Vdsat of the LNA's signal-path devices at the locked corners")
    parser.add_argument("--folder", type=Path, default=Path("build/saturation"),
                        help="one run folder for each corner goes under this")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--corner", action="append", help="a locked corner; every corner when none is given")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pending", type=Path, help=f"a miss does not fail while this file lists {PENDING_ROW}")
    args = parser.parse_args(argv)

    try:
        is_listed = listed(args.pending, PENDING_ROW) if args.pending else False
        names = args.corner or list(corners(args.limits))
        results = check(names, args.folder, args.schematic, args.limits, args.workers)
        complete(results, names)
        corner, lowest = worst(results)
    except (ValueError, LoopError, OSError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    print(table(results))
    print(f"saturation_margin_mv = {lowest.volts * 1e3:.1f} ({lowest.device.upper()}, {corner}, "
          f"BAND {BAND_NAMES.get(lowest.band, lowest.band)})")
    if lowest.volts >= LIMIT_V:
        if is_listed:
            print(f"saturation: every margin meets {LIMIT_V * 1e3:g} mV, while {args.pending} still lists "
                  f"{PENDING_ROW}", file=sys.stderr)
        return 0
    print(f"saturation: {lowest.device.upper()} keeps {lowest.volts * 1e3:.1f} mV at {corner} "
          f"and BAND {BAND_NAMES.get(lowest.band, lowest.band)}, below {LIMIT_V * 1e3:g} mV", file=sys.stderr)
    if is_listed:
        print(f"saturation: {PENDING_ROW} is listed in {args.pending}, so the miss does not fail", file=sys.stderr)
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())

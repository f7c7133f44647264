"""NF, S21 and S11 of the LNA as drawn, with Rf shorted and without the M10 and M11 branch."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from slatik.netlist import NetlistError, instance_at, net_at, read_subcircuit, resistor_units
from slatik.ngspice import NgspiceError, batch
from slatik.table import simple
from slatik.sizing.point import (BANDS, BOLTZMANN, LABELS as PART_LABELS, LIMITS, ORDER, PREFIX, RS, SCHEMATIC, T0,
                                 TOP, PointError, circuit, contributions, corners, device_path, parts, read_printed)

ROOT = Path(__file__).resolve().parents[2]
NOISE_BENCH = ROOT / "benches" / "lna_noise.sp"
SP_BENCH = ROOT / "benches" / "lna_sp.sp"
TIMEOUT = 300

# the instance of lna that holds the signal path, whose copies the variants are
CORE = "xcore"
# the noise-cancelling branch into Z, with its coupling, bias resistor and fast-start switches
BRANCH = ("xc10", "xr10", "xmf10", "xmf10p", "xm10", "xm11")
# the model's parts that each variant takes out
GONE = {"as_is": (), "no_rf": ("rf",), "no_m10_m11": ("m10", "m11", "r10")}
# the servo must hold Z within this of its level as drawn, in V
Z_LIMIT = 0.01
VARIANTS = ("as_is", "no_rf", "no_m10_m11")
LABELS = {"as_is": "as is", "no_rf": "no Rf", "no_m10_m11": "no M10/M11"}
DC = ("z_v", "zref_v", "vg6_v", "y_v", "id6_a")
# the nets of the DC levels below lna, as ngspice names them, and M6
NETS = {"z_v": "z", "zref_v": "xbias.zref", "vg6_v": "vg6", "y_v": "xcore.y"}
M6 = "xcore.xm6"


def short(subcircuit, resistor):
    """The subcircuit without a resistor, or every unit of it, its first end joined to its second."""
    try:
        units = resistor_units(subcircuit, resistor)
    except NetlistError as error:
        raise NetlistError(f"subcircuit {subcircuit.name} has no instance {resistor} or units of it "
                           f"({error})") from None
    gone, kept = units.ends
    if gone.lower() in (port.lower() for port in subcircuit.ports):
        raise NetlistError(f"{resistor}'s node {gone} is a port of {subcircuit.name}, so it is not shorted")
    removed = {id(unit) for unit in units.instances}
    instances = [replace(instance, nodes=[kept if node.lower() == gone.lower() else node for node in instance.nodes])
                 for instance in subcircuit.instances if id(instance) not in removed]
    return replace(subcircuit, instances=instances)


def remove(subcircuit, names):
    """The subcircuit without the named instances, each of which must be there."""
    gone = {subcircuit.instance(name).name.lower() for name in names}
    return replace(subcircuit, instances=[instance for instance in subcircuit.instances
                                          if instance.name.lower() not in gone])


def variant(subcircuit, name):
    if name == "as_is":
        return subcircuit
    if name == "no_rf":
        return short(subcircuit, "xrf")
    if name == "no_m10_m11":
        return remove(subcircuit, BRANCH)
    raise ValueError(f"no variant {name}")


def netlist(subcircuit):
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for instance in subcircuit.instances:
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        lines.append(" ".join([instance.name, *instance.nodes, instance.model, params]).rstrip())
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


def operating_lines(prefix=PREFIX):
    lines = ["op"] + [f"let {name} = v({prefix}{net})" for name, net in NETS.items()]
    return lines + [f"let id6_a = @n.{prefix}{M6}.nsg13_lv_pmos[ids]", "print " + " ".join(DC)]


def paths(schematic):
    """Fails unless the schematic holds every net and device that the decks read, as the decks name them."""
    for net in NETS.values():
        try:
            named = net_at(schematic, TOP, net)
        except NetlistError as error:
            raise PointError(str(error)) from None
        if named != net:
            raise PointError(f"{schematic}: ngspice names net {net} below {TOP} {named}")
    device_path(schematic, M6, "pmos")


def replace_subcircuit(text, subcircuit):
    """The text with one .subckt block written anew from subcircuit."""
    lines = text.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == subcircuit.name.lower():
            start = number
        elif start is not None and words[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise NetlistError(f"no whole subcircuit {subcircuit.name} to replace")
    return "\n".join(lines[:start] + netlist(subcircuit).splitlines() + lines[end + 1:]) + "\n"


def noise_deck(corner, band, schematic, bench=NOISE_BENCH, prefix=PREFIX):
    """The noise bench's circuit at one band: its greatest NF over the band, the noise of each part, and the DC
    levels at Z and Y."""
    title, body = circuit(bench)
    low, _, high = BANDS[band]
    lines = ["set num_threads=1", "let source_dtemp = 290 - 273.15 - $temp",
             "alterparam source_dtemp = $&source_dtemp", f"alterparam band={band - 1}", "reset",
             *operating_lines(prefix),
             f"noise v(rfout) vs lin 3 {low:g} {high:g} 1", "setplot noise1",
             f"let nf_db = vecmax(10 * log10(inoise_spectrum^2 / (4 * {BOLTZMANN} * {T0:g} * {RS:g})))",
             "print nf_db", "set filetype=ascii", "write parts.raw all"]
    return (f"{title} at {corner.name}, band {band}\n{corner.header()}.include {Path(schematic).resolve()}\n"
            f"{body}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def sp_deck(corner, band, schematic, bench=SP_BENCH):
    """The sp bench's circuit at one band, its least S21 and greatest S11 over the band."""
    title, body = circuit(bench)
    low, _, high = BANDS[band]
    lines = ["set num_threads=1", f"alterparam band={band - 1}", "reset", f"sp lin 3 {low:g} {high:g} 1",
             "let s21_db = vecmin(db(s_2_1))", "let s11_db = vecmax(db(s_1_1))", "print s21_db s11_db"]
    return (f"{title} at {corner.name}, band {band}\n{corner.header()}.include {Path(schematic).resolve()}\n"
            f"{body}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def simulate(folder, name, text, names):
    """One deck in its run folder; the values it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        stdout = batch(folder, f"{name}.sp", TIMEOUT)
    except NgspiceError as error:
        raise PointError(str(error)) from None
    return read_printed(stdout, names)


@dataclass(frozen=True)
class Result:
    variant: str
    corner: str
    band: int
    nf_db: float
    s21_db: float
    s11_db: float
    z_v: float
    zref_v: float
    vg6_v: float
    y_v: float
    id6_a: float
    factor: float
    parts: dict


def run(variant_name, corner, band, schematic, folder):
    paths(schematic)
    names = parts(schematic, GONE[variant_name])
    noise = simulate(folder, "noise", noise_deck(corner, band, schematic), ["nf_db", *DC])
    match = simulate(folder, "sp", sp_deck(corner, band, schematic), ["s21_db", "s11_db"])
    centre = contributions(folder / "parts.raw", names)[1]
    return Result(variant_name, corner.name, band, noise["nf_db"], match["s21_db"], match["s11_db"],
                  *(noise[name] for name in DC), centre.factor, centre.parts)


def z_misses(results, limit=Z_LIMIT):
    """Every result whose Z lies more than the limit from the same point as drawn."""
    drawn = {(item.corner, item.band): item.z_v for item in results if item.variant == "as_is"}
    misses = []
    for item in results:
        if item.variant == "as_is":
            continue
        if (item.corner, item.band) not in drawn:
            raise PointError(f"no run as drawn at {item.corner} b{item.band} to hold {item.variant}'s Z against")
        if abs(item.z_v - drawn[item.corner, item.band]) > limit:
            misses.append(item)
    return misses


def rst(header, rows):
    return simple(header, rows)


def tables(results):
    """The figures of each variant by point, the DC levels that the servo holds, and F - 1 by part at band
    centre."""
    found = {(item.variant, item.corner, item.band): item for item in results}
    points = sorted({(item.corner, item.band) for item in results}, key=lambda key: (key[0] != "tt", key))
    header = ["Corner", "Band"]
    for figure in ("NF (dB)", "S21 (dB)", "S11 (dB)"):
        header += [f"{figure} {LABELS[name]}" for name in VARIANTS]
    rows = []
    for corner, band in points:
        items = [found[name, corner, band] for name in VARIANTS]
        row = [corner, f"b{band}"]
        for figure in ("nf_db", "s21_db", "s11_db"):
            row += [f"{getattr(item, figure):.2f}" for item in items]
        rows.append(row)
    levels = ["Corner", "Band", "Schematic", "Z (V)", "VG6 (V)", "Y (V)", "M6 (mA)"]
    dc = []
    for corner, band in points:
        for name in VARIANTS:
            item = found[name, corner, band]
            dc.append([corner, f"b{band}", LABELS[name], f"{item.z_v:.3f}", f"{item.vg6_v:.3f}", f"{item.y_v:.3f}",
                       f"{item.id6_a * 1e3:.2f}"])
    by_part = ["Part"] + [f"{corner} b{band} {LABELS[name]}" for corner, band in points for name in VARIANTS]
    parts = []
    for part in ORDER:
        row = [PART_LABELS.get(part, part.upper())]
        for corner, band in points:
            for name in VARIANTS:
                value = found[name, corner, band].parts.get(part)
                row.append("" if value is None else f"{value:.3f}")
        parts.append(row)
    parts.append(["F - 1"] + [f"{found[name, corner, band].factor - 1:.3f}" for corner, band in points
                              for name in VARIANTS])
    return "\n\n".join([rst(header, rows), rst(levels, dc), rst(by_part, parts)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.sizing.contributions",
                                     description="NF, S21 and S11 with Rf shorted and without M10 and M11")
    parser.add_argument("--folder", type=Path, default=Path("build/noise_contributions"))
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--corner", action="append", help="a locked corner (default: tt and ss_hot_low)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        known = corners(LIMITS)
        names = args.corner or ["tt", "ss_hot_low"]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise PointError(f"{LIMITS} has no corner {', '.join(unknown)}")
        if not args.schematic.is_file():
            raise PointError(f"no schematic {args.schematic}")
        text = args.schematic.read_text()
        drawn = read_subcircuit(args.schematic, instance_at(args.schematic, TOP, CORE).model)
        jobs = []
        for name in VARIANTS:
            schematic = args.folder / name / "lna.spice"
            schematic.parent.mkdir(parents=True, exist_ok=True)
            schematic.write_text(f"* lna, {LABELS[name]}, written from {args.schematic}\n"
                                 + replace_subcircuit(text, variant(drawn, name)))
            jobs += [(name, known[corner], band, schematic, args.folder / name / f"{corner}_b{band}")
                     for corner in names for band in BANDS]
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
        misses = z_misses(results)
    except (PointError, NetlistError) as error:
        print(f"contributions: {error}", file=sys.stderr)
        return 1

    print(tables(results))
    for item in misses:
        print(f"contributions: Z is {item.z_v:.4f} V with {LABELS[item.variant]} at {item.corner} b{item.band}, "
              f"more than {Z_LIMIT * 1e3:g} mV from its level as drawn", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

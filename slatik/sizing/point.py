"""The LNA's operating point read from ngspice into the noise model, beside ngspice's own noise of each part."""
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from slatik.netlist import NetlistError, capacitor_units_at, instance_at, units_at
from slatik.ngspice import NgspiceError, batch
from slatik.sizing.noise import BOLTZMANN, T0, Device, Line, Lna, decibels
from slatik.table import simple

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "lna_noise.sp"
SCHEMATIC = ROOT / "cells" / "lna.spice"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
# the benches' instance of lna, and the paths below it
TOP = "lna"
PREFIX = "xdut."
TIMEOUT = 300
RS = 50.0

# model name: path below lna and kind
DEVICES = {
    "m1": ("xcore.xm1", "nmos"), "m2": ("xcore.xm2", "nmos"), "m3": ("xcore.xm3", "nmos"),
    "m4": ("xcore.xm4", "nmos"), "m5": ("xcore.xm5", "nmos"), "m6": ("xcore.xm6", "pmos"),
    "header": ("xcore.xms11", "pmos"), "m7": ("xcore.xm7", "nmos"), "m8": ("xcore.xm8", "nmos"),
    "m10": ("xcore.xm10", "nmos"), "m11": ("xcore.xm11", "nmos"), "m12": ("xcore.xm12", "pmos"),
}
# a resistor may be held as units, whose resistance is summed by their join
RESISTORS = {"r1": "xcore.xr1", "r12": "xcore.xr12", "rf": "xcore.xrf", "r3": "xcore.xr3", "r4": "xcore.xr4",
             "r10": "xcore.xr10", "r7": "xcore.xr7", "sense": "xcore.xrzs"}
CAPACITORS = {"cin": "xcore.xcin", "cout": "xcore.xcout", "c3": "xcore.xc3", "c4": "xcore.xc4",
              "c10": "xcore.xc10", "c7": "xcore.xc7"}
# bias line at a gate: its resistor (None where the line is driven directly) and its capacitor
LINES = {
    "g1": ("xcore.xri1", "xcore.xcd1"), "g2": ("xcore.xri2", "xcore.xcd2"), "g12": ("xcore.xri12", "xcore.xcd12"),
    "cas": ("xcore.xric", "xcore.xcdc"), "g6": (None, "xcore.xcc"), "g8": ("xcore.xri8", "xcore.xcd8"),
}
FIGURES = ("gm", "gmb", "gds", "sid", "rg", "sfl", "cdd", "cdg", "cds", "cgd", "cgg", "cgs", "csd", "csg", "css",
           "cgsol", "cgdol", "cjs", "cjd")
BANDS = {1: (1.80e9, 1.84e9, 1.88e9), 2: (2.40e9, 2.44e9, 2.48e9)}


class PointError(ValueError):
    """An operating point or a noise record that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    res: str
    cap: str

    def header(self):
        return (f".lib cornerMOSlv.lib mos_{self.process}\n.lib cornerRES.lib res_{self.res}\n"
                f".lib cornerCAP.lib cap_{self.cap}\n.temp {self.temperature:g}\n.param vdd={self.vdd:g}\n")


def corners(path=LIMITS):
    """The locked corners, by name."""
    with open(path, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise PointError(f"{path}: corner {entry!r} cannot be read ({error})") from None
    if not found:
        raise PointError(f"{path} names no corner")
    return found


def _vector(name):
    return re.sub(r"\W", "_", name)


def element_path(schematic, path, model):
    """An instance of model at a path below lna; one that is not there, or of another model, fails."""
    try:
        found = instance_at(schematic, TOP, path).model
    except NetlistError as error:
        raise PointError(str(error)) from None
    if found.lower() != model:
        raise PointError(f"{schematic}: {path} below {TOP} is {found}, not {model}")
    return path


def device_path(schematic, path, kind):
    """A kit mosfet at a path below lna."""
    return element_path(schematic, path, f"sg13_lv_{kind}")


def resistor_paths(schematic, path):
    """The paths of a resistor's units below lna and their join."""
    try:
        units, paths = units_at(schematic, TOP, path)
    except NetlistError as error:
        raise PointError(str(error)) from None
    return paths, units.join


def resistance(schematic, path, prefix=PREFIX):
    """ngspice's expression of a resistor's DC resistance, its units joined as the schematic joins them."""
    paths, join = resistor_paths(schematic, path)
    values = [f"@n.{prefix}{unit}.nr1[r_dc]" for unit in paths]
    if join == "parallel":
        return "1 / (" + " + ".join(f"1 / {value}" for value in values) + ")"
    return " + ".join(values)


def control(schematic=SCHEMATIC, prefix=PREFIX):
    """ngspice lines that print every value the model takes, as NAME = VALUE. Every path is looked up in the
    schematic first, so that one that is not there fails before ngspice runs."""
    lines = ["let kelvin = $temp + 273.15", "print kelvin"]
    for name, (path, kind) in DEVICES.items():
        device_path(schematic, path, kind)
        for figure in FIGURES:
            lines.append(f"let {name}_{figure} = @n.{prefix}{path}.nsg13_lv_{kind}[{figure}]")
        lines.append("print " + " ".join(f"{name}_{figure}" for figure in FIGURES))
    resistors = dict(RESISTORS)
    resistors.update({f"line_{name}": resistor for name, (resistor, _) in LINES.items() if resistor})
    for name, path in resistors.items():
        lines.append(f"let {name}_ohm = {resistance(schematic, path, prefix)}")
        lines.append(f"print {name}_ohm")
    capacitors = dict(CAPACITORS)
    capacitors.update({f"line_{name}": capacitor for name, (_, capacitor) in LINES.items()})
    for name, path in capacitors.items():
        # a MIM held as parallel units counts as their sum
        try:
            units = capacitor_units_at(schematic, TOP, path)
        except NetlistError as error:
            raise PointError(str(error)) from None
        total = " + ".join(f"@c.{prefix}{unit}.c1[capacitance]" for unit in units)
        lines.append(f"let {name}_farad = {total}")
        lines.append(f"print {name}_farad")
    return lines


def circuit(bench):
    """A bench's title and circuit, without its control block and .save lines."""
    text = Path(bench).read_text()
    lines, found, _ = text.partition("\n.control")
    if not found:
        raise PointError(f"{bench} has no .control block")
    title, _, body = lines.partition("\n")
    # the bench's own .save lines would keep the noise of each part out of the record
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".save"))
    return title, body


def deck(corner, band, schematic=SCHEMATIC, bench=BENCH, prefix=PREFIX):
    """The noise bench's circuit at a corner and band, with a control block of the model's own."""
    title, body = circuit(bench)
    low, centre, high = BANDS[band]
    lines = [
        "set num_threads=1",
        "let source_dtemp = 290 - 273.15 - $temp",
        "alterparam source_dtemp = $&source_dtemp",
        f"alterparam band={band - 1}",
        "reset",
        "op",
        *control(schematic, prefix),
        f"noise v(rfout) vs lin 3 {low:g} {high:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        f"write noise_b{band}.raw all",
    ]
    return (f"{title} at {corner.name}, band {band}, for the noise model\n{corner.header()}"
            f".include {Path(schematic).resolve()}\n{body}\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def read_printed(text, names):
    """Values that ngspice printed as NAME = VALUE, each exactly once and finite."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise PointError(f"ngspice printed {name} {len(matches)} times")
        try:
            value = float(matches[0])
        except ValueError:
            raise PointError(f"cannot read {name} = {matches[0]!r}") from None
        if not math.isfinite(value):
            raise PointError(f"cannot read {name} = {matches[0]!r}")
        found[name] = value
    return found


def printed_names():
    names = ["kelvin"]
    names += [f"{name}_{figure}" for name in DEVICES for figure in FIGURES]
    names += [f"{name}_ohm" for name in RESISTORS]
    names += [f"line_{name}_ohm" for name, (resistor, _) in LINES.items() if resistor]
    names += [f"{name}_farad" for name in CAPACITORS]
    names += [f"line_{name}_farad" for name in LINES]
    return names


def device(values, name, temperature, frequency):
    """A Device from the printed values; the drain noise holds the channel, the gate resistance and flicker."""
    def value(figure):
        return values[f"{name}_{figure}"]

    if value("gm") <= 0:
        raise PointError(f"{name} has gm = {value('gm')!r}, so it is not conducting")
    noise = value("sid") + 4 * BOLTZMANN * temperature * value("rg") * value("gm") ** 2 + value("sfl") / frequency
    overlap_source, overlap_drain = value("cgsol"), value("cgdol")
    return Device(
        value("gm"), value("gmb"), value("gds"), noise / (4 * BOLTZMANN * temperature * value("gm")),
        cdd=value("cdd") + overlap_drain + value("cjd"), cdg=value("cdg") + overlap_drain, cds=value("cds"),
        cgd=value("cgd") + overlap_drain, cgg=value("cgg") + overlap_source + overlap_drain,
        cgs=value("cgs") + overlap_source, csd=value("csd"), csg=value("csg") + overlap_source,
        css=value("css") + overlap_source + value("cjs"))


def model(values, frequency):
    """The Lna of a printed operating point at one frequency."""
    temperature = values["kelvin"]
    parts = {name: device(values, name, temperature, frequency) for name in DEVICES}
    lines = {name: Line(values[f"line_{name}_ohm"] if resistor else None, values[f"line_{name}_farad"])
             for name, (resistor, _) in LINES.items()}
    ohms = {name: values[f"{name}_ohm"] for name in RESISTORS}
    farads = {name: values[f"{name}_farad"] for name in CAPACITORS}
    return Lna(rs=RS, temperature=temperature, frequency=frequency, rl=RS, **parts, **ohms, **farads, **lines)


def without_capacitance(lna):
    """The model with the devices' capacitances zero; the MIMs and bias lines stay."""
    plain = {}
    for name in ("m1", "m2", "m3", "m4", "m5", "m6", "header", "m7", "m8", "m10", "m11", "m12"):
        part = getattr(lna, name)
        plain[name] = None if part is None else Device(part.gm, part.gmb, part.gds, part.gamma)
    return replace(lna, **plain)


def real_model(lna):
    """The model as it stood before the band: every capacitance zero, gates held or coupled directly,
    and Z held, so that M5, M6, M11, the header and the follower drop out."""
    return replace(without_capacitance(lna), frequency=0.0, cin=None, cout=None, c3=None, r3=None, c4=None, r4=None,
                   c10=None, r10=None, m5=None, m11=None, m6=None, header=None, sense=None, m7=None, c7=None,
                   r7=None, m8=None, g1=None, g2=None, g12=None, cas=None, g6=None, g8=None)


Z_SOURCES = ("m5", "m6", "m11", "header", "m7", "r7", "m8", "sense")


def without_z_sources(lna):
    """Noise figure with the sources at Z and O left out of the sum."""
    terms = lna.terms()
    noise = sum(value for name, value in terms.items() if name not in Z_SOURCES)
    return decibels(1 + noise / (4 * BOLTZMANN * T0 * lna.rs))


def read_raw(path):
    """An ascii raw file of ngspice: the variables' names and each one's values."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"no noise record {path}")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise PointError(f"{path} has no Values section")
    match = re.search(r"^No\. Variables: (\d+)$", head, re.MULTILINE)
    points = re.search(r"^No\. Points: (\d+)$", head, re.MULTILINE)
    _, found, listing = head.partition("\nVariables:\n")
    if not (match and points and found):
        raise PointError(f"{path} has no variable count, point count or variable list")
    count, length = int(match.group(1)), int(points.group(1))
    names = []
    for line in listing.splitlines():
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] != "" or not fields[1].isdigit():
            raise PointError(f"{path}: cannot read the variable line {line!r}")
        names.append(fields[2])
    if len(names) != count:
        raise PointError(f"{path} lists {len(names)} variables, where its header gives {count}")
    words = values.split()
    if len(words) != length * (count + 1):
        raise PointError(f"{path} holds {len(words)} values, where {length} points of {count} variables need "
                         f"{length * (count + 1)}")
    columns = {name: [] for name in names}
    for point in range(length):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise PointError(f"{path}: point {point} is numbered {row[0]!r}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise PointError(f"{path}: cannot read {word!r} of {name}") from None
            if not math.isfinite(value):
                raise PointError(f"{path}: {name} holds {word!r}")
            columns[name].append(value)
    return names, columns


def parts(schematic=SCHEMATIC, without=()):
    """The model's name of each part that ngspice reports, by its path below lna; every unit of a resistor
    is its part. Parts named in without are left out, for a copy of the schematic that has none."""
    found = {}
    for name, (path, kind) in DEVICES.items():
        if name not in without:
            found[device_path(schematic, path, kind).lower()] = name
    resistors = dict(RESISTORS)
    resistors.update({f"line_{name}": resistor for name, (resistor, _) in LINES.items() if resistor})
    for name, path in resistors.items():
        if name not in without:
            found.update({unit.lower(): name for unit in resistor_paths(schematic, path)[0]})
    return found


def contributions(path, names, prefix=PREFIX):
    """ngspice's noise of each part referred to the input, in F - 1, at each frequency of the record.

    names maps the path of a part below the benches' instance to the model's name of it, and every one
    of them must be in the record. The source resistor is 'rs', and every other part of the LNA is summed
    under 'bias'.
    """
    listed, columns = read_raw(path)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise PointError(f"{path} holds no {needed}")
    pattern = re.compile(rf"^onoise_(?:[nrc]\.)?{re.escape(prefix)}([\w.]+?)\.(?:nsg13_lv_[np]mos|nr1)$")
    totals, found = {}, set()
    for name in listed:
        if name == "onoise_rs":
            part = "rs"
        else:
            match = pattern.match(name)
            if not match:
                continue
            part = names.get(match.group(1), "bias")
            found.add(match.group(1))
        squares = [value ** 2 for value in columns[name]]
        totals[part] = [old + new for old, new in zip(totals.get(part, [0.0] * len(squares)), squares)]
    if "rs" not in totals:
        raise PointError(f"{path} holds no noise of the source resistor rs, so no part noise was written")
    missing = sorted(set(names) - found)
    if missing:
        raise PointError(f"{path} holds no noise of {', '.join(prefix + name for name in missing)}")
    records = []
    for position, frequency in enumerate(columns["frequency"]):
        output, inputs = columns["onoise_spectrum"][position], columns["inoise_spectrum"][position]
        if output <= 0 or inputs <= 0:
            raise PointError(f"{path}: the noise spectra are not positive at {frequency:g} Hz")
        scale = (inputs / output) ** 2 / (4 * BOLTZMANN * T0 * RS)
        factor = inputs ** 2 / (4 * BOLTZMANN * T0 * RS)
        shares = {part: squares[position] * scale for part, squares in totals.items()}
        records.append(Record(frequency, factor, shares))
    return records


@dataclass(frozen=True)
class Record:
    frequency: float
    factor: float
    parts: dict

    @property
    def figure_db(self):
        return decibels(self.factor)


def run(corner, band, folder, schematic=SCHEMATIC, prefix=PREFIX):
    """One ngspice run in its own folder; the printed values and ngspice's noise records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = parts(schematic)
    (folder / "point.sp").write_text(deck(corner, band, schematic, prefix=prefix))
    try:
        printed = batch(folder, "point.sp", TIMEOUT)
    except NgspiceError as error:
        raise PointError(str(error)) from None
    return read_printed(printed, printed_names()), contributions(folder / f"noise_b{band}.raw", names, prefix)


@dataclass(frozen=True)
class Comparison:
    corner: str
    band: int
    records: list
    models: list

    def worst(self):
        """Greatest noise figure over the band, of ngspice and of the model."""
        return max(record.figure_db for record in self.records), max(lna.noise_figure_db() for lna in self.models)

    def match(self):
        """The model's least S21 and greatest S11 over the band, in dB, as the sp bench takes them."""
        return min(lna.s21_db() for lna in self.models), max(lna.s11_db() for lna in self.models)


def compare(corner, band, folder, schematic=SCHEMATIC):
    values, records = run(corner, band, folder, schematic)
    return Comparison(corner.name, band, records, [model(values, record.frequency) for record in records])


ORDER = ("m2", "m1", "r1", "m12", "r12", "m3", "rf", "m4", "m5", "m10", "m11", "m6", "header", "m7", "m8",
         "r3", "r4", "r10", "r7", "sense", "line_g1", "line_g2", "line_g12", "line_cas", "line_g8", "bias")
LABELS = {"rf": "Rf", "header": "xms11", "sense": "xrzs", "bias": "others"}
LABELS.update({f"line_{name}": resistor.rpartition(".")[2] for name, (resistor, _) in LINES.items() if resistor})


def table(comparisons):
    """An rst table of F - 1 by part at band centre, ngspice beside the model."""
    header = ["Part"] + [f"{item.corner} b{item.band} {who}" for item in comparisons for who in ("sim", "model")]
    rows = []
    for part in ORDER:
        row = [LABELS.get(part, part.upper())]
        for item in comparisons:
            terms = item.models[1].terms()
            simulated, modelled = item.records[1].parts.get(part), terms.get(part)
            row.append("" if simulated is None else f"{simulated:.3f}")
            row.append("" if modelled is None else f"{modelled / (4 * BOLTZMANN * T0 * RS):.3f}")
        rows.append(row)
    total, figure = ["F - 1"], ["NF (dB)"]
    for item in comparisons:
        record, lna = item.records[1], item.models[1]
        total += [f"{record.factor - 1:.3f}", f"{lna.noise_factor() - 1:.3f}"]
        figure += [f"{record.figure_db:.2f}", f"{lna.noise_figure_db():.2f}"]
    rows += [total, figure]
    return simple(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slatik.sizing.point",
                                     description="the noise model against ngspice .noise on the LNA's schematic")
    parser.add_argument("--corner", action="append", help="a locked corner (default: tt and ss_hot_low)")
    parser.add_argument("--folder", default="build/noise_point", help="run folders go under this")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    known = corners()
    names = args.corner or ["tt", "ss_hot_low"]
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"point: no corner {', '.join(unknown)} in {LIMITS}", file=sys.stderr)
        return 2
    jobs = [(known[name], band) for name in names for band in (1, 2)]
    folder = Path(args.folder)
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            comparisons = list(pool.map(
                lambda job: compare(job[0], job[1], folder / f"{job[0].name}_b{job[1]}", args.schematic), jobs))
    except PointError as error:
        print(f"point: {error}", file=sys.stderr)
        return 1

    for item in comparisons:
        simulated, modelled = item.worst()
        plain = max(real_model(lna).noise_figure_db() for lna in item.models)
        bare = max(without_capacitance(lna).noise_figure_db() for lna in item.models)
        inner = max(without_z_sources(lna) for lna in item.models)
        print(f"{item.corner} b{item.band}: nf_ngspice_db = {simulated:.3f} nf_model_db = {modelled:.3f} "
              f"difference_db = {modelled - simulated:+.3f} nf_real_model_db = {plain:.3f} "
              f"nf_no_device_capacitance_db = {bare:.3f} nf_no_z_sources_db = {inner:.3f}")
        gain, reflection = item.match()
        print(f"{item.corner} b{item.band}: s21_model_db = {gain:.3f} s11_model_db = {reflection:.3f}")
    print()
    print(table(comparisons))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The LNA's benches with lna_core's extracted netlist in place of its schematic, beside the schematic itself.

The decks are those that `signoff sim --schematic` writes. Each case runs twice from its own folders, once
with the cells as signoff wrote them and once with lna_core replaced by build/extracted/lna_core.spice, by
the same command under /usr/bin/time, so that both columns, their wall times and their peak memory come
from one method. Further variants find what moves a figure: the schematic with the extracted capacitance
of chosen nets lumped in as capacitors between the schematic's nets (lump:NET), and the extracted netlist
without the capacitors of a net (noc:NET) or with the wiring resistors of a net shorted (nor:NET); noc
and nor alone take every net. Two more measure what would make the extracted runs faster: ngspice's KLU
solver on the extracted netlist (klu), and a capacitance-only extraction in place of the RC one (c).
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slatik.parasitics import couplings, net_of
from slatik.table import simple

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
CAPACITANCE_ONLY = ROOT / "build" / "extracted_c" / "lna_core.spice"
CELL = "lna_core"
CASES = (("sp", "tt"), ("sp", "ss_hot_low"), ("noise", "tt"), ("noise", "ss_hot_low"), ("peak", "tt"),
         ("peak", "ss_hot_low"), ("supply", "tt"), ("enable", "tt"), ("kick", "tt"), ("p1db", "tt"))
VARIANTS = ("schematic", "extracted")
# the variants that find a cause run on the small-signal benches only; those of speed on every bench
VARIANT_BENCHES = ("sp", "noise", "peak", "supply")
VARIANT_KINDS = ("lump", "noc", "nor", "klu", "c")
SPEED_KINDS = ("klu", "c")
SHORT_OHM = 1e-3
# the peak case is the sp bench's deck with a sweep of S21 in both bands in place of its control script
PEAK_FROM = "sp"
PEAK_SWEEP = (0.2e9, 3.0e9, 113)
TIMEOUT = 4 * 3600

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|^Too (few|many) parameters for subcircuit")
_FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(ValueError):
    """A deck that cannot be built, or a run or file that cannot be read."""


@dataclass(frozen=True)
class Usage:
    seconds: float
    megabytes: float


# decks

def _subcircuit(text, name):
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b[^\n]*\n?")
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise StudyError(f"{len(found)} subcircuits named {name}, where one is expected")
    return found[0]


def ports(text, name):
    return _subcircuit(text, name).group(1).split()


def replace_subcircuit(text, name, replacement):
    """text with subcircuit name swapped for the one in replacement, whose ports must be the same."""
    old = _subcircuit(text, name)
    new = _subcircuit(replacement, name)
    if [port.lower() for port in old.group(1).split()] != [port.lower() for port in new.group(1).split()]:
        raise StudyError(f"the ports of {name} differ: {old.group(1).strip()} against {new.group(1).strip()}")
    body = new.group(0)
    if not body.endswith("\n"):
        body += "\n"
    return text[:old.start()] + body + text[old.end():]


def subcircuit_nets(text, name):
    """Lower-case names of the nets inside subcircuit name, ports included."""
    found = _subcircuit(text, name)
    nets = {port.lower() for port in found.group(1).split()}
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x":
            nodes = nodes[:-1]
        elif words[0][0].lower() in "rcl":
            nodes = nodes[:2]
        nets.update(node.lower() for node in nodes)
    return nets


def lumped(text, name, pairs, nets):
    """Subcircuit name with a capacitor for every pair of (net, other): fF that touches one of nets (every
    pair when nets is empty); returns the text, the capacitors' total and that of the pairs left out
    because a net of theirs is not in the schematic."""
    found = _subcircuit(text, name)
    known = subcircuit_nets(text, name)
    chosen = {net.lower() for net in nets}
    for net in chosen:
        if net not in known:
            raise StudyError(f"{name} has no net {net}")
    lines, total, left = [], 0.0, 0.0
    for (first, second), value in sorted(pairs.items()):
        if chosen and not chosen & {first, second}:
            continue
        if first not in known or second not in known:
            left += value
            continue
        lines.append(f"clump{len(lines)} {first} {second} {value:.6g}f")
        total += value
    if not lines:
        raise StudyError(f"no capacitance of {', '.join(sorted(chosen)) or 'any net'} to lump")
    body = found.group(0)
    end = body.lower().rindex(".ends")
    body = body[:end] + "* extracted capacitance, lumped\n" + "\n".join(lines) + "\n" + body[end:]
    return text[:found.start()] + body + text[found.end():], total, left


def without_capacitors(text, nets=()):
    """The extracted netlist without the capacitors that touch nets, or without every capacitor."""
    chosen = {net.lower() for net in nets}
    kept, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 3:
            touched = {net_of(word).lower() for word in words[1:3]}
            if not chosen or chosen & touched:
                dropped += 1
                continue
        kept.append(line)
    if not dropped:
        raise StudyError(f"no capacitor of {', '.join(sorted(chosen)) or 'any net'} to leave out")
    return "\n".join(kept) + "\n"


def shorted(text, nets=()):
    """The extracted netlist with the resistors between pieces of one net (of nets, or of every net) at
    SHORT_OHM; a resistor that ends on another net, such as those that hold floating pieces, stays."""
    chosen = {net.lower() for net in nets}
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) >= 4:
            first, second = (net_of(word).lower() for word in words[1:3])
            if first == second and (not chosen or first in chosen):
                words[3] = f"{SHORT_OHM:g}"
                line = " ".join(words)
                count += 1
        lines.append(line)
    if not count:
        raise StudyError(f"no wiring resistor of {', '.join(sorted(chosen)) or 'any net'} to short")
    return "\n".join(lines) + "\n"


def with_klu(deck):
    """The deck with ngspice's KLU solver chosen after signoff's options."""
    match = re.search(r"(?im)^\.option\b.*$", deck)
    if not match:
        raise StudyError("the deck has no .option line to follow")
    return deck[:match.end()] + "\n.options klu" + deck[match.end():]


def variant_text(name, schematic, extracted, pairs, deck="", capacitance_only=None):
    """(deck, cells.spice, note) of a variant named as on the command line: lump:NET[,NET], noc[:NET],
    nor[:NET], klu or c."""
    kind, _, listed = name.partition(":")
    nets = tuple(net for net in listed.split(",") if net)
    if kind not in VARIANT_KINDS or (kind == "lump" and not listed) or (kind in SPEED_KINDS and listed):
        raise StudyError(f"unknown variant {name}: lump:NET[,NET...], noc[:NET...], nor[:NET...], klu or c")
    if kind == "lump":
        nets = () if listed == "all" else nets
        text, total, left = lumped(schematic, CELL, pairs, nets)
        return deck, text, f"lumped = {total:.4g}\nleft_out = {left:.4g}\n"
    if kind == "klu":
        return with_klu(deck), replace_subcircuit(schematic, CELL, extracted), ""
    if kind == "c":
        if capacitance_only is None:
            raise StudyError(f"no capacitance-only netlist {CAPACITANCE_ONLY}")
        return deck, replace_subcircuit(schematic, CELL, capacitance_only), ""
    core = _subcircuit(extracted, CELL).group(0)
    changed = without_capacitors(core, nets) if kind == "noc" else shorted(core, nets)
    return deck, replace_subcircuit(schematic, CELL, changed), ""


def folder_name(variant):
    return variant.replace(":", "_").replace(",", "")


def peak_deck(deck):
    """The sp deck with a sweep of S21 at each BAND setting in place of its control script."""
    start, stop, points = PEAK_SWEEP
    match = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if not match:
        raise StudyError("the sp deck has no control script")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in (1, 2):
        if band == 2:
            control += ["alterparam band=1", "reset"]
        control += [f"sp lin {points} {start:g} {stop:g} 1", "let s21_db = db(s_2_1)",
                    f"wrdata peak_b{band}.txt s21_db"]
    control.append(".endc")
    return deck[:match.start()] + "\n".join(control) + deck[match.end():]


# reading

def read_figures(text, source="output", required=True):
    """{name: value} of every 'name = number' line, the last of each; a name printed with a value that
    is not a finite number fails, and so does an output with no figure where one is required."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise StudyError(f"{source}: cannot read {name} = {word!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{source}: {name} is {word}")
        found[name] = value
    if required and not found:
        raise StudyError(f"{source} prints no figure")
    return found


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def read_usage(text, source="time log"):
    """Wall time and peak resident memory from the report of /usr/bin/time -v; a run that exited non-zero
    or a report without either figure fails."""
    status = re.search(r"Exit status:\s*(\S+)", text)
    if status and status.group(1) != "0":
        raise StudyError(f"{source}: the run exited with status {status.group(1)}")
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(\S+)", text)
    memory = re.search(r"Maximum resident set size \(kbytes\):\s*(\S+)", text)
    if not wall or not memory:
        raise StudyError(f"{source} gives no {'wall time' if not wall else 'peak memory'}")
    parts = wall.group(1).split(":")
    try:
        if not 2 <= len(parts) <= 3:
            raise ValueError
        seconds = sum(float(part) * 60 ** index for index, part in enumerate(reversed(parts)))
        kilobytes = int(memory.group(1))
    except ValueError:
        raise StudyError(f"{source}: cannot read {wall.group(1)!r} or {memory.group(1)!r}") from None
    return Usage(seconds, kilobytes / 1024)


def read_peak(path):
    """(frequency in GHz, S21 in dB) at the greatest S21 of a wrdata file of columns frequency s21_db."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no sweep {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "s21_db"]:
        raise StudyError(f"{path}: the header is not 'frequency s21_db'")
    points = []
    for words in lines[1:]:
        try:
            if len(words) != 2:
                raise ValueError
            points.append((float(words[0]), float(words[1])))
        except ValueError:
            raise StudyError(f"{path}: cannot read {' '.join(words)!r}") from None
    if len(points) < 3:
        raise StudyError(f"{path} holds {len(points)} points, too few for a peak")
    frequency, gain = max(points, key=lambda point: point[1])
    if frequency in (points[0][0], points[-1][0]):
        raise StudyError(f"{path}: S21 is greatest at the sweep's edge, {frequency / 1e9:g} GHz")
    return frequency / 1e9, gain


# runs

def bench_posts(config=ROOT / CONFIG):
    with open(config, "rb") as stream:
        return {bench["name"]: bench.get("post", "") for bench in tomllib.load(stream).get("bench", [])}


def signoff_decks(folder, cases, jobs):
    """Run signoff sim on the schematic at each corner of cases, unless its decks are newer than the cells,
    the configuration and the benches; {(bench, corner): (deck, cells, spiceinit)}."""
    decks = {}
    corners = {}
    for bench, corner in cases:
        corners.setdefault(corner, set()).add(PEAK_FROM if bench == "peak" else bench)
    with open(ROOT / CONFIG, "rb") as stream:
        sources = [ROOT / bench["deck"] for bench in tomllib.load(stream).get("bench", [])]
    newest = max(path.stat().st_mtime for path in [ROOT / CONFIG, LIMITS, ROOT / "cells" / "lna.spice", *sources])
    for corner, benches in corners.items():
        out = Path(folder) / "signoff" / corner
        files = {bench: (out / "spec" / bench / corner / "run.sp", out / "spec" / bench / corner / "cells.spice",
                         out / "spice" / ".spiceinit") for bench in benches}
        every = [path for paths in files.values() for path in paths]
        if not all(path.is_file() and path.stat().st_mtime > newest for path in every):
            command = ["signoff", "sim", CONFIG, *sorted(benches), "--schematic", "--samples", "0", "--corner",
                       corner, "-j", str(jobs), "--out", str(out)]
            # signoff exits non-zero where a row misses, so only its decks are judged
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (Path(folder) / f"signoff_{corner}.log").write_text(done.stdout + done.stderr)
            for path in every:
                if not path.is_file():
                    raise StudyError(f"{' '.join(command)} left no {path}; see {folder}/signoff_{corner}.log")
        for bench in benches:
            decks[bench, corner] = files[bench]
    return decks


def finished(run, deck, cells):
    """Whether run holds a finished run of this deck and these cells."""
    try:
        return ((run / "run.sp").read_text() == deck and (run / "cells.spice").read_text() == cells
                and "Exit status" in (run / "time.log").read_text())
    except OSError:
        return False


def prepare(folder, cases, jobs, further=(), fresh=False):
    """Folders FOLDER/BENCH/CORNER/VARIANT with run.sp, cells.spice and .spiceinit; returns those to run,
    which are all of them when fresh, or else those without a finished run of the same deck and cells."""
    folder = Path(folder)
    if not EXTRACTED.is_file():
        raise StudyError(f"no extracted netlist {EXTRACTED}; run signoff extract {CONFIG} {CELL}")
    extracted = EXTRACTED.read_text()
    pairs = couplings(EXTRACTED) if any(name.startswith("lump") for name in further) else {}
    capacitance_only = None
    if "c" in further:
        if not CAPACITANCE_ONLY.is_file():
            raise StudyError(f"no capacitance-only netlist {CAPACITANCE_ONLY}")
        capacitance_only = CAPACITANCE_ONLY.read_text()
    decks = signoff_decks(folder, cases, jobs)
    made = []
    for bench, corner in cases:
        deck, cells, spiceinit = decks[PEAK_FROM if bench == "peak" else bench, corner]
        deck_text = deck.read_text()
        if bench == "peak":
            deck_text = peak_deck(deck_text)
        schematic = cells.read_text()
        variants = {"schematic": (deck_text, schematic),
                    "extracted": (deck_text, replace_subcircuit(schematic, CELL, extracted))}
        for name in further:
            if bench not in VARIANT_BENCHES and name.partition(":")[0] not in SPEED_KINDS:
                continue
            *texts, note = variant_text(name, schematic, extracted, pairs, deck_text, capacitance_only)
            variants[folder_name(name)] = tuple(texts)
            if note:
                (folder / f"{folder_name(name)}.txt").write_text(note)
        for variant, (run_deck, text) in variants.items():
            run = folder / bench / corner / variant
            if not fresh and finished(run, run_deck, text):
                continue
            if run.exists():
                shutil.rmtree(run)
            run.mkdir(parents=True)
            (run / "run.sp").write_text(run_deck)
            (run / "cells.spice").write_text(text)
            shutil.copy(spiceinit, run / ".spiceinit")
            made.append(run)
    return made


def run_one(run, post):
    """ngspice on run/run.sp as signoff runs it, under /usr/bin/time, then the bench's post script."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run), PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    for name in ("run.log", "time.log", "post.log"):
        (run / name).unlink(missing_ok=True)
    with open(run / "run.log", "w") as log:
        subprocess.run(["/usr/bin/time", "-v", "-o", "time.log", "stdbuf", "-oL", "ngspice", "-b", "run.sp"],
                       cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if post:
        done = subprocess.run(post, shell=True, cwd=ROOT, env=dict(environment, SIGNOFF_DIR=str(run)),
                              capture_output=True, text=True, timeout=600)
        (run / "post.log").write_text(done.stdout + done.stderr + f"exit = {done.returncode}\n")


def run_all(runs, jobs):
    posts = bench_posts()
    # the longest first, so that the two workers finish together
    slow = {"p1db": 0, "enable": 1, "kick": 2}
    runs = sorted(runs, key=lambda run: (run.name != "extracted", slow.get(run.parent.parent.name, 3)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: run_one(run, posts.get(run.parent.parent.name, "")), runs))


def figures_of(run):
    """Every figure of one run: what ngspice and the post script printed, or the peak of each band."""
    log = run / "run.log"
    if not log.is_file():
        raise StudyError(f"{run} has not run")
    text = log.read_text()
    errors = ngspice_errors(text)
    if errors:
        raise StudyError(f"{run}: ngspice failed: {errors[0]}")
    if run.parent.parent.name == "peak":
        found = {}
        for band in (1, 2):
            frequency, gain = read_peak(run / f"peak_b{band}.txt")
            found[f"peak_b{band}_ghz"], found[f"peak_b{band}_db"] = frequency, gain
        return found
    post = run / "post.log"
    has_post = bool(bench_posts().get(run.parent.parent.name))
    found = read_figures(text, str(log), required=not has_post)
    if has_post:
        if not post.is_file():
            raise StudyError(f"{run}: the post script has not run")
        text = post.read_text()
        if not text.rstrip().endswith("exit = 0"):
            raise StudyError(f"{post}: the post script failed")
        found.update(read_figures(text.rsplit("exit = ", 1)[0], str(post)))
    return found


def usage_of(run):
    path = run / "time.log"
    if not path.is_file():
        raise StudyError(f"{run} has no time log")
    return read_usage(path.read_text(), str(path))


# tables

def limits(path=LIMITS):
    """{figure: [(row, min, max)]} of the spec rows that judge a bench figure at the corners."""
    with open(path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    found = {}
    for row in rows:
        if "samples" in row or "." not in row.get("figure", ""):
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        found.setdefault(row["figure"].split(".", 1)[1], []).append((name, row.get("min"), row.get("max")))
    return found


def verdict(value, judged):
    words = []
    for name, low, high in judged:
        missed = (low is not None and value < low) or (high is not None and value > high)
        words.append(f"{name} {'missed' if missed else 'met'}")
    return ", ".join(words)


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def figure_table(folder, cases, variants=VARIANTS):
    """Rows of bench, corner, figure, each variant's value, the change and the rows that judge it, and the
    failures: a case whose run failed, or whose variants print different figures, gives a row that says so
    and its reason."""
    folder = Path(folder)
    judged = limits()
    rows, failures = [], []
    for bench, corner in cases:
        found, failed = {}, {}
        for variant in variants:
            try:
                found[variant] = figures_of(folder / bench / corner / variant)
            except StudyError as error:
                failed[variant] = str(error)
        names = {tuple(sorted(figures)) for figures in found.values()}
        if not failed and len(names) > 1:
            failed = {variant: f"{bench} at {corner}: the variants print different figures" for variant in variants}
        if failed:
            rows.append([bench, corner, "(failed)", *("failed" if variant in failed else "" for variant in variants),
                         "", ""])
            failures += list(dict.fromkeys(failed.values()))
            continue
        for name in found[variants[0]]:
            values = [found[variant][name] for variant in variants]
            rows.append([bench, corner, name, *map(number, values), f"{values[-1] - values[0]:+.3g}",
                         verdict(values[-1], judged.get(name, []))])
    return simple(["bench", "corner", "figure", *variants, "change", "rows on the last"], rows), failures


def usage_table(folder, cases, variants=VARIANTS):
    """Wall time and peak memory of each variant's run, and its time over the first variant's."""
    folder = Path(folder)
    rows = []
    for bench, corner in cases:
        used = [usage_of(folder / bench / corner / variant) for variant in variants]
        rows.append([bench, corner, *(f"{usage.seconds:.1f}" for usage in used),
                     *(f"{usage.seconds / used[0].seconds:.1f}" for usage in used[1:]),
                     *(f"{usage.megabytes:.0f}" for usage in used)])
    header = ["bench", "corner", *(f"{variant} s" for variant in variants),
              *(f"{variant} / {variants[0]}" for variant in variants[1:]), *(f"{variant} MB" for variant in variants)]
    return simple(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.bench.extracted", description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "layout_study"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--cases", nargs="+", metavar="BENCH:CORNER", help="default: the study's ten")
    parser.add_argument("--variants", nargs="*", default=[], metavar="VARIANT",
                        help="further variants of the sp, noise and peak cases: lump:NET[,NET] or lump:all "
                             "(the schematic with that extracted capacitance), noc[:NET] (the extracted netlist "
                             "without its capacitors), nor[:NET] (with its wiring resistors shorted); and of "
                             "every case: klu (the extracted netlist with ngspice's KLU solver), c (a "
                             "capacitance-only extraction)")
    parser.add_argument("--report", action="store_true", help="only print the tables of an earlier run")
    parser.add_argument("--fresh", action="store_true", help="run again what has run with the same deck")
    args = parser.parse_args(argv)

    cases = CASES
    if args.cases:
        cases = []
        for text in args.cases:
            bench, _, corner = text.partition(":")
            if not corner or bench not in {case[0] for case in CASES}:
                parser.error(f"'{text}' is not BENCH:CORNER of the benches {sorted({case[0] for case in CASES})}")
            cases.append((bench, corner))
    if not 1 <= args.jobs <= 2:
        parser.error("at most two runs at a time")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not args.report:
            runs = prepare(folder, cases, args.jobs, args.variants, args.fresh)
            run_all(runs, args.jobs)
        table, failures = figure_table(folder, cases)
        print(table)
        print()
        print(usage_table(folder, cases))
        causes = [name for name in args.variants if name.partition(":")[0] not in SPEED_KINDS]
        speeds = [name for name in args.variants if name.partition(":")[0] in SPEED_KINDS]
        further = [case for case in cases if case[0] in VARIANT_BENCHES]
        for names, chosen in ((causes, further), (speeds, cases)):
            if names and chosen:
                variants = ("schematic", *map(folder_name, names), "extracted")
                table, more = figure_table(folder, chosen, variants)
                print()
                print(table)
                failures += more
        if speeds:
            print()
            print(usage_table(folder, cases, ("schematic", "extracted", *map(folder_name, speeds))))
        for failure in dict.fromkeys(failures):
            print(f"extracted: {failure}", file=sys.stderr)
        if failures:
            return 1
    except (StudyError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

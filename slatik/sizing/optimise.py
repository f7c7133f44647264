"""Corner optimiser: Optuna's TPE over the LNA's sizes, each trial simulated at the study's corners.

A trial's figure is the worst over its corners, and a trial that misses a binding row, or the
saturation margin, at any corner is infeasible. Trials are asked in batches and told in the order
they were asked, so a study with the same seed and budget repeats exactly, however the runs finish.
"""
import argparse
import math
import re
import sys
import tomllib
import warnings
from dataclasses import dataclass, replace
from pathlib import Path

from slatik.check import saturation
from slatik.netlist import NetlistError, read_text, resistor_units
from slatik.sizing import runner
from slatik.sizing.point import PREFIX, PointError, circuit, corners, read_printed

ROOT = Path(__file__).resolve().parents[2]
GRID_UM = 0.005
HEADER = "* sizes of"


class SizingError(ValueError):
    """A study, knob or schematic that cannot be read, or a trial that cannot be judged."""


# settings

@dataclass(frozen=True)
class Target:
    instance: str
    param: str
    factor: float = 1.0


@dataclass(frozen=True)
class Knob:
    name: str
    kind: str
    low: float
    high: float
    targets: tuple
    step: float | None = None

    def distribution(self):
        import optuna
        if self.kind == "int":
            return optuna.distributions.IntDistribution(int(self.low), int(self.high), step=int(self.step or 1))
        return optuna.distributions.FloatDistribution(self.low, self.high, step=self.step)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    scale: float
    # the corners at which the row holds; every corner where None
    corners: tuple | None = None

    def violation(self, value):
        """How far a value lies outside the row, in units of the row's scale; negative inside."""
        excess = self.limit - value if self.sense == "min" else value - self.limit
        return excess / self.scale


@dataclass(frozen=True)
class Settings:
    name: str
    path: Path
    schematic: Path
    bench: Path
    limits: Path
    corners: tuple
    trials: int
    batch: int
    seed: int
    workers: int
    timeout: float
    startup: int
    knobs: tuple
    pareto: bool = False


def _path(value, base):
    path = Path(value)
    return path if path.is_absolute() else base / path


def _knob(entry, source):
    try:
        targets = tuple(Target(target["instance"], target["param"], float(target.get("factor", 1.0)))
                        for target in entry["set"])
        knob = Knob(entry["name"], entry["kind"], float(entry["low"]), float(entry["high"]), targets,
                    float(entry["step"]) if "step" in entry else None)
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{source}: knob {entry.get('name', entry)!r} cannot be read ({error})") from None
    if knob.kind not in ("int", "float"):
        raise SizingError(f"{source}: knob {knob.name} is of kind {knob.kind!r}, not int or float")
    if not knob.low < knob.high:
        raise SizingError(f"{source}: knob {knob.name} has low {knob.low:g} not below high {knob.high:g}")
    if not targets:
        raise SizingError(f"{source}: knob {knob.name} sets nothing")
    return knob


def load(path, root=ROOT):
    """A study's settings; paths in it are taken from the project's root."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no study settings {path}")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        knob_file = _path(data["knobs"], root)
        if not knob_file.is_file():
            raise SizingError(f"{path}: no knob file {knob_file}")
        with open(knob_file, "rb") as stream:
            knobs = tuple(_knob(entry, knob_file) for entry in tomllib.load(stream).get("knob", []))
        settings = Settings(
            data["name"], path, _path(data["schematic"], root), _path(data["bench"], root), _path(data["limits"], root),
            tuple(data["corners"]), int(data["trials"]), int(data["batch"]), int(data["seed"]), int(data["workers"]),
            float(data["timeout"]), int(data.get("startup", 10)), knobs, bool(data.get("pareto", False)))
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    except KeyError as error:
        raise SizingError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path}: {error}") from None
    if not knobs:
        raise SizingError(f"{knob_file} holds no knob")
    names = [knob.name for knob in knobs]
    if len(set(names)) != len(names):
        raise SizingError(f"{knob_file} names a knob twice")
    if settings.trials < 1 or settings.batch < 1 or settings.workers < 1 or not settings.corners:
        raise SizingError(f"{path}: trials, batch, workers and corners must each be at least one")
    return settings


# the schematic's sizes

def _instance_line(lines, instance):
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise SizingError(f"the schematic holds instance {instance} {len(found)} times")
    return found[0]


@dataclass(frozen=True)
class Group:
    """The lines that a target sets: one instance, or every unit of a resistor held as units. A knob sees the
    units as the one resistor that they stand for, so share is the count where the units divide the target's
    parameter (l in series, w in parallel) and 1 where each unit carries it whole."""
    lines: tuple
    share: int = 1


def _subcircuit_of(lines, index):
    """The name of the .subckt block that holds a line."""
    for number in range(index, -1, -1):
        words = lines[number].split()
        if words and words[0].lower() == ".ends" and number != index:
            break
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            return words[1]
    raise SizingError(f"line {index + 1} of the schematic lies in no .subckt")


def group(text, instance, param):
    """The lines of an instance, or of the units instance_1 to instance_N of a resistor, and their share."""
    lines = text.splitlines()
    pattern = re.compile(re.escape(instance.lower()) + r"(?:_\d+)?")
    found = [index for index, line in enumerate(lines) if line.split() and pattern.fullmatch(line.split()[0].lower())]
    exact = [index for index in found if lines[index].split()[0].lower() == instance.lower()]
    if found == exact:
        return Group((_instance_line(lines, instance),))
    holders = {_subcircuit_of(lines, index) for index in found}
    if len(holders) != 1:
        raise SizingError(f"the units of {instance} lie in subcircuits {', '.join(sorted(holders))}")
    try:
        units = resistor_units(read_text(text, holders.pop(), "the schematic"), instance)
    except NetlistError as error:
        raise SizingError(str(error)) from None
    if param not in ("w", "l"):
        raise SizingError(f"{instance} is held as units, of which a knob sets only w or l, not {param}")
    order = [_instance_line(lines, unit.name) for unit in units.instances]
    divided = (param == "l" and units.join == "series") or (param == "w" and units.join == "parallel")
    return Group(tuple(order), units.count if divided else 1)


def read_param(text, instance, param):
    lines = text.splitlines()
    line = lines[_instance_line(lines, instance)]
    match = re.search(rf"\s{re.escape(param)}=(\S+)", line, re.IGNORECASE)
    if not match:
        raise SizingError(f"instance {instance} has no {param}")
    return match.group(1)


def _number(text, param):
    if param == "ng":
        if not re.fullmatch(r"\d+", text):
            raise SizingError(f"cannot read ng={text}")
        return float(text)
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)u", text, re.IGNORECASE)
    if not match:
        raise SizingError(f"cannot read the length {text!r}, which is not written in um")
    return float(match.group(1))


def read_target(text, target):
    """A target's value in the schematic and the grid of it: a resistor held as units reads as the one that
    they stand for, so that l of four units in series is the sum of theirs."""
    found = group(text, target.instance, target.param)
    lines = text.splitlines()
    values = [_number(read_param(text, lines[index].split()[0], target.param), target.param) for index in found.lines]
    if len(set(values)) != 1:
        raise SizingError(f"the units of {target.instance} differ in {target.param}")
    return values[0] * found.share, found.share


def start(text, knob):
    """The knob's value in the schematic, from its first target. Every other target must agree with it within
    0.1 % and the rounding of both to the grid."""
    read = [read_target(text, target) for target in knob.targets]
    first = read[0][0] / knob.targets[0].factor
    for target, (value, share) in zip(knob.targets, read):
        expected = first * target.factor
        grid = 0 if target.param == "ng" else \
            GRID_UM * (share + read[0][1] * target.factor / knob.targets[0].factor) / 2
        if abs(value - expected) > 1e-3 * abs(expected) + grid:
            raise SizingError(f"knob {knob.name}: {target.instance} {target.param} gives {value / target.factor:g}, "
                              f"its first target {first:g}")
    if knob.kind == "int":
        if first != round(first):
            raise SizingError(f"knob {knob.name} reads {first:g}, not a whole number")
        return int(round(first))
    return first


def written(value, target, share=1):
    """The text of a target's parameter at the knob's value, on each of share units that divide it."""
    if target.param == "ng":
        return str(int(round(value * target.factor)))
    length = round(value * target.factor / share / GRID_UM) * GRID_UM
    if length <= 0:
        raise SizingError(f"{target.instance} {target.param} would be {length:g} um")
    return f"{length:.3f}".rstrip("0").rstrip(".") + "u"


def apply(text, knobs, values):
    """The schematic with each knob's targets set, on every unit of a resistor held as units; a knob at its
    schematic value keeps the text as written."""
    lines = text.splitlines()
    for knob in knobs:
        value = values[knob.name]
        keep = value == start(text, knob)
        for target in knob.targets:
            found = group(text, target.instance, target.param)
            if keep:
                continue
            for index in found.lines:
                line, count = re.subn(rf"(\s{re.escape(target.param)}=)\S+", lambda match: match.group(1)
                                      + written(value, target, found.share), lines[index], flags=re.IGNORECASE)
                if count != 1:
                    raise SizingError(f"instance {lines[index].split()[0]} has {count} {target.param}")
                lines[index] = line
    return "\n".join(lines) + "\n"


def mark(text, study, trial, knobs):
    """The schematic with a comment naming the tool, study and trial that wrote its sizes, replacing any older one."""
    lines = [line for line in text.splitlines() if not line.startswith(HEADER)]
    instances = sorted({target.instance for knob in knobs for target in knob.targets})
    note = (f"{HEADER} {' '.join(instances)} were written by slatik.sizing.optimise from study {study}, "
            f"trial {trial}")
    return "\n".join([lines[0], note, *lines[1:]]) + "\n"


# the LNA's rows at a corner

# row in the limits: the figure this deck prints, and the scale of a violation
ROWS = {
    "s21_b1": ("s21_b1_db", 1.0), "s21_b2": ("s21_b2_db", 1.0),
    "s11_b1": ("s11_b1_db", 1.0), "s11_b2": ("s11_b2_db", 1.0),
    "nf_b1": ("nf_b1_db", 0.5), "nf_b2": ("nf_b2_db", 0.5),
    "i_on": ("i_on_ma", 0.5), "stability": ("mu_min", 0.1),
}
OBJECTIVE = ("nf_b1_db", "nf_b2_db")
MARGIN = "margin_mv"
BANDS = {0: (1.80e9, 1.88e9), 1: (2.40e9, 2.48e9)}
I_ON_VDD = 1.2
# the sp bench's reference draws this from vbb beside the IBIAS current
REFERENCE_A = 20e-6


def rows(limits):
    """The binding rows that a trial is held to, with their limits as the specification gives them."""
    if not Path(limits).is_file():
        raise SizingError(f"no limits {limits}")
    with open(limits, "rb") as stream:
        specs = {entry["name"]: entry for entry in tomllib.load(stream).get("spec", [])}
    found = []
    for name, (figure, scale) in ROWS.items():
        if name not in specs:
            raise SizingError(f"{limits} has no row {name}")
        entry = specs[name]
        if ("min" in entry) == ("max" in entry):
            raise SizingError(f"{limits}: row {name} has neither or both of min and max")
        sense = "min" if "min" in entry else "max"
        found.append(Row(name, figure, sense, float(entry[sense]), scale))
    found.append(Row("saturation_margin", MARGIN, "min", saturation.LIMIT_V * 1e3, 10.0))
    # the project's own: at tt the peak of S21 lies inside each band
    for band in (1, 2):
        found.append(Row(f"peak_b{band}", f"peak_b{band}", "max", 1.0, 0.25, ("tt",)))
    return tuple(found)


def control():
    lines = ["set num_threads=1"]
    for band, (low, high) in BANDS.items():
        tag = f"b{band + 1}"
        lines += [f"alterparam band={band}", "reset", "op", *saturation.control(band + 1, PREFIX),
                  f"sp lin 3 {low:g} {high:g} 1",
                  "let kelvin = $temp + 273.15",
                  f"let s21_{tag}_db = vecmin(db(s_2_1))",
                  f"let s11_{tag}_db = vecmax(db(s_1_1))",
                  f"let nf_{tag}_db = vecmax(10 * log10(1 + (10^(real(NF) / 10) - 1) * kelvin / 290))",
                  f"let s21_low_{tag}_db = db(s_2_1[0])",
                  f"let s21_centre_{tag}_db = db(s_2_1[1])",
                  f"let s21_high_{tag}_db = db(s_2_1[2])",
                  f"print s21_{tag}_db s11_{tag}_db nf_{tag}_db s21_low_{tag}_db s21_centre_{tag}_db s21_high_{tag}_db",
                  "sp dec 20 0.1e9 10e9 1",
                  "let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1",
                  "let conj11 = real(s_1_1) - j(imag(s_1_1))",
                  "let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj11) + mag(s_1_2 * s_2_1))",
                  f"let mu_{tag} = vecmin(mu)",
                  f"print mu_{tag}"]
    lines.append(f"alterparam vdd={I_ON_VDD:g}")
    for band in BANDS:
        lines += [f"alterparam band={band}", "reset", "op",
                  f"let i_on_b{band + 1}_ma = (-i(vdd) - i(vbb) - {REFERENCE_A:g}) * 1e3",
                  f"print i_on_b{band + 1}_ma"]
    return lines


def deck(corner, schematic, bench):
    """The sp bench's circuit at a corner, with the trial's schematic and a control block of the optimiser's own."""
    if not Path(bench).is_file():
        raise SizingError(f"no bench {bench}")
    try:
        title, body = circuit(bench)
    except PointError as error:
        raise SizingError(str(error)) from None
    return (f"{title} at {corner.name}, for the corner optimiser\n{corner.header()}"
            f".include {Path(schematic).resolve()}\n{body}\n.control\n" + "\n".join(control()) + "\n.endc\n.end\n")


# a parabola with no maximum has its peak outside the band; this stands for it
NO_PEAK = 4.0


def peak_offset(low, centre, high):
    """Where the parabola through S21 at the band's edges and centre peaks, in half-bands from the centre."""
    curvature = low - 2 * centre + high
    if curvature >= 0:
        return NO_PEAK
    return abs(0.5 * (low - high) / curvature)


def figures(output):
    """A corner's figures from the deck's printed output; a missing or garbled value fails."""
    names = [f"{kind}_b{band}_db" for band in (1, 2)
             for kind in ("s21", "s11", "nf", "s21_low", "s21_centre", "s21_high")]
    names += ["mu_b1", "mu_b2", "i_on_b1_ma", "i_on_b2_ma"]
    try:
        values = read_printed(output, names)
        margins = saturation.read(output, [band + 1 for band in BANDS])
    except PointError as error:
        raise SizingError(str(error)) from None
    found = {name: values[name] for name in names if not name.startswith(("mu_", "i_on_", "s21_low", "s21_centre",
                                                                         "s21_high"))}
    for band in (1, 2):
        found[f"peak_b{band}"] = peak_offset(*(values[f"s21_{point}_b{band}_db"] for point in ("low", "centre", "high")))
    found["mu_min"] = min(values["mu_b1"], values["mu_b2"])
    found["i_on_ma"] = max(values["i_on_b1_ma"], values["i_on_b2_ma"])
    least = saturation.least(margins)
    found[MARGIN] = least.volts * 1e3
    found["margin_device"] = f"{least.device} b{least.band}"
    return found


# judging a trial

def worst(values, sense):
    """The worst of several values of a row: the least for a lower bound, the greatest for an upper one."""
    values = list(values)
    if not values:
        raise SizingError("no value to judge")
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise SizingError(f"cannot judge {values!r}")
    return min(values) if sense == "min" else max(values)


@dataclass(frozen=True)
class Verdict:
    objective: float
    constraints: tuple
    worst: dict

    @property
    def feasible(self):
        return all(value <= 0 for value in self.constraints)


def judge(by_corner, row_list, objective=OBJECTIVE):
    """The worst objective over corners and the worst violation of each row; by_corner maps corner to figures."""
    if not by_corner:
        raise SizingError("no corner to judge")
    worst_of = {}
    constraints = []
    for row in row_list:
        judged = [figures for corner, figures in by_corner.items() if row.corners is None or corner in row.corners]
        if not judged:
            raise SizingError(f"row {row.name} holds at {', '.join(row.corners)}, which the trial did not run")
        value = worst((figures[row.figure] for figures in judged), row.sense)
        worst_of[row.figure] = value
        constraints.append(row.violation(value))
    goal = worst((figures[name] for figures in by_corner.values() for name in objective), "max")
    return Verdict(goal, tuple(constraints), worst_of)


class Lna:
    """The LNA as the optimiser's problem: one deck a corner, built from the sp bench with the trial's schematic."""

    objective = OBJECTIVE
    # the figure that a study of two objectives trades against the objective, and its sense
    trade = (MARGIN, "max")

    def __init__(self, settings):
        self.settings = settings
        self.rows = rows(settings.limits)
        known = corners(settings.limits)
        missing = [name for name in settings.corners if name not in known]
        if missing:
            raise SizingError(f"{settings.limits} has no corner {', '.join(missing)}")
        self.known = known
        self.corners = [known[name] for name in settings.corners]
        if not settings.schematic.is_file():
            raise SizingError(f"no schematic {settings.schematic}")
        if not settings.bench.is_file():
            raise SizingError(f"no bench {settings.bench}")
        try:
            saturation.verify(settings.schematic)
        except PointError as error:
            raise SizingError(str(error)) from None
        self.text = settings.schematic.read_text()
        self.start = {knob.name: start(self.text, knob) for knob in settings.knobs}

    def jobs(self, key, values, folder, corner_names=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        schematic = folder / "lna.spice"
        schematic.write_text(apply(self.text, self.settings.knobs, values))
        chosen = self.corners if corner_names is None else [self.known[name] for name in corner_names]
        return [runner.Job((key, corner.name), folder / corner.name, deck(corner, schematic, self.settings.bench),
                           "trial.sp") for corner in chosen]

    def read(self, results):
        by_corner = {}
        for result in results:
            if not result.ok:
                raise SizingError(result.error)
            by_corner[result.key[1]] = figures(result.output)
        return by_corner


# the study

def violations(trial):
    """The trial's violation of each row by name; a trial that holds none fails an unnamed row."""
    return trial.user_attrs.get("violations") or {"": math.inf}


def objective_of(trial):
    return trial.user_attrs.get("objective", math.inf)


def feasible(trial, besides=()):
    """Whether the trial holds every row, or every row but those named in besides."""
    return all(value <= 0 for name, value in violations(trial).items() if name not in besides)


def _sampler(settings):
    import optuna
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    return optuna.samplers.TPESampler(seed=settings.seed, multivariate=True, n_startup_trials=settings.startup)


def open_study(settings, storage):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    directions = ["minimize", "maximize"] if settings.pareto else ["minimize"]
    return optuna.create_study(study_name=settings.name, storage=storage, sampler=_sampler(settings),
                               directions=directions, load_if_exists=True)


def storage_url(folder, storage=None):
    return storage or f"sqlite:///{(Path(folder) / 'study.db').resolve()}"


def finished(study):
    import optuna
    states = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state in states]


def objective_rows(problem):
    return tuple(row.name for row in problem.rows if row.figure in problem.objective)


def progress(study, total, besides=()):
    import optuna
    done = finished(study)
    met = [trial for trial in done if trial.state == optuna.trial.TrialState.COMPLETE and feasible(trial)]
    failed = sum(trial.state == optuna.trial.TrialState.FAIL for trial in done)
    line = f"trials {len(done)}/{total}, feasible {len(met)}, failed {failed}"
    best = chosen(study, besides)
    if best is not None:
        worst_of = best.user_attrs["worst"]
        figures_text = ", ".join(f"{name} {value:.2f}" for name, value in worst_of.items())
        label = ("best" if feasible(best) else "best holding the other rows" if feasible(best, besides)
                 else "least violation")
        line += f"; {label}: trial {best.number}, worst {figures_text}"
    return line


def chosen(study, objective_rows=()):
    """The feasible trial with the least objective. With none feasible, the least objective of the trials that
    hold every row but the objective's own, so that a constraint is never traded for the objective, and with
    none of those either, the trial with the least violation."""
    import optuna
    complete = [trial for trial in study.get_trials(deepcopy=False)
                if trial.state == optuna.trial.TrialState.COMPLETE]
    if not complete:
        return None
    for besides in ((), tuple(objective_rows)):
        met = [trial for trial in complete if feasible(trial, besides)]
        if met:
            return min(met, key=lambda trial: (objective_of(trial), trial.number))
    return min(complete, key=lambda trial: (sum(max(value, 0) for value in violations(trial).values()),
                                            trial.number))


def optimise(settings, problem, folder, storage=None, trials=None, report=print):
    """Runs the study to its budget of trials; returns the study. problem gives jobs(key, values, folder) and read."""
    import optuna
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    study = open_study(settings, storage_url(folder, storage))
    total = trials if trials is not None else settings.trials
    distributions = {knob.name: knob.distribution() for knob in settings.knobs}
    if not study.get_trials(deepcopy=False):
        study.enqueue_trial(dict(problem.start))
    while len(finished(study)) < total:
        count = min(settings.batch, total - len(finished(study)))
        asked = [study.ask(distributions) for _ in range(count)]
        jobs = {}
        for trial in asked:
            try:
                jobs[trial.number] = problem.jobs(trial.number, trial.params, folder / f"trial_{trial.number}")
            except SizingError as error:
                jobs[trial.number] = error
        flat = [job for group in jobs.values() if not isinstance(group, SizingError) for job in group]
        results = runner.run(flat, settings.workers, settings.timeout)
        for trial in asked:
            group = jobs[trial.number]
            try:
                if isinstance(group, SizingError):
                    raise group
                by_corner = problem.read([result for result in results if result.key[0] == trial.number])
                verdict = judge(by_corner, problem.rows, problem.objective)
            except SizingError as error:
                trial.set_user_attr("error", str(error))
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                report(f"trial {trial.number} failed: {error}")
                continue
            trial.set_user_attr("figures", by_corner)
            trial.set_user_attr("worst", verdict.worst)
            trial.set_user_attr("objective", verdict.objective)
            trial.set_user_attr("violations", {row.name: value for row, value in zip(problem.rows, verdict.constraints)})
            values = verdict.objective
            kept = zip(problem.rows, verdict.constraints)
            if settings.pareto:
                # the two objectives leave their own rows out of the constraints
                traded = set(problem.objective) | {problem.trade[0]}
                kept = [(row, violation) for row, violation in kept if row.figure not in traded]
                values = (verdict.objective, verdict.worst[problem.trade[0]])
            for row, violation in kept:
                trial.set_constraint(row.name, violation)
            study.tell(trial, values)
        report(progress(study, total, objective_rows(problem)))
    return study


# reports

def figure_table(by_corner, row_list):
    corners_seen = list(by_corner)
    lines = ["figure" + "".join(f"{name:>14}" for name in corners_seen) + "      worst  limit"]
    for row in row_list:
        held = [corner for corner in corners_seen if row.corners is None or corner in row.corners]
        values = [by_corner[corner][row.figure] for corner in held]
        mark_text = "" if row.violation(worst(values, row.sense)) <= 0 else "  miss"
        cells = "".join(f"{by_corner[corner][row.figure]:14.3f}" if corner in held else f"{'':14}"
                        for corner in corners_seen)
        lines.append(f"{row.figure:<12}{cells}{worst(values, row.sense):11.3f}  {row.sense} {row.limit:g}{mark_text}")
    if all("margin_device" in by_corner[corner] for corner in corners_seen):
        lines.append(f"{'least at':<12}" + "".join(f"{by_corner[corner]['margin_device']:>14}"
                                                   for corner in corners_seen))
    return "\n".join(lines)


def front(study, problem):
    """The trials that hold every row but the two objectives' and that no other such trial betters in both."""
    import optuna
    figure, sense = problem.trade
    sign = 1 if sense == "max" else -1
    traded = set(problem.objective) | {figure}
    besides = tuple(row.name for row in problem.rows if row.figure in traded)
    kept = [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE
            and feasible(trial, besides)]

    def score(trial):
        return trial.user_attrs["objective"], sign * trial.user_attrs["worst"][figure]

    def beaten(trial):
        nf, trade = score(trial)
        return any(other_nf <= nf and other_trade >= trade and (other_nf, other_trade) != (nf, trade)
                   for other_nf, other_trade in map(score, kept))
    return sorted((trial for trial in kept if not beaten(trial)), key=lambda trial: score(trial)[1])


def front_table(study, problem):
    figure = problem.trade[0]
    lines = [f"front: {' / '.join(problem.objective)} worst against {figure} worst, rows other than these held",
             "trial   objective   " + figure]
    for trial in front(study, problem):
        lines.append(f"{trial.number:5d} {trial.user_attrs['objective']:11.3f} {trial.user_attrs['worst'][figure]:11.2f}")
    return "\n".join(lines)


def evaluate(settings, problem, values, folder, corner_names=None):
    jobs = problem.jobs("point", values, folder, corner_names)
    return problem.read(runner.run(jobs, settings.workers, settings.timeout))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slatik.sizing.optimise",
                                     description="the LNA's sizes from Optuna over the locked corners")
    parser.add_argument("action", choices=("run", "report", "write"))
    parser.add_argument("settings", type=Path)
    parser.add_argument("--folder", type=Path, required=True, help="the study's run folder")
    parser.add_argument("--storage", help="a database URL for a study that several machines share")
    parser.add_argument("--trials", type=int, help="a smaller budget than the settings give, for a smoke run")
    parser.add_argument("--schematic", type=Path, help="where write puts the chosen point")
    parser.add_argument("--workers", type=int, help="ngspice runs at once; the trials do not depend on it")
    args = parser.parse_args(argv)

    try:
        settings = load(args.settings)
        if args.workers is not None:
            settings = replace(settings, workers=args.workers)
        problem = Lna(settings)
        if args.action == "run":
            study = optimise(settings, problem, args.folder, args.storage, args.trials)
            if chosen(study, objective_rows(problem)) is None:
                raise SizingError("no trial of the study completed")
            return 0
        study = open_study(settings, storage_url(args.folder, args.storage))
        best = chosen(study, objective_rows(problem))
        if best is None:
            raise SizingError(f"study {settings.name} in {args.folder} has no completed trial")
        if args.action == "report":
            print(progress(study, len(finished(study)), objective_rows(problem)))
            print("knobs: " + ", ".join(f"{name} {value:g}" for name, value in best.params.items()))
            runs = len(settings.corners)
            for label, besides in (("feasible", ()), ("holding every row but the objective's", objective_rows(problem))):
                first = [trial for trial in finished(study) if feasible(trial, besides)]
                print(f"first {label}: " + (f"trial {first[0].number}, after {(first[0].number + 1) * runs} "
                                            "ngspice runs" if first else "none"))
            by_corner = evaluate(settings, problem, best.params, args.folder / "chosen", list(problem.known))
            if settings.pareto:
                print(front_table(study, problem))
            print(f"trial {best.number} at every locked corner:")
            print(figure_table(by_corner, problem.rows))
            return 0
        target = args.schematic or settings.schematic
        text = apply(problem.text, settings.knobs, best.params)
        Path(target).write_text(mark(text, settings.name, best.number, settings.knobs))
        print(f"wrote trial {best.number} of study {settings.name} into {target}")
        return 0
    except SizingError as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

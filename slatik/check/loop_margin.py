"""Phase margin of the LNA's low-frequency loop, broken at Z and at the servo's output.

Each break splits a node into the side that its drivers see (a) and the moved terminals (b). A
series voltage source Vs, DC 0, sets v(b) - v(a), and a shunt current source Is, DC 0, drives
current into a. Both carry AC 0 except in their own run, so the loop is closed in every run.

Seen from the break, the rest of the circuit is a two-port with i_a = y_aa v_a + y_ab v_b and
i_b = y_ba v_a + y_bb v_b, the currents flowing into the circuit. Joining a and b gives the
node admittance S = y_aa + y_ab + y_ba + y_bb, whose zeros are the closed-loop poles. Two runs
are made at every frequency:

- voltage run, Vs = 1 and Is = 0: the voltage v at a
- current run, Is = 1 and Vs = 0: the current i that flows from a through Vs into b

Solving the four equations of the two runs for the y parameters gives

    T = (y_ab - y_ba) / (y_aa + y_bb + 2 y_ba) = -(v + i) / (1 + v + i)

so that 1 + T = S / (y_aa + y_bb + 2 y_ba) = 1 / (1 + v + i). This is the double-injection
loop gain of Tian et al., "Striving for small-signal stability" (IEEE Circuits and Devices
Magazine, 2001), which equals Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2). T is taken here as the
return ratio, the negative of the loop gain in Tian's sign, so T = -1 is the edge of stability.
Where one controlled source closes the loop, the two sides of any break are joined only through
that source once a and b are grounded, so y_ba and the determinant of the rest do not depend on
it, and T is the source's return ratio at every break, bilateral points included.

A break whose |T| stays above 1 over the whole sweep below 100 MHz has no crossing there, as at Z,
where the servo's gain hands over to the gyrator's before either falls to 1. Its margin is then taken
from the least return difference m = |1 + T| below 100 MHz: the curve of T keeps at least m from -1,
so a crossing anywhere on it would have a margin of at least 2 asin(m / 2), and that bound is the
break's margin.

While FAST is high, the fast start's transmission gates hold the gates of M4 and M10 at their bias lines, so
the gyrator is open and the servo drives Z alone. The fast mode measures that state in its own copy of the
schematic, in which the gates of those devices are moved to nets held at the supply and at ground. It breaks
the loop only at the servo's output, where the one moved terminal is M6's gate, so T is M6's return ratio.
At Z the moved terminals carry both the servo's sense and M3's coupling. With the gyrator open, T at Z falls
close to zero near the servo's crossing and turns by 180 degrees there, which is a pole and a zero of T lying
next to the closed loop's least-damped pair. Its crossing then does not show that pair: at tt and BAND high
the Z break gives 48 degrees, while the servo break gives 15 degrees, and Z rings after a current step with
the servo break's frequency and damping.
"""
import argparse
import cmath
import fnmatch
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slatik.bench.waveform import WaveformError, read_columns
from slatik.netlist import NetlistError, net_at, subcircuit_at
from slatik.ngspice import NgspiceError, batch
from slatik.sizing.point import LIMITS, SCHEMATIC, PointError, corners

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "lna_sp.sp"
PENDING_ROW = "check:loop_margin"
FAST_ROW = "check:fast_start_loop"
INSTANCE = "xdut"
TOP = "lna"
SWEEP = "dec 40 1e3 100e6"
LIMIT_HZ = 100e6
MINIMUM_DEG = 45.0
TIMEOUT = 300
# the enable row's 1 dB is 10.9 % of the amplitude
SETTLED = 1 - 10 ** (-1 / 20)


class LoopError(Exception):
    """The loop cannot be measured."""


@dataclass(frozen=True)
class Break:
    name: str
    subckt: str
    node: str
    terminals: tuple
    # the instance path from the benches' instance down to subckt, empty where subckt is the one instantiated
    path: str = ""

    @property
    def moved(self):
        return f"loop_{self.name}"


# the moved terminals are (instance, pin) with the pin counted from 1
BREAKS = (
    Break("z", "lna_core", "Z", (("xc3", 1), ("xrzs", 1)), "xcore"),
    Break("servo", "lna_core", "VG6", (("xm6", 2),), "xcore"),
)
FAST_BREAKS = tuple(item for item in BREAKS if item.name == "servo")

# BAND low is b1 and BAND high b2, as in the specification's rows
BANDS = (("b1", 0), ("b2", 1))

MODES = ("normal", "fast")
ROWS = {"normal": PENDING_ROW, "fast": FAST_ROW}


@dataclass(frozen=True)
class Hold:
    subckt: str
    on: str
    off: str
    supply: str
    ground: str
    devices: tuple


# the fast start's transmission gates: an nmos gated by FAST across the same two nets as a pmos gated by FASTB
HOLD = Hold("lna", "FAST", "FASTB", "VDD", "VSS", ("xmf4", "xmf4p", "xmf10", "xmf10p"))

# pins of each element type, where the type fixes them
PINS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "g": 4, "e": 4, "m": 4, "q": 3}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def _nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return len(plain) - 1
    if kind not in PINS:
        raise LoopError(f"cannot move a pin of {words[0]}, an element of type {kind}")
    return PINS[kind]


def break_schematic(text, breaks=BREAKS):
    """The netlist with each break's sources inserted and its terminals moved to its own node."""
    lines = _logical_lines(text)
    for item in breaks:
        start, end = _subckt_body(lines, item.subckt, f"break {item.name}")
        for instance, pin in item.terminals:
            found = [number for number in range(start + 1, end)
                     if lines[number].split() and lines[number].split()[0].lower() == instance.lower()]
            if not found:
                raise LoopError(f"break {item.name}: subckt {item.subckt} has no instance {instance}")
            if len(found) > 1:
                raise LoopError(f"break {item.name}: subckt {item.subckt} holds instance {instance} {len(found)} times")
            words = lines[found[0]].split()
            if not 1 <= pin <= _nodes(words):
                raise LoopError(f"break {item.name}: instance {instance} has no pin {pin}")
            if words[pin].lower() != item.node.lower():
                raise LoopError(f"break {item.name}: pin {pin} of instance {instance} is on {words[pin]}, "
                                f"not on {item.node}")
            words[pin] = item.moved
            lines[found[0]] = " ".join(words)

        sources = [f"vloop_{item.name} {item.moved} {item.node} dc 0 ac 0",
                   f"iloop_{item.name} 0 {item.node} dc 0 ac 0"]
        lines[end:end] = sources
    return "\n".join(lines) + "\n"


def _subckt_body(lines, subckt, what):
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if start is None and head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = number
        elif start is not None and head == ".ends":
            end = number
            break
    if start is None:
        raise LoopError(f"{what}: no subckt {subckt}")
    if end is None:
        raise LoopError(f"{what}: subckt {subckt} has no .ends")
    return start, end


def _mos(words):
    """Drain, gate, source and polarity of a kit mosfet instance, or None for any other line."""
    if words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5:
        return None
    model = plain[-1].lower()
    polarity = "n" if model.endswith("nmos") else "p" if model.endswith("pmos") else None
    if polarity is None:
        return None
    return plain[0], plain[1], plain[2], polarity


def _subckt_ports(lines, start):
    return [word for word in lines[start].split()[2:] if "=" not in word]


def hold_fast(text, hold=HOLD):
    """The netlist with the fast start's transmission gates held on: the gates on FAST move to a net held
    at the supply, those on FASTB to a net held at ground. FAST is followed from hold's subckt through every
    instance of a subckt that it reaches, by the port that it joins there."""
    what = f"fast hold on {hold.on}"
    lines = _logical_lines(text)
    high, low = f"hold_{hold.on.lower()}", f"hold_{hold.off.lower()}"
    moves, holds = {}, {}
    # each visit is a subckt with its own names of the four nets, None where a net does not reach it
    queue = [(hold.subckt, (hold.on, hold.off, hold.supply, hold.ground))]
    seen = set()
    while queue:
        subckt, names = queue.pop(0)
        key = (subckt.lower(), tuple(name and name.lower() for name in names))
        if key in seen:
            continue
        seen.add(key)
        start, end = _subckt_body(lines, subckt, what)
        on, off, supply, ground = (name.lower() if name else None for name in names)
        devices = {}
        for number in range(start + 1, end):
            words = lines[number].split()
            if not words:
                continue
            found = _mos(words)
            if found:
                devices[number] = found
                continue
            if words[0][0].lower() != "x" or on is None:
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], [node.lower() for node in nodes[:-1]]
            if on not in nodes:
                continue
            # FAST may not pass into a cell that the schematic does not hold, where its gates could not be seen
            inner = _subckt_body(lines, model, f"{what}, through {words[0]}")[0]
            ports = _subckt_ports(lines, inner)
            if len(ports) != len(nodes):
                raise LoopError(f"{what}: {words[0]} joins {len(nodes)} nets to the {len(ports)} ports of {model}")
            queue.append((model, tuple(ports[nodes.index(name)] if name in nodes else None
                                       for name in (on, off, supply, ground))))

        for number, (drain, gate, source, polarity) in devices.items():
            if gate.lower() != on:
                continue
            name = lines[number].split()[0]
            if polarity != "n":
                raise LoopError(f"{what}: {name} is a pmos, where a transmission gate has its nmos on {hold.on}")
            channel = {drain.lower(), source.lower()}
            partners = [other for other, device in devices.items()
                        if off is not None and device[1].lower() == off and device[3] == "p"
                        and {device[0].lower(), device[2].lower()} == channel]
            if not partners:
                raise LoopError(f"{what}: {name} has no pmos gated by {hold.off} across {drain} and {source}")
            if supply is None or ground is None:
                raise LoopError(f"{what}: subckt {subckt} holds {name} but does not reach {hold.supply} and "
                                f"{hold.ground}")
            moves[number] = high
            for other in partners:
                moves[other] = low
            holds[end] = [f"v{high} {high} {names[2]} dc 0", f"v{low} {low} {names[3]} dc 0"]

    if not moves:
        raise LoopError(f"{what}: no mosfet in subckt {hold.subckt} or below it has its gate on {hold.on}")
    # the list is checked as well, so that a gate taken off FAST cannot leave its device out silently
    found = sorted(lines[number].split()[0].lower() for number in moves)
    if found != sorted(device.lower() for device in hold.devices):
        raise LoopError(f"{what}: the transmission gates are {', '.join(found)}, not {', '.join(hold.devices)}")
    for number, net in moves.items():
        words = lines[number].split()
        words[2] = net
        lines[number] = " ".join(words)
    for end in sorted(holds, reverse=True):
        lines[end:end] = holds[end]
    return "\n".join(lines) + "\n"


def surroundings(bench=BENCH):
    """The sp bench's circuit with its ports as plain resistors, without title, .save or .control."""
    bench = Path(bench)
    if not bench.is_file():
        raise LoopError(f"no bench {bench}")
    circuit, found, _ = bench.read_text().partition("\n.control")
    if not found:
        raise LoopError(f"{bench} has no .control block")
    lines, ports = [], 0
    for line in _logical_lines(circuit)[1:]:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered and lowered[0].startswith(".save"):
            continue
        if "portnum" in lowered:
            # an .sp port is a source in series with z0; the loop sees only the resistor
            impedance = lowered[lowered.index("z0") + 1] if "z0" in lowered[:-1] else "50"
            line = f"r{words[0]} {words[1]} {words[2]} {impedance}"
            ports += 1
        lines.append(line)
    if ports != 2:
        raise LoopError(f"{bench} holds {ports} .sp ports, where the loop deck replaces two")
    if not any(re.match(r"\s*\.param\s+band\s*=", line, re.IGNORECASE) for line in lines):
        raise LoopError(f"{bench} has no .param band")
    return "\n".join(lines) + "\n"


def record_name(setting, item, injection):
    return f"{setting}_{item.name}_{injection}.txt"


def nets(schematic, breaks=BREAKS, top=TOP):
    """ngspice's name below the benches' instance of top of each break's node, by break. A node on a port of
    its subckt is named by the net that it joins above. A break whose path does not lead into its subckt fails."""
    found = {}
    for item in breaks:
        try:
            holder = subcircuit_at(schematic, top, item.path)
            if holder.name.lower() != item.subckt.lower():
                raise LoopError(f"break {item.name}: {item.path or top} is {holder.name}, not {item.subckt}")
            found[item.name] = net_at(schematic, top, f"{item.path}.{item.node}" if item.path else item.node)
        except NetlistError as error:
            raise LoopError(f"break {item.name}: {error}") from None
    return found


def control(settings, breaks=BREAKS, instance=INSTANCE, sweep=SWEEP, names=None):
    """ngspice commands of both runs at every break and setting; settings are (label, commands). names gives
    ngspice's name of each break's node below instance, where it is not the node itself."""
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for label, commands in settings:
        lines += list(commands)
        for item in breaks:
            where = f"{instance}.{item.path}" if item.path else instance
            source = f"v.{where}.vloop_{item.name}"
            shunt = f"i.{where}.iloop_{item.name}"
            node = f"{instance}.{(names or {}).get(item.name, item.node)}".lower()
            lines += [f"alter @{source}[acmag] = 1", f"ac {sweep}",
                      f"let v_re = real(v({node}))", f"let v_im = imag(v({node}))",
                      f"wrdata {record_name(label, item, 'v')} v_re v_im",
                      f"alter @{source}[acmag] = 0"]
            # ngspice counts a source's current from its positive node, here b, through it to a
            lines += [f"alter @{shunt}[acmag] = 1", f"ac {sweep}",
                      f"let i_re = -real({source}#branch)", f"let i_im = -imag({source}#branch)",
                      f"wrdata {record_name(label, item, 'i')} i_re i_im",
                      f"alter @{shunt}[acmag] = 0"]
    return lines


def band_settings(bands=BANDS, mode="normal"):
    suffix = "" if mode == "normal" else f"_{mode}"
    return [(f"{label}{suffix}", [f"alterparam band={value}", "reset"]) for label, value in bands]


def run_ngspice(folder, name):
    """ngspice -b on folder/name beside the kit's .spiceinit; its output is kept as name.out."""
    try:
        batch(folder, name, TIMEOUT)
    except NgspiceError as error:
        raise LoopError(str(error)) from None


def read_record(path, names):
    """A wrdata file of one frequency column and the real and imaginary part of one quantity."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no record {path}")
    try:
        frequencies, real, imaginary = read_columns(path, ("frequency", *names))
    except WaveformError as error:
        raise LoopError(str(error)) from None
    for position, frequency in enumerate(frequencies):
        if frequency <= 0 or (position and frequency <= frequencies[position - 1]):
            raise LoopError(f"{path}: the frequency {frequency:g} at point {position + 1} does not rise from a "
                            "positive value")
    if len(frequencies) < 2:
        raise LoopError(f"{path} holds {len(frequencies)} points")
    return list(frequencies), [complex(re_part, im_part) for re_part, im_part in zip(real, imaginary)]


def loop_gain(voltage, current):
    """T at each frequency from the voltage run's v and the current run's i."""
    frequencies, volts = voltage
    other, amperes = current
    if other != frequencies:
        raise LoopError("the voltage and current runs are not on the same frequencies")
    gains = []
    for frequency, v, i in zip(frequencies, volts, amperes):
        if 1 + v + i == 0 or v + i == 0:
            raise LoopError(f"the loop gain at {frequency:g} Hz is {'infinite' if v + i else 'zero'}")
        gains.append(-(v + i) / (1 + v + i))
    return frequencies, gains


def _wrap(degrees):
    wrapped = math.fmod(degrees, 360.0)
    if wrapped > 180:
        wrapped -= 360
    elif wrapped <= -180:
        wrapped += 360
    return wrapped


def margin(gain):
    """Phase margin of one loop gain, 180 - |angle| with the angle in (-180, 180]."""
    return 180.0 - abs(_wrap(math.degrees(cmath.phase(gain))))


@dataclass(frozen=True)
class Crossing:
    frequency: float
    margin: float


def crossings(frequencies, gains):
    """Every crossing of |T| = 1, interpolated in log f, with its margin."""
    found = []
    levels = [math.log(abs(gain)) for gain in gains]
    for index in range(len(gains) - 1):
        low, high = levels[index], levels[index + 1]
        if low == 0:
            found.append(Crossing(frequencies[index], margin(gains[index])))
        elif low * high < 0:
            fraction = low / (low - high)
            frequency = math.exp(math.log(frequencies[index]) * (1 - fraction)
                                 + math.log(frequencies[index + 1]) * fraction)
            start = math.degrees(cmath.phase(gains[index]))
            step = _wrap(math.degrees(cmath.phase(gains[index + 1])) - start)
            found.append(Crossing(frequency, 180.0 - abs(_wrap(start + fraction * step))))
    if levels[-1] == 0:
        found.append(Crossing(frequencies[-1], margin(gains[-1])))
    return found


def least(items, key):
    """The item of least key, the first of equal ones."""
    items = list(items)
    if not items:
        raise LoopError("nothing to pick the least from")
    chosen = items[0]
    for item in items[1:]:
        if key(item) < key(chosen):
            chosen = item
    return chosen


def worst_crossing(frequencies, gains, limit=LIMIT_HZ):
    """The least-margin crossing below limit, or None where |T| stays above 1 over the sweep."""
    if abs(gains[0]) <= 1:
        raise LoopError(f"|T| is {abs(gains[0]):.3g} at {frequencies[0]:g} Hz, the sweep's start, so the loop "
                        "does not regulate there and the break measures no loop")
    below = [crossing for crossing in crossings(frequencies, gains) if crossing.frequency < limit]
    if not below:
        return None
    return least(below, lambda crossing: crossing.margin)


def return_bound(frequencies, gains, limit=LIMIT_HZ):
    """The least |1 + T| below limit, its frequency, and the least margin that a crossing could have there."""
    below = [(abs(1 + gain), frequency) for frequency, gain in zip(frequencies, gains) if frequency < limit]
    if not below:
        raise LoopError(f"the sweep holds no point below {limit:g} Hz")
    distance, frequency = least(below, lambda pair: pair[0])
    return math.degrees(2 * math.asin(min(distance, 2.0) / 2)), distance, frequency


def floor(frequencies, gains):
    """The least |T| over the sweep and its frequency."""
    return least(zip((abs(gain) for gain in gains), frequencies), lambda pair: pair[0])


def _crossover(damping):
    return math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)


def second_order(frequency, degrees):
    """Natural frequency (Hz) and damping of the loop wn^2 / (s (s + 2 zeta wn)) that crosses 1 at
    frequency with margin degrees; only margins between 0 and 90 degrees have one."""
    if not 0 < degrees < 90:
        raise ValueError(f"no second-order loop has {degrees:.2f} degrees of margin")
    target = math.radians(degrees)
    low, high = 0.0, 1.0
    while math.atan2(2 * high, _crossover(high)) < target:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if math.atan2(2 * middle, _crossover(middle)) < target:
            low = middle
        else:
            high = middle
    damping = (low + high) / 2
    return frequency / _crossover(damping), damping


def step_error(time, natural, damping):
    """1 - y(t) of the closed loop wn^2 / (s^2 + 2 zeta wn s + wn^2) after a unit step; wn in rad/s."""
    if damping == 1:
        return (1 + natural * time) * math.exp(-natural * time)
    root = cmath.sqrt(damping ** 2 - 1)
    first, second = natural * (-damping + root), natural * (-damping - root)
    return ((second * cmath.exp(first * time) - first * cmath.exp(second * time)) / (second - first)).real


def settling_time(natural_hz, damping, tolerance=SETTLED):
    """Time after a step from which the second-order closed loop stays within tolerance of its final value."""
    natural = 2 * math.pi * natural_hz
    if damping <= 0:
        raise ValueError("an undamped pair does not settle")
    if damping < 1:
        # the error's extremes lie at k pi / wd and fall as exp(-zeta wn t)
        period = math.pi / (natural * math.sqrt(1 - damping ** 2))
        last = 0
        while math.exp(-damping * natural * (last + 1) * period) > tolerance:
            last += 1
        start, end = last * period, (last + 1) * period
    else:
        start, end = 0.0, 1.0 / natural
        while abs(step_error(end, natural, damping)) > tolerance:
            end *= 2
    sign = 1.0 if step_error(start, natural, damping) > 0 else -1.0
    for _ in range(200):
        middle = (start + end) / 2
        if sign * step_error(middle, natural, damping) > tolerance:
            start = middle
        else:
            end = middle
    return (start + end) / 2


@dataclass(frozen=True)
class Result:
    corner: str
    band: str
    name: str
    crossing: Crossing
    least_gain: float
    least_hz: float
    bound: tuple = None
    mode: str = "normal"

    @property
    def label(self):
        return f"{self.corner}_{self.band}_{self.name}"

    @property
    def degrees(self):
        """The break's margin: the least at a crossing, or the bound from the least return difference."""
        if self.crossing is not None:
            return self.crossing.margin
        if self.bound is None:
            raise LoopError(f"{self.label} has neither a crossing nor a return difference")
        return self.bound[0]

    @property
    def frequency(self):
        return self.crossing.frequency if self.crossing is not None else self.bound[2]

    def lines(self):
        if self.crossing is None:
            degrees, distance, frequency = self.bound
            return [f"loop_gain_least_{self.label} = {self.least_gain:.4g}",
                    f"loop_gain_least_{self.label}_hz = {self.least_hz:.4g}",
                    f"loop_return_least_{self.label} = {distance:.4g}",
                    f"loop_return_least_{self.label}_hz = {frequency:.4g}",
                    f"loop_margin_{self.label}_deg = {degrees:.2f}"]
        lines = [f"loop_margin_{self.label}_deg = {self.crossing.margin:.2f}",
                 f"loop_margin_{self.label}_hz = {self.crossing.frequency:.4g}"]
        try:
            natural, damping = second_order(self.crossing.frequency, self.crossing.margin)
        except ValueError:
            return lines
        lines += [f"loop_pole_{self.label}_hz = {natural:.4g}", f"loop_damping_{self.label} = {damping:.3f}",
                  f"loop_settle_{self.label}_ns = {settling_time(natural, damping) * 1e9:.1f}"]
        return lines


def measure(folder, settings, breaks, corner, mode="normal"):
    """The result of every setting and break from the records in folder."""
    results = []
    for label, _ in settings:
        for item in breaks:
            where = f"{corner}, {label}, break {item.name}"
            try:
                voltage = read_record(Path(folder) / record_name(label, item, "v"), ("v_re", "v_im"))
                current = read_record(Path(folder) / record_name(label, item, "i"), ("i_re", "i_im"))
                frequencies, gains = loop_gain(voltage, current)
                crossing = worst_crossing(frequencies, gains)
            except LoopError as error:
                raise LoopError(f"{where}: {error}") from None
            bound = return_bound(frequencies, gains) if crossing is None else None
            results.append(Result(corner, label, item.name, crossing, *floor(frequencies, gains), bound, mode))
    return results


def write_deck(folder, circuit, settings, breaks, names=None):
    """A fresh run folder holding the deck of circuit with the runs of every setting and break."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = control(settings, breaks, names=names)
    (folder / "loop.sp").write_text(circuit.rstrip("\n") + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return folder


def run_corner(corner, folder, schematic=SCHEMATIC, bench=BENCH, breaks=BREAKS, bands=BANDS, modes=("normal",),
               fast_breaks=FAST_BREAKS):
    """One ngspice run for each mode at a corner, each in its own folder with its broken copy of the schematic
    beside the deck; in the fast mode the copy holds the fast start's transmission gates on."""
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown:
        raise LoopError(f"no mode {', '.join(unknown)}")
    schematic = Path(schematic)
    if not schematic.is_file():
        raise LoopError(f"no schematic {schematic}")
    text = schematic.read_text()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    results = []
    for mode in modes:
        used = fast_breaks if mode == "fast" else breaks
        names = nets(schematic, used)
        broken = break_schematic(text, used)
        if mode == "fast":
            broken = hold_fast(broken)
        held = " with FAST held high" if mode == "fast" else ""
        circuit = (f"* loop_margin: the LNA's low-frequency loop broken at {', '.join(item.name for item in used)}"
                   f"{held}, at {corner.name}\n{corner.header()}.include lna_loop.spice\n{surroundings(bench)}")
        settings = band_settings(bands, mode)
        run = write_deck(folder / mode, circuit, settings, used, names)
        (run / "lna_loop.spice").write_text(broken)
        run_ngspice(run, "loop.sp")
        results += measure(run, settings, used, corner.name, mode)
    return results


def listed(pending, row=PENDING_ROW):
    """Whether the pending file lists row, by name or pattern."""
    pending = Path(pending)
    if not pending.is_file():
        raise LoopError(f"no pending file {pending}")
    for line in pending.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and fnmatch.fnmatchcase(row, words[0]):
            return True
    return False


def check(names, folder, schematic=SCHEMATIC, workers=2, limits=LIMITS, modes=("normal",)):
    """Every result of the modes at the named corners, and the problems of the corners that could not be
    measured."""
    try:
        known = corners(limits)
    except PointError as error:
        raise LoopError(str(error)) from None
    unknown = [name for name in names if name not in known]
    if unknown:
        raise LoopError(f"no corner {', '.join(unknown)} in {limits}")

    def one(name):
        try:
            return run_corner(known[name], Path(folder) / name, schematic, modes=modes), None
        except LoopError as error:
            return [], f"{name}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        outcomes = list(pool.map(one, names))
    results = [result for found, _ in outcomes for result in found]
    problems = [problem for _, problem in outcomes if problem]
    return results, problems


def misses(results, minimum=MINIMUM_DEG):
    """What fails the check: the least margin over every break, where it is below minimum."""
    if not results:
        return ["no break was measured"]
    worst = least(results, lambda result: result.degrees)
    if worst.degrees < minimum:
        kind = "at a crossing" if worst.crossing is not None else "from the least return difference"
        return [f"{worst.degrees:.2f} degrees {kind} at {worst.label} ({worst.frequency:.4g} Hz), below {minimum:g}"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slatik.check.loop_margin",
                                     description="phase margin of the LNA's low-frequency loop below 100 MHz")
    parser.add_argument("--folder", default="build/loop_margin", help="one run folder for each corner goes under this")
    parser.add_argument("--corner", action="append", help="a locked corner (default: every one)")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pending", help=f"a miss does not fail while this file lists its row, {PENDING_ROW} "
                                          f"with FAST low and {FAST_ROW} with FAST held high")
    args = parser.parse_args(argv)

    try:
        listed_rows = {mode: listed(args.pending, ROWS[mode]) if args.pending else False for mode in MODES}
        names = args.corner or list(corners())
        results, problems = check(names, args.folder, args.schematic, args.workers, LIMITS, MODES)
    except (LoopError, PointError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 2

    for result in results:
        for line in result.lines():
            print(line)
    if problems:
        for problem in problems:
            print(f"loop_margin: {problem}", file=sys.stderr)
        return 2
    if not results:
        print("loop_margin: no break was measured", file=sys.stderr)
        return 1

    code = 0
    for mode in MODES:
        group = [result for result in results if result.mode == mode]
        if not group:
            print(f"loop_margin: no break was measured with FAST {'low' if mode == 'normal' else 'held high'}",
                  file=sys.stderr)
            return 2
        summary = "loop_margin_deg" if mode == "normal" else f"loop_margin_{mode}_deg"
        print(f"{summary} = {least(group, lambda result: result.degrees).degrees:.2f}")
        found = misses(group)
        for miss in found:
            print(f"loop_margin: {miss}", file=sys.stderr)
        row = ROWS[mode]
        if not found and listed_rows[mode]:
            print(f"loop_margin: the {mode} mode meets {MINIMUM_DEG:g} degrees, while {args.pending} still lists "
                  f"{row}", file=sys.stderr)
        elif found and listed_rows[mode]:
            print(f"loop_margin: {row} is listed in {args.pending}, so the misses of the {mode} mode do not fail",
                  file=sys.stderr)
        elif found:
            code = 1
    return code

if __name__ == "__main__":
    sys.exit(main())

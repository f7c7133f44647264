import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def length_um(self, key):
        if key not in self.params:
            raise NetlistError(f"instance {self.name} has no {key}")
        return value_um(self.params[key])


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def instance(self, name):
        for instance in self.instances:
            if instance.name.lower() == name.lower():
                return instance
        raise NetlistError(f"subcircuit {self.name} has no instance {name}")


def read_subcircuit(path, name):
    """One .subckt of a SPICE file, with its X instances."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    return read_text(path.read_text(), name, path)


def read_text(text, name, source="netlist"):
    """One .subckt of a SPICE text; source names it in errors."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    found = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: a .subckt line without a name")
            if words[1].lower() == name.lower():
                found = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if found is not None:
                return found
        elif found is not None:
            if head.startswith("x"):
                found.instances.append(_instance(source, words))
            else:
                raise NetlistError(f"{source}: cannot read line {line!r} in {name}")
    if found is None:
        raise NetlistError(f"{source} has no subcircuit {name}")
    raise NetlistError(f"{source}: subcircuit {name} has no .ends")


def _instance(path, words):
    plain = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if not plain:
        raise NetlistError(f"{path}: instance {words[0]} has no model")
    return Instance(words[0], plain[:-1], plain[-1], params)


_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def value_um(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the length {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


@dataclass
class Units:
    """A resistor held as equal rppd units: NAME_1 ... NAME_N, in parallel or in series."""

    name: str
    count: int
    width: float
    length: float
    join: str
    ends: tuple
    bulk: str
    instances: list


def resistor_units(subcircuit, name):
    """The units of resistor `name` in a subcircuit: one instance NAME, or NAME_1 to NAME_N."""
    pattern = re.compile(re.escape(name.lower()) + r"(?:_(\d+))?")
    found = []
    for instance in subcircuit.instances:
        match = pattern.fullmatch(instance.name.lower())
        if match:
            found.append((int(match.group(1) or 0), instance))
    if not found:
        raise NetlistError(f"subcircuit {subcircuit.name} has no resistor {name} or units {name}_1 ...")
    found.sort(key=lambda item: item[0])
    numbers = [number for number, _ in found]
    if len(found) > 1 and numbers != list(range(1, len(found) + 1)):
        raise NetlistError(f"the units of {name} in {subcircuit.name} are not numbered 1 to {len(found)}")
    instances = [instance for _, instance in found]
    models = {instance.model.lower() for instance in instances}
    if models != {"rppd"}:
        raise NetlistError(f"the units of {name} are {', '.join(sorted(models))}, not rppd alone")
    sizes = {(instance.length_um("w"), instance.length_um("l")) for instance in instances}
    if len(sizes) != 1:
        raise NetlistError(f"the units of {name} differ in size")
    bulks = {instance.nodes[2] for instance in instances if len(instance.nodes) == 3}
    if len(bulks) != 1 or any(len(instance.nodes) != 3 for instance in instances):
        raise NetlistError(f"the units of {name} do not share one substrate net")
    width, length = sizes.pop()
    ends = [tuple(instance.nodes[:2]) for instance in instances]
    if len(instances) == 1:
        join = "single"
        span = ends[0]
    elif len(set(ends)) == 1:
        join = "parallel"
        span = ends[0]
    elif all(before[1] == after[0] for before, after in zip(ends, ends[1:])):
        join = "series"
        span = (ends[0][0], ends[-1][1])
        inner = [end[1] for end in ends[:-1]]
        if len(set(inner)) != len(inner) or set(inner) & set(span) or span[0] == span[1]:
            raise NetlistError(f"the series units of {name} do not form one chain")
    else:
        raise NetlistError(f"the units of {name} are neither all in parallel nor one series chain")
    return Units(name, len(instances), width, length, join, span, bulks.pop(), instances)


# paths below a top subcircuit, as ngspice names them under the bench's instance of it

def subcircuit_at(path, top, where=""):
    """The subcircuit that an instance path below top leads into: lna_core for xcore below lna, top for ''."""
    subcircuit = read_subcircuit(path, top)
    walked = top
    for name in where.split(".") if where else []:
        try:
            model = subcircuit.instance(name).model
            subcircuit = read_subcircuit(path, model)
        except NetlistError as error:
            raise NetlistError(f"{path}: no path {where} below {top}, at {walked}: {error}") from None
        walked = f"{walked}.{name}"
    return subcircuit


def instance_at(path, top, dotted):
    """The instance at a dotted path below top, such as xcore.xm1 below lna."""
    where, _, name = dotted.rpartition(".")
    holder = subcircuit_at(path, top, where)
    try:
        return holder.instance(name)
    except NetlistError as error:
        raise NetlistError(f"{path}: no instance {dotted} below {top}: {error}") from None


def units_at(path, top, dotted):
    """The resistor units at a dotted path below top, and the path of each unit."""
    return _units_below(path, top, dotted, resistor_units, "resistor")


def _units_below(path, top, dotted, reader, kind):
    """What reader finds for the last name of a dotted path below top, and the path of each of its units."""
    where, _, name = dotted.rpartition(".")
    try:
        found = reader(subcircuit_at(path, top, where), name)
    except NetlistError as error:
        raise NetlistError(f"{path}: no {kind} {dotted} below {top}: {error}") from None
    instances = found.instances if isinstance(found, Units) else found
    return found, [f"{where}.{instance.name}" if where else instance.name for instance in instances]


def net_at(path, top, dotted):
    """ngspice's name below top of the net at a dotted path, in lower case. A port of a subcircuit is named
    by the net that it joins above, so xcore.z, on a port of lna_core, is lna's z; a port of top itself has
    no name below top and fails."""
    where, _, net = dotted.rpartition(".")
    names = where.split(".") if where else []
    chain = [read_subcircuit(path, top)]
    for name in names:
        try:
            chain.append(read_subcircuit(path, chain[-1].instance(name).model))
        except NetlistError as error:
            raise NetlistError(f"{path}: no net {dotted} below {top}: {error}") from None
    for depth in range(len(names), -1, -1):
        holder = chain[depth]
        ports = [port.lower() for port in holder.ports]
        inner = {node.lower() for instance in holder.instances for node in instance.nodes}
        if net.lower() not in ports and net.lower() not in inner:
            raise NetlistError(f"{path}: no net {dotted} below {top}: subcircuit {holder.name} has no net {net}")
        if net.lower() not in ports:
            return ".".join([*names[:depth], net]).lower()
        if depth == 0:
            raise NetlistError(f"{path}: net {dotted} is on port {holder.ports[ports.index(net.lower())]} of {top}, "
                               "which is named outside it")
        instance = chain[depth - 1].instance(names[depth - 1])
        position = ports.index(net.lower())
        if position >= len(instance.nodes):
            raise NetlistError(f"{path}: {instance.name} joins {len(instance.nodes)} nets to the "
                               f"{len(ports)} ports of {holder.name}")
        net = instance.nodes[position]


def capacitor_units(subcircuit, name):
    """The MIM units of capacitor `name` in a subcircuit, one instance NAME or NAME_1 to NAME_N, all of one
    size and in parallel, plates in the same order."""
    pattern = re.compile(re.escape(name.lower()) + r"(?:_(\d+))?")
    found = sorted((int(match.group(1) or 0), instance) for instance in subcircuit.instances
                   if (match := pattern.fullmatch(instance.name.lower())))
    if not found:
        raise NetlistError(f"subcircuit {subcircuit.name} has no capacitor {name} or units {name}_1 ...")
    numbers = [number for number, _ in found]
    if len(found) > 1 and numbers != list(range(1, len(found) + 1)):
        raise NetlistError(f"the units of {name} in {subcircuit.name} are not numbered 1 to {len(found)}")
    instances = [instance for _, instance in found]
    if {instance.model.lower() for instance in instances} != {"cap_cmim"}:
        raise NetlistError(f"the units of {name} are not all cap_cmim")
    if len({(instance.length_um("w"), instance.length_um("l")) for instance in instances}) != 1:
        raise NetlistError(f"the units of {name} differ in size")
    if len({tuple(instance.nodes) for instance in instances}) != 1:
        raise NetlistError(f"the units of {name} are not all in parallel with their plates alike")
    return instances


def capacitor_units_at(path, top, dotted):
    """The paths of the MIM units of a capacitor at a dotted path below top."""
    return _units_below(path, top, dotted, capacitor_units, "capacitor")[1]

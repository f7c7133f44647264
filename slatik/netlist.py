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
    lines = []
    for raw in path.read_text().splitlines():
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
                raise NetlistError(f"{path}: a .subckt line without a name")
            if words[1].lower() == name.lower():
                found = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if found is not None:
                return found
        elif found is not None:
            if head.startswith("x"):
                found.instances.append(_instance(path, words))
            else:
                raise NetlistError(f"{path}: cannot read line {line!r} in {name}")
    if found is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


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

import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)


class KitError(ValueError):
    pass


class ParameterError(ValueError):
    pass


class Kit:
    """Rules, layers and PCells of one process kit, read from the kit's own files."""

    def __init__(self, name):
        if name not in KNOWN_KITS:
            raise KitError(f"unknown kit {name!r}: slatik draws for {', '.join(KNOWN_KITS)}")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's files cannot be found")
        self.name = name
        self.root = Path(root) / name
        self.klayout = self.root / "libs.tech" / "klayout"
        pycells = self.klayout / "python"
        tech_json = pycells / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        layer_file = self.klayout / "tech" / "sg13g2.lyp"
        for path in (tech_json, layer_file):
            if not path.is_file():
                raise KitError(f"kit {name} has no {path}")
        self.rules = json.loads(tech_json.read_text())["techParams"]
        self.layers = _read_layer_properties(layer_file)

        # the pycell library registers SG13_dev with klayout.db on import
        for folder in (pycells, pycells / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        # the library writes and deletes a preprocessed module under one fixed name in the temporary
        # folder, so two processes that import it at once can delete each other's; each gets its own
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="slatik-pycells-") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401
            finally:
                tempfile.tempdir = saved

    def rule(self, key):
        """A rule value in um, or a kit string such as '0.13u' converted to um."""
        if key not in self.rules:
            raise KitError(f"kit {self.name} gives no rule {key}")
        value = self.rules[key]
        if isinstance(value, str):
            try:
                return si_to_um(value)
            except KitError:
                raise KitError(f"cannot read the kit value {key} = {value!r}") from None
        return float(value)

    def layer(self, name):
        """(layer, datatype) of a layer such as 'Metal1.drawing' or 'Metal1.pin'."""
        if "." not in name:
            name += ".drawing"
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name}")
        return self.layers[name]


def _read_layer_properties(path):
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"no layers read from {path}")
    return layers


_SI = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def si_to_um(text):
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munp]?)\s*", text)
    if not match:
        raise KitError(f"cannot read the kit value {text!r}")
    scale = _SI[match.group(2)] if match.group(2) else 1e6
    return float(match.group(1)) * scale


def um(value):
    """A length in um as the kit's PCells take it, e.g. '2u'."""
    return f"{round(value, 4):g}u"


def load(name="ihp-sg13g2"):
    """The kit of that name, loaded once, or a kit that is already loaded."""
    if isinstance(name, Kit):
        return name
    return _load(name)


@lru_cache(maxsize=None)
def _load(name):
    return Kit(name)

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from slatik.layout.geometry import DBU

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = DBU
    fresh.technology_name = "sg13g2"
    return fresh


@pytest.fixture(scope="session")
def catalogue():
    spec = importlib.util.spec_from_file_location("catalogue", ROOT / "layout" / "catalogue.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

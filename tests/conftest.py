# ============================================================================
# conftest.py    shared paths and fixtures for the Python tests
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

CELLS = ("vi_tap", "vi_fill_1", "vi_fill_2", "vi_tie", "vi_inv_1")
TRANSISTOR_CELLS = ("vi_inv_1", "vi_tie")


def generated_gds(name):
    """Path of a generated cell; a missing file fails the test."""
    path = REPOSITORY / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make cells"
    return path


@pytest.fixture(scope="session")
def repository():
    return REPOSITORY


@pytest.fixture(scope="session")
def template():
    with open(REPOSITORY / "tech" / "template.json", encoding="utf-8") as stream:
        return json.load(stream)


@pytest.fixture(scope="session")
def schematics():
    return REPOSITORY / "cells"

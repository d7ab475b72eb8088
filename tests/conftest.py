# Shared test fixtures

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent

# Put the repository first on the path, because amplegate is not installed in the test venv
# and a bare pytest run would not find it.
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from amplegate.library import Entry  # noqa: E402


@pytest.fixture(scope="session")
def repository():
    return REPOSITORY


@pytest.fixture
def write_cells(tmp_path):
    # write a cell list into tmp_path
    def write(text):
        path = tmp_path / "cells.toml"
        path.write_text(text)
        return path
    return write


@pytest.fixture
def logic_entry():
    # make a logic cell entry with no kit counterpart
    def make(name, function, drive, wf=1.00):
        return Entry(name, function, drive, wf, "m1", "none", "logic")
    return make

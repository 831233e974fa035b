# ==============================================================================
# conftest.py  Shared fixtures of the unit tests
# ==============================================================================

import pytest

import netlists


@pytest.fixture
def one_line(capsys):
    """The single stderr line that a command ends a known error with."""
    def read(prefix):
        err = capsys.readouterr().err
        assert "Traceback" not in err
        lines = err.splitlines()
        assert len(lines) == 1, err
        assert lines[0].startswith(prefix), lines[0]
        return lines[0]
    return read


@pytest.fixture(scope="session")
def schematic(tmp_path_factory):
    """Path of a cell's schematic netlist, by cell name."""
    folder = tmp_path_factory.mktemp("schematic")
    return lambda cell: netlists.schematic(cell, folder)

# ==============================================================================
# test_spice.py  One ngspice run in its own folder
# ==============================================================================

import os
from pathlib import Path

import pytest

from vorsa import cli, spice

CASES = Path(__file__).parent / "cases"


def fake_ngspice(tmp_path, monkeypatch, script):
    """A stand-in ngspice on PATH and a kit holding only its .spiceinit."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    kit = tmp_path / "kit"
    (kit / spice.SPICEINIT).parent.mkdir(parents=True)
    (kit / spice.SPICEINIT).write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))


def test_each_run_has_its_own_folder_and_one_thread(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\npwd\n")
    output = spice.run(tmp_path / "run", "* deck\n")
    assert output.strip() == str(tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_ngspice_failure_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'tend = 1e-08'\nexit 1\n")
    with pytest.raises(spice.SimulationError, match="ngspice exited with 1"):
        spice.run(tmp_path / "run", "* deck\n")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.run("unused", "* deck\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.kit_root()


def test_empty_kit_folder_names_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match=f"PDK_ROOT={tmp_path} holds no ihp-sg13g2 kit"):
        spice.kit_root()


# an empty PDK_ROOT ends every simulating command in one line
@pytest.mark.parametrize("argv, prefix", [
    (["cstate", "--cell", "c2_x1", "--corner", "tt"], "vorsa cstate: "),
    (["strike", "c2_x1", "--corner", "tt", "--netlist", str(CASES / "strike" / "c2_x1.spice")], "vorsa strike: "),
])
def test_empty_kit_folder_ends_in_one_line(tmp_path, monkeypatch, one_line, argv, prefix):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert cli.main(argv + ["--out", str(tmp_path / "out")]) == 1
    assert f"PDK_ROOT={tmp_path / 'empty'} holds no ihp-sg13g2 kit" in one_line(prefix)

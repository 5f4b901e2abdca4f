"""Fixtures shared by the tests"""

import shutil

import pytest

from suweq import spice


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """An empty corner whose decks run in ngspice with one thread and progress records on."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    startup = tmp_path / "startup"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* empty\n")
    return spice.Corner(tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path / "run", "tt")

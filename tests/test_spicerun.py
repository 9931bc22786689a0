"""The CPU limit of one ngspice run (bench/spicerun.py), with a stand-in for ngspice that never ends;
no circuit is simulated here."""

import os
import stat
import types

import pytest

from bench import spicerun


def test_a_run_past_its_cpu_limit_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text("#!/bin/sh\nwhile :; do :; done\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt_25c\n")
    (folder / "cells.spice").write_text("* cells\n")
    corner = types.SimpleNamespace(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice")
    with pytest.raises(spicerun.SimulationError, match="CPU"):
        spicerun.run(corner, "deck", "V1 a 0 1\n.tran 1p 1n", cpu_limit=1)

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


# a stand-in for ngspice that counts its runs and writes the deck's wrdata file
STAND_IN = """#!/bin/sh
echo run >> "$COUNT"
if grep -q FAIL "$2"; then echo "Error: stand-in failure"; exit 1; fi
data=$(sed -n 's/^wrdata \\([^ ]*\\) .*/\\1/p' "$2")
[ -n "$data" ] && printf 'time v(a)\\n0 1\\n1e-09 1\\n' > "$data"
echo athryn_run_complete
"""


def stand_in(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNT", str(tmp_path / "count"))
    monkeypatch.setenv("ATHRYN_SLOT_FOLDER", str(tmp_path / "slots"))
    return tmp_path / "count"


def bench_corner(tmp_path, bench, header=".temp 25\n"):
    folder = tmp_path / "out" / "spec" / bench / "tt_25c"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n")
    return types.SimpleNamespace(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice")


def runs(count):
    return len(count.read_text().splitlines()) if count.exists() else 0


def test_an_identical_deck_runs_once_for_two_benches(tmp_path, monkeypatch):
    count = stand_in(tmp_path, monkeypatch)
    body = "V1 a 0 1\n.tran 1p 1n"
    first = spicerun.run(bench_corner(tmp_path, "loop"), "deck", body, vectors=["v(a)"], tstop=1e-9)
    second = spicerun.run(bench_corner(tmp_path, "spur"), "deck", body, vectors=["v(a)"], tstop=1e-9)
    assert runs(count) == 1
    assert second["shared_from"] == "loop" and "shared_from" not in first
    assert second["cpu_s"] == 0.0
    assert list(second["v(a)"]) == list(first["v(a)"])
    assert (tmp_path / "out" / "spec" / "spur" / "tt_25c" / "deck.data").exists()


def test_a_changed_included_file_or_body_runs_again(tmp_path, monkeypatch):
    count = stand_in(tmp_path, monkeypatch)
    body = "V1 a 0 1\n.tran 1p 1n"
    spicerun.run(bench_corner(tmp_path, "loop"), "deck", body, vectors=["v(a)"], tstop=1e-9)
    spicerun.run(bench_corner(tmp_path, "spur", header=".temp 125\n"), "deck", body, vectors=["v(a)"], tstop=1e-9)
    assert runs(count) == 2
    spicerun.run(bench_corner(tmp_path, "model"), "deck", body.replace("1n", "2n"), vectors=["v(a)"], tstop=1e-9)
    assert runs(count) == 3


def test_a_failed_run_fails_for_the_bench_that_shares_it(tmp_path, monkeypatch):
    count = stand_in(tmp_path, monkeypatch)
    body = "* FAIL\nV1 a 0 1\n.tran 1p 1n"
    for bench in ("loop", "spur"):
        with pytest.raises(spicerun.SimulationError, match="stopped early|reported"):
            spicerun.run(bench_corner(tmp_path, bench), "deck", body, vectors=["v(a)"], tstop=1e-9)
    assert runs(count) == 1


def test_a_queued_run_waits_until_a_slot_is_released(tmp_path, monkeypatch):
    import threading

    monkeypatch.setenv("ATHRYN_SLOTS", "1")
    held = spicerun.Slot(tmp_path, spicerun.QUEUED).acquire()
    taken = threading.Event()

    def second():
        with spicerun.Slot(tmp_path, spicerun.QUEUED):
            taken.set()

    thread = threading.Thread(target=second)
    thread.start()
    assert not taken.wait(1.0)
    held.release()
    assert taken.wait(10)
    thread.join()


def test_an_urgent_or_wanted_run_goes_without_a_free_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("ATHRYN_SLOTS", "1")
    held = spicerun.Slot(tmp_path, spicerun.QUEUED).acquire()
    assert held.number == 0
    urgent = spicerun.Slot(tmp_path, spicerun.URGENT).acquire()
    assert urgent.number is None
    asked = []
    wanted = spicerun.Slot(tmp_path, spicerun.QUEUED, wanted=lambda: asked.append(1) or len(asked) > 2).acquire()
    assert wanted.number is None and len(asked) == 3
    held.release()
    assert spicerun.Slot(tmp_path, spicerun.URGENT).acquire().number == 0


def test_a_garbled_slot_count_fails(monkeypatch):
    monkeypatch.setenv("ATHRYN_SLOTS", "eight")
    with pytest.raises(spicerun.SimulationError, match="ATHRYN_SLOTS"):
        spicerun.slot_count()


def test_a_named_priority_overrides_the_niceness(monkeypatch):
    monkeypatch.setenv("ATHRYN_PRIORITY", "first")
    assert spicerun.own_priority() == spicerun.FIRST
    assert spicerun.Slot().priority == spicerun.FIRST
    monkeypatch.setenv("ATHRYN_PRIORITY", "queued")
    assert spicerun.own_priority() == spicerun.QUEUED
    monkeypatch.delenv("ATHRYN_PRIORITY")
    assert spicerun.own_priority() == (spicerun.URGENT if os.nice(0) <= 0 else spicerun.QUEUED)


def test_a_garbled_priority_fails(monkeypatch):
    monkeypatch.setenv("ATHRYN_PRIORITY", "soon")
    with pytest.raises(spicerun.SimulationError, match="ATHRYN_PRIORITY"):
        spicerun.own_priority()


def test_an_urgent_bench_waiting_for_a_key_marks_it_wanted(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(spicerun, "own_priority", lambda: spicerun.URGENT)
    text = "V1 a 0 1\n.tran 1p 1n\n"
    holder = spicerun.SharedRun(bench_corner(tmp_path, "model"), "deck", text, 60)
    waiter = spicerun.SharedRun(bench_corner(tmp_path, "loop"), "deck", text, 60)
    entered = threading.Event()
    with holder:
        assert not holder.wanted()
        thread = threading.Thread(target=lambda: (waiter.__enter__(), entered.set(), waiter.__exit__()))
        thread.start()
        for _ in range(200):
            if holder.wanted():
                break
            threading.Event().wait(0.01)
        assert holder.wanted() and not entered.is_set()
    thread.join(10)
    assert entered.is_set()

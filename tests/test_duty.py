import math
import pathlib
from types import SimpleNamespace

import numpy as np
import pytest

from bench import duty, ring, spicerun

CASE = pathlib.Path(__file__).parent / "cases" / "duty_mismatch.sp"
INSTANCES = 2000


def case_blocks(extra=""):
    return duty.subcircuits(CASE.read_text() + "\n" + extra)


def design_blocks():
    names = ["cap_array.sp", "buffer.sp"] + ring.UPPER_LEVELS
    return duty.subcircuits("\n".join(duty.expand(spicerun.SPICE / name) for name in names))


def many_pairs(count):
    lines = [".subckt many a vdd vss"]
    lines += [f"Xpair{index} a n{index} vdd vss pair" for index in range(count)]
    lines.append(".ends many")
    return "\n".join(lines)


# reading and copying

def test_copies_name_every_instance_and_keep_passives():
    definitions, names, shifts = duty.mismatch_copies(case_blocks(), 1, tops=("twin",))
    assert names == {"twin": "twin_xtwin"}
    assert sorted(shifts) == ["xtwin.xleft.nfolded", "xtwin.xleft.nsingle",
                              "xtwin.xright.nfolded", "xtwin.xright.nsingle"]
    assert ".subckt pair_xtwin_xleft a b vdd vss" in definitions
    assert ".subckt pair_xtwin_xright a b vdd vss" in definitions
    assert "Xleft a mid vdd vss pair_xtwin_xleft" in definitions
    assert "Xright mid b vdd vss pair_xtwin_xright" in definitions
    assert definitions.count("Rload a b 1k") == 2
    assert definitions.count("delvtrand=") == 4
    assert definitions.count("Cwire a vss 1f\n") == 2
    assert "$" not in definitions and ";" not in definitions


def test_two_instances_of_one_cell_draw_apart():
    _, _, shifts = duty.mismatch_copies(case_blocks(), 3, tops=("twin",))
    assert shifts["xtwin.xleft.nsingle"] != shifts["xtwin.xright.nsingle"]
    assert shifts["xtwin.xleft.nfolded"] != shifts["xtwin.xright.nfolded"]


def test_ring_stages_draw_apart():
    _, names, shifts = duty.mismatch_copies(design_blocks(), 1)
    assert names == {"ring": "ring_xring", "buffer": "buffer_xbuffer"}

    # three stages of 5 devices and an array of 15, the bias pair, and 14 in the buffer
    assert len(shifts) == 3 * 20 + 2 + 14
    ups = [shifts[f"xring.xstage{stage}.nup"] for stage in (1, 2, 3)]
    arrays = [shifts[f"xring.xstage{stage}.xarray.nkeep4"] for stage in (1, 2, 3)]
    assert len(set(ups)) == 3 and len(set(arrays)) == 3


def test_same_seed_same_draws():
    first = duty.mismatch_copies(design_blocks(), 5)
    second = duty.mismatch_copies(design_blocks(), 5)
    other = duty.mismatch_copies(design_blocks(), 6)
    assert first == second
    assert first[2].keys() == other[2].keys()
    assert all(first[2][key] != other[2][key] for key in first[2])


def test_sigma_falls_with_the_root_of_the_fins():
    _, _, shifts = duty.mismatch_copies(case_blocks(many_pairs(INSTANCES)), 11, sigma=10e-3, tops=("many",))
    single = np.array([value for key, value in shifts.items() if key.endswith(".nsingle")])
    folded = np.array([value for key, value in shifts.items() if key.endswith(".nfolded")])
    assert len(single) == len(folded) == INSTANCES

    # nfin 1, and nfin 4 with nf 4, where the sample sigma of 2000 draws lies within about 5% of the true one
    assert np.std(single, ddof=1) == pytest.approx(10e-3, rel=0.1)
    assert np.std(folded, ddof=1) == pytest.approx(10e-3 / math.sqrt(16), rel=0.1)
    assert abs(np.mean(single)) < 1e-3


@pytest.mark.parametrize("cell, message", [
    ("extra", "no mismatch rule"),
    ("bare", "nfin"),
    ("multiple", "delvtrand or m"),
    ("orphan", "nowhere is not defined"),
])
def test_unreadable_cells_fail(cell, message):
    with pytest.raises(duty.NetlistError, match=message):
        duty.mismatch_copies(case_blocks(), 1, tops=(cell,))


def test_shift_already_present_fails():
    extra = ".subckt shifted a vdd vss\nNone a a vss vss nmos_lvt l=20n nfin=2 delvtrand=1m\n.ends shifted"
    with pytest.raises(duty.NetlistError, match="delvtrand"):
        duty.mismatch_copies(case_blocks(extra), 1, tops=("shifted",))


@pytest.mark.parametrize("text, message", [
    (".subckt open a\nR1 a 0 1k\n", "no .ends"),
    (".subckt outer a\n.subckt inner a\n.ends inner\n.ends outer\n", "inside"),
    (".ends stray\n", "outside"),
    (".subckt pair a\n.ends pair\n", "twice"),
])
def test_broken_netlists_fail(text, message):
    with pytest.raises(duty.NetlistError, match=message):
        duty.subcircuits(CASE.read_text() + "\n" + text)


def test_includes_are_read(tmp_path):
    (tmp_path / "inner.sp").write_text(".subckt inner a\nR1 a 0 1k\n.ends inner\n")
    (tmp_path / "outer.sp").write_text('* cells\n.include "inner.sp"\n')
    assert duty.subcircuits(duty.expand(tmp_path / "outer.sp")) == {"inner": (["a"], ["R1 a 0 1k"])}
    (tmp_path / "broken.sp").write_text(".include missing.sp\n")
    with pytest.raises(OSError):
        duty.expand(tmp_path / "broken.sp")


def test_continuation_lines_join():
    text = ".subckt joined a b\n+ vdd vss\nN1 a b vss vss nmos_lvt\n+ l=20n nfin=3\n.ends joined\n"
    blocks = duty.subcircuits(text)
    assert blocks["joined"] == (["a", "b", "vdd", "vss"], ["N1 a b vss vss nmos_lvt l=20n nfin=3"])


# bench options

@pytest.mark.parametrize("text, expected", [(None, 6.4e9), ("5.6", 5.6e9), ("7.2", 7.2e9)])
def test_target_frequency(monkeypatch, text, expected):
    if text is None:
        monkeypatch.delenv("ATHRYN_DUTY_TARGET_GHZ", raising=False)
    else:
        monkeypatch.setenv("ATHRYN_DUTY_TARGET_GHZ", text)
    assert duty.target_frequency() == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "fast", "nan", "6400"])
def test_bad_target_frequency_fails(monkeypatch, text):
    monkeypatch.setenv("ATHRYN_DUTY_TARGET_GHZ", text)
    with pytest.raises(duty.OptionError):
        duty.target_frequency()


def test_deck_uses_the_copies():
    definitions, names, _ = duty.mismatch_copies(design_blocks(), 2)
    corner = SimpleNamespace(vdd=0.7)
    body = ring.deck_body(corner, 14, [(0.35, 0.35)], [0.0], 20e-9, copies=(definitions, names))
    assert "ring_out ring_node1 ring_node2 vdd_ring 0 ring_xring\n" in body
    assert "Xbuffer ring_out clk_out vdd 0 buffer_xbuffer\n" in body
    assert body.count("delvtrand=") == 76
    nominal = ring.deck_body(corner, 14, [(0.35, 0.35)], [0.0], 20e-9)
    assert "ring_out ring_node1 ring_node2 vdd_ring 0 ring\n" in nominal and "delvtrand" not in nominal


# bench outcome

def fake_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{spicerun.SPICE / name}"\n' for name in ("cap_array.sp", "buffer.sp")))
    return SimpleNamespace(netlist=netlist, vcm=0.35, label=lambda: "tt_25c")


def run_main(monkeypatch, tmp_path, capsys, seed_run):
    monkeypatch.delenv("ATHRYN_DUTY_TARGET_GHZ", raising=False)
    monkeypatch.setattr(duty.spicerun, "Corner", lambda: fake_corner(tmp_path))
    monkeypatch.setattr(duty, "nearest_band", lambda corner, target: (14, 6.47e9, 5))
    monkeypatch.setattr(duty, "seed_run", seed_run)
    status = duty.main()
    return status, capsys.readouterr()


def test_every_seed_prints_and_the_worst_is_named(monkeypatch, tmp_path, capsys):
    def seed_run(corner, blocks, band, seed):
        value = 48.4 if seed == 13 else 50.0 + seed / 100
        return value, value, 1.0

    status, output = run_main(monkeypatch, tmp_path, capsys, seed_run)
    assert status == 0
    figures = [line for line in output.out.splitlines() if line.startswith("duty_pct = ")]
    assert len(figures) == 20
    assert "# worst seed 13: 48.400%" in output.out.splitlines()


def test_a_failed_seed_fails_the_bench(monkeypatch, tmp_path, capsys):
    def seed_run(corner, blocks, band, seed):
        if seed == 7:
            raise spicerun.SimulationError("duty_b14_s07: ngspice stopped early")
        return 50.2, 50.2, 1.0

    status, output = run_main(monkeypatch, tmp_path, capsys, seed_run)
    assert status == 1
    assert len([line for line in output.out.splitlines() if line.startswith("duty_pct = ")]) == 19
    assert "seed 7: duty_b14_s07" in output.err

"""Datasheet plots: ring tuning curves and the lock transient at tt_25c.

Reads the run folders of `signoff sim signoff/athryn.toml ring --corner tt_25c` and of the loop bench
at tt_25c, or the folders given as arguments.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import spicerun  # noqa: E402

RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def run_folder(bench, corner="tt_25c"):
    folder = RUNS / f"athryn.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{folder.relative_to(ROOT)} is missing: run "
                         f"`signoff sim signoff/athryn.toml {bench} --corner {corner}` first")
    return folder


def tuning_curves(folder):
    path = folder / "ring_table.csv"
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in rows:
        vint = [float(row[key]) for key in ("vint_low", "vint_mid", "vint_high")]
        frequency = [float(row[key]) / 1e9 for key in ("f_low", "f_mid", "f_high")]
        axes.plot(vint, frequency, color="tab:blue", linewidth=0.8)
    for target in (5.6, 6.4, 7.2):
        axes.axhline(target, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vint (V), vprop at vcm")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring bands 0 to 31, tt_25c, schematic (ring bench)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_tt.png")


def lock_transient(folder):
    data = spicerun.read_wrdata(folder / "loop_settling.data")
    time = data["time"]
    errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], 0.35, skip=1)
    edges = measure.crossings(time, data["v(ref)"], 0.35, "rise")[1:][:len(errors)]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(edges * 1e9, errors * 1e12, linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("Phase step of 625 ps, tt_25c, N = 16 (loop bench settling run)")
    top.grid(True, linewidth=0.3)
    step = max(1, len(time) // 20000)
    bottom.plot(time[::step] * 1e9, data["v(vint)"][::step], label="vint", linewidth=0.8)
    bottom.plot(time[::step] * 1e9, data["v(vprop)"][::step], label="vprop", linewidth=0.5)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_tt.png")


def main(arguments):
    ring = pathlib.Path(arguments[0]) if len(arguments) > 0 else run_folder("ring")
    loop = pathlib.Path(arguments[1]) if len(arguments) > 1 else run_folder("loop")
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning_curves(ring)
    lock_transient(loop)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

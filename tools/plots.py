"""Datasheet plots: ring tuning curves and phase noise at tt_25c, and the lock transient at every corner.

Reads the run folders that `make signoff` leaves under build/signoff/athryn, or another run root
given as the argument.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

RUNS = ROOT / "build" / "signoff" / "athryn"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt_25c", "ss_125c", "ff_m40c")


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


def lock_transient(path, corner):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 40:
        raise SystemExit(f"{path} holds {len(rows)} cycles, too few for a lock transient")
    time = np.array([float(row["time_s"]) for row in rows]) * 1e9
    error = np.array([float(row["phase_error_s"]) for row in rows]) * 1e12
    vint = np.array([float(row["vint_v"]) for row in rows])
    vprop = np.array([float(row["vprop_v"]) for row in rows])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(time, error, linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Phase step of 625 ps, {corner}, N = 16 (loop bench settling run)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time, vint, label="vint", linewidth=0.8)
    bottom.plot(time, vprop, label="vprop", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V, sampled once a cycle")
    bottom.legend(loc="upper right")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / f"lock_{corner}.png")
    plt.close(figure)


def phase_noise(path):
    with open(path) as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        names = [name for name in reader.fieldnames if name != "frequency_hz"]
    if len(rows) < 10 or "total" not in names:
        raise SystemExit(f"{path} holds no phase noise table")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in names:
        level = np.array([float(row[name]) for row in rows])
        axes.semilogx(frequency, level, label=name, linewidth=1.4 if name == "total" else 0.9,
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title("Phase noise by source, tt_25c, N = 16\nmodel on schematic noise (model bench)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "phase_noise_tt.png")
    plt.close(figure)


def main(arguments):
    runs = pathlib.Path(arguments[0]) if arguments else RUNS
    ring = runs / "spec" / "ring" / "tt_25c"
    if not (ring / "ring_table.csv").is_file():
        raise SystemExit(f"{ring / 'ring_table.csv'} is missing: run `make signoff` first")
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning_curves(ring)
    noise = runs / "spec" / "model" / "tt_25c" / "phase_noise.csv"
    if noise.is_file():
        phase_noise(noise)
    else:
        print(f"no phase noise to plot: {noise} is missing", file=sys.stderr)
    missing = []
    for corner in CORNERS:
        path = runs / "spec" / "loop" / corner / "lock_transient.csv"
        if path.is_file():
            lock_transient(path, corner)
        else:
            missing.append(corner)
    if missing:
        print("no settling run to plot at " + ", ".join(missing), file=sys.stderr)
    return 1 if len(missing) == len(CORNERS) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

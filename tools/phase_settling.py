"""Phase error of a loop deck's wrdata file (time, ref, fb first), cycle by cycle."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
import spicerun  # noqa: E402


def main(path, level=0.35, held=32):
    data = spicerun.read_wrdata(path)
    time = data["time"]
    errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], level, skip=1)
    final = float(np.median(errors[-held:]))
    outside = np.flatnonzero(np.abs(errors - final) > 2e-12)
    settle = (outside[-1] + 1) * 2.5 if len(outside) else 0.0
    print(f"cycles {len(errors)}")
    print(f"first error {errors[0] * 1e12:.1f} ps")
    print(f"settled within 2 ps of {final * 1e12:.2f} ps after {settle:.0f} ns")
    print(f"largest error over the last {held} cycles {measure.settled_phase_error(errors, held) * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

"""Phase error of a loop deck's wrdata file (time, ref, fb first), cycle by cycle."""

import sys

from bench import measure, spicerun
from bench import transistor_loop as loop


def main(path, level=0.35):
    data = spicerun.read_wrdata(path)
    time = data["time"]
    errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], level, skip=1)
    settled = loop.settle_figures(errors)
    print(f"cycles {len(errors)}")
    print(f"first error {errors[0] * 1e12:.1f} ps")
    print(f"settled within 2 ps of {settled['offset'] * 1e12:.2f} ps after {settled['settle'] * 1e9:.0f} ns")
    print(f"largest error over the last {loop.HELD_CYCLES} cycles {settled['lock_error'] * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

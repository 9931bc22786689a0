"""Writes doc/crossings.rst from the logs of make crossings."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONFIGURATION = ROOT / "sweeps" / "crossings.toml"
CROSSINGS = ("ss_m40c", "ff_125c_lv", "ss_125c_p08", "ff_m40c_p12")
SIGNED = ("tt_25c", "ss_125c", "ff_m40c")
BENCHES = ("ring", "pump", "lpf", "divider", "pfd", "model")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

SOURCES = {
    "ring": "Schematic, ring bench with the wire loads as drawn.",
    "pump": "Schematic, pump bench.",
    "lpf": "Schematic, loop filter bench with the vcm buffer, its reference and the hold switch.",
    "divider": "Schematic, divider bench. No row reads this bench, so its count error is held to zero here.",
    "pfd": "Schematic, PFD bench with both pumps as its load.",
    "model": "Loop model on schematic block tables, model bench, worst over N = 14, 16 and 18.",
}

# the divider bench has no row, so it is held to its own count: every ratio right at 4 and 13 GHz
DIVIDER_ROWS = [
    {"name": "divider count error", "figure": "divider.count_error", "max": 0,
     "about": "Largest count error over N = 14, 16 and 18 at 4 and 13 GHz"},
]


def load(path, seen=None):
    """Rows and corners of a configuration with everything that it includes."""
    seen = seen if seen is not None else set()
    path = path.resolve()
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    rows, corners = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = load(ROOT / name, seen)
        rows += more_rows
        corners += more_corners
    return rows + data.get("spec", []), corners + data.get("corner", [])


def runs(roots):
    """The newest command.log of each bench and corner under the given folders."""
    found = {}
    for root in roots:
        logs = [*pathlib.Path(root).glob("spec/*/*/command.log"), *pathlib.Path(root).glob("*/spec/*/*/command.log")]
        for log in logs:
            bench = log.parent.parent.name
            corner = re.sub(r"_wire_scale_1\.0$", "", log.parent.name)
            key = bench, corner
            if key not in found or log.stat().st_mtime > found[key].stat().st_mtime:
                found[key] = log
    return found


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                values.setdefault(match.group(1), []).append(math.nan)
    return values


def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    if math.isnan(value):
        return -math.inf
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside)


def judge(row, log):
    """Worst figure of the row in one run and its verdict."""
    if log is None:
        return None, "not run"
    values = figures(log).get(row["figure"].split(".", 1)[1])
    if not values:
        return None, "bench failed"
    worst = min(values, key=lambda value: margin(row, value))
    if margin(row, worst) >= 0:
        return worst, "pass"
    return worst, "stretch miss" if row.get("stretch") else "miss"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:.4g}")
    if "max" in row:
        parts.append(f"at most {row['max']:.4g}")
    return " and ".join(parts) + unit


def cell(value, verdict):
    if value is None:
        return verdict
    return f"{value:.4g}, {verdict}"


def judged(row, corner):
    return corner in row.get("corners", [corner]) and not row.get("at")


def table(bench, rows, found, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row, limit"]
    lines += [f"     - {corner} (CI)" if corner in SIGNED else f"     - {corner}" for corner in corners]
    for row in rows:
        lines.append(f"   * - {row['name']}, {limit(row)}")
        for corner in corners:
            if judged(row, corner):
                lines.append(f"     - {cell(*judge(row, found.get((bench, corner))))}")
            else:
                lines.append("     - not judged")
    lines.append("   * - CPU s")
    for corner in corners:
        log = found.get((bench, corner))
        spent = figures(log).get("cpu_s") if log else None
        lines.append(f"     - {spent[-1]:.0f}" if spent else "     - none")
    return lines


def bench_rows(bench, rows, corners):
    if bench == "divider":
        return DIVIDER_ROWS
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench
            and any(judged(row, corner) for corner in corners)]


def summary(rows, found, corners):
    misses = []
    for bench in BENCHES:
        for row in bench_rows(bench, rows, corners):
            for corner in corners:
                if not judged(row, corner):
                    continue
                value, verdict = judge(row, found.get((bench, corner)))
                if verdict not in ("pass", "not run"):
                    shown = "" if value is None else f" {value:.4g}"
                    misses.append(f"{bench} {corner} {row['name']}{shown} {verdict}")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of the crossing runs")
    parser.add_argument("--signed", nargs="*", default=[],
                        help="output folders of runs at the signed corners, tabled beside the crossings")
    parser.add_argument("--write", help="the reStructuredText file to write the tables into")
    arguments = parser.parse_args()

    rows, _ = load(CONFIGURATION)
    found = runs(arguments.folders)
    signed = runs(arguments.signed)
    for (bench, corner), log in signed.items():
        if corner in SIGNED:
            found.setdefault((bench, corner), log)
    corners = list(CROSSINGS) + [corner for corner in SIGNED if any(key[1] == corner for key in signed)]

    misses = summary(rows, found, corners)
    print("\n".join(misses) if misses else "every row passed where it ran")
    if not arguments.write:
        return 0

    target = pathlib.Path(arguments.write)
    text = target.read_text()
    start = text.index(".. generated tables\n")
    lines = [".. generated tables", ""]
    for bench in BENCHES:
        title = f"{bench} bench"
        lines += [title, "-" * len(title), "", SOURCES[bench], ""]
        lines += table(bench, bench_rows(bench, rows, corners), found, corners)
        lines.append("")
    target.write_text(text[:start] + "\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from bench.spicerun import FIRST, Slot

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RUN = FLOW / "run.sh"
TIMING = FLOW / "timing.tcl"
SDC = FLOW / "athryn_ctrl.sdc"
STAGE = pathlib.Path("asap7") / "athryn_ctrl" / "base"

# Liberty lists of the flow's config.mk, with the conditions of the ASAP7 platform
CORNERS = {"slow": "SS Liberty, 0.63 V, 100 C", "fast": "FF Liberty, 0.77 V, 0 C"}
DERATE = (0.95, 1.05)
END_OF_TIMING = "athryn timing complete"


class FlowError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def route_violations(log, report):
    """Routing DRC violations left by the detailed router, from its log and its DRC report.

    The count is the router's last one; the report must exist, and be empty exactly when
    that count is zero.
    """
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router's log does not say that routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log holds no violation count")
    count = int(counts[-1])
    if (count == 0) != (report.strip() == ""):
        raise FlowError(f"the detailed router counted {count} violations but its DRC report disagrees")
    return count


def antenna_violations(log):
    """Nets and pins that break the antenna rule at the router's last check."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, re.MULTILINE)
    if not nets or not pins:
        raise FlowError("the detailed router's log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


def timing(log):
    """Worst setup and hold slack in ns, clock periods in ns and the cell count of one corner's log."""
    if END_OF_TIMING not in log:
        raise FlowError("the timing run stopped before its end")
    unit = re.search(r"^\s*time 1(ps|ns)\s*$", log, re.MULTILINE)
    if not unit:
        raise FlowError("the timing run's log holds no time unit")
    scale = {"ps": 1e-3, "ns": 1.0}[unit.group(1)]
    values = {}
    for check in ("max", "min"):
        match = re.search(rf"^worst slack {check} (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise FlowError(f"the timing run's log holds no worst {check} slack")
        try:
            slack = float(match.group(1))
        except ValueError:
            raise FlowError(f"worst {check} slack '{match.group(1)}' is not a number") from None
        if abs(slack) > 1e20:
            raise FlowError(f"worst {check} slack is {match.group(1)}, so no path was timed")
        values[check] = slack * scale
    clocks = {name: float(period) * scale for name, period in
              re.findall(r"^(\w+)\s+(\d+\.\d+)\s+\d+\.\d+\s+\d+\.\d+\s*$", log, re.MULTILINE)}
    if not clocks:
        raise FlowError("the timing run's log lists no clock")
    cells = re.search(r"^athryn cells (\d+) area (\S+) die (\S+) (\S+)\s*$", log, re.MULTILINE)
    if not cells:
        raise FlowError("the timing run's log holds no cell count")
    return {"setup_ns": values["max"], "hold_ns": values["min"], "clocks_ns": clocks,
            "cells": int(cells.group(1)), "area_um2": float(cells.group(2)),
            "die_um": (float(cells.group(3)), float(cells.group(4)))}


def run(command, log, cwd=ROOT):
    """Run one step with its output in log; return its CPU seconds."""
    # the flow is the longest single job, and its fault runs it again after every bench, so it goes first
    with Slot(priority=FIRST), open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {code}; see {log}")
    return usage.ru_utime + usage.ru_stime


def main():
    from bench.spicerun import figure, note

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("SIGNOFF_DIR is not set: run the bench through signoff") from None
    started = time.time()
    work = folder / "orfs"
    try:
        if work.exists():
            shutil.rmtree(work)
        flow_cpu = run([str(RUN), str(work), "finish"], folder / "flow.log")
        route_log = read(work / "logs" / STAGE / "5_2_route.log")
        drc = route_violations(route_log, read(work / "reports" / STAGE / "5_route_drc.rpt"))
        antenna_nets, antenna_pins = antenna_violations(route_log)
        corners = {}
        for corner in CORNERS:
            log = folder / f"timing_{corner}.log"
            cpu = run([str(RUN), str(work), "run", f"RUN_SCRIPT={TIMING}", f"RUN_LOG_NAME_STEM=timing_{corner}",
                       f"TIMING_CORNER={corner}", f"TIMING_SDC={SDC}", "NUM_CORES=1"], log)
            corners[corner] = timing(read(log)) | {"cpu_s": cpu}
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    first = corners["slow"]
    note(f"flow: ORFS asap7, synthesis at the slow corner, repair at slow and fast, {flow_cpu:.0f} CPU s")
    note("clocks: " + ", ".join(f"{name} {period:.4g} ns" for name, period in first["clocks_ns"].items()))
    note(f"cells: {first['cells']} without fill and taps, {first['area_um2']:.1f} um2 of cells, "
         f"die {first['die_um'][0]:.2f} by {first['die_um'][1]:.2f} um")
    note(f"derate: early {DERATE[0]}, late {DERATE[1]}, on cell and net delays, routed parasitics from OpenRCX")
    for corner, values in corners.items():
        note(f"{corner} ({CORNERS[corner]}): setup slack {values['setup_ns']:.4f} ns, "
             f"hold slack {values['hold_ns']:.4f} ns, {values['cpu_s']:.1f} CPU s")
    note(f"violations: {drc} routing DRC after detailed route, {antenna_nets} antenna nets "
         f"({antenna_pins} pins) at the router's last antenna check")
    figure("setup_slack_ns", min(values["setup_ns"] for values in corners.values()))
    figure("hold_slack_ns", min(values["hold_ns"] for values in corners.values()))
    figure("violations", drc + antenna_nets)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() + children.ru_utime + children.ru_stime)
    note(f"wall time: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

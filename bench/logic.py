import ast
import concurrent.futures
import dataclasses
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import numpy as np

from bench import spicerun
from model import trim
from model.blocks import Blocks, BlocksError
from model.plant import RATIOS, Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
CASE_MODULE = "logic_cases"
OUTPUTS = ("reg_rdata", "band", "icode", "pcode", "mode", "hold_sel", "pfd_en", "cal_up_i", "cal_dn_i",
           "cal_up_p", "cal_dn_p", "locked", "lost", "cal_fail", "ssc_en", "ssc_step")

# trim budgets of the loop parameters
KPROP_TOLERANCE = 0.10
OMEGA2_TOLERANCE = 0.25

# cases are shared out over this many simulator processes
WORKERS = int(os.environ.get("LOGIC_WORKERS", "3"))


class BenchError(RuntimeError):
    pass


class ReplayError(ValueError):
    pass


# counts that the logic took

@dataclasses.dataclass(frozen=True)
class Record:
    band: int
    hold: int
    pcode: int
    icode: int
    pfd_en: int
    cal: tuple
    count: int


@dataclasses.dataclass
class Expected:
    band: int
    pcode: int | None
    icode: int | None
    cal_fail: bool
    reason: str = ""
    pcodes: frozenset = frozenset()
    icodes: frozenset = frozenset()


QUIET = (0, 0, 0, 0)


def replay(records, band_min=0, kp=trim.Registers.kp, ki=trim.Registers.ki, icode_default=trim.Registers.icode):
    """The model's trim fed with the counts that the logic took, in the order it took them.

    Every count that the model asks for must be the next record, taken with the band, hold,
    codes and cal lines that the model sets; a missing, extra or differently taken count
    raises ReplayError.
    """
    queue = list(records)

    def take(what, **expect):
        if not queue:
            raise ReplayError(f"the logic took no count for {what}")
        record = queue.pop(0)
        for key, value in expect.items():
            if getattr(record, key) != value:
                raise ReplayError(f"{what}: the logic counted with {key} {getattr(record, key)}, "
                                  f"where the model counts with {value}")
        return record.count

    def band_count(band):
        return take(f"the search at band {band}", band=band, hold=trim.HOLD_CM, cal=QUIET, pfd_en=0)

    def reach_count(band, hold):
        side = "vlo" if hold == trim.HOLD_LOW else "vhi"
        return take(f"the reach at band {band} on {side}", band=band, hold=hold, cal=QUIET, pfd_en=0)

    searched, search_taken = trim.search_band(band_count, band_min)
    band, bracketed, _ = trim.reach(reach_count, searched, band_min)
    if not bracketed:
        expected = Expected(band, None, None, True, "no band brackets the target")
    else:
        up = take("the proportional count up", band=band, hold=trim.HOLD_CM, pcode=trim.PROP_TEST_CODE,
                  cal=(0, 0, 1, 0), pfd_en=0)
        down = take("the proportional count down", band=band, hold=trim.HOLD_CM, pcode=trim.PROP_TEST_CODE,
                    cal=(0, 0, 0, 1), pfd_en=0)
        pcode = trim.proportional_code(up, down, kp)
        if pcode is None:
            expected = Expected(band, None, None, True, "the proportional counts do not rise")
        else:
            first = take("the first integral count", band=band, hold=trim.HOLD_FREE, pcode=pcode,
                         icode=icode_default, cal=QUIET, pfd_en=0)
            second = take("the second integral count", band=band, hold=trim.HOLD_FREE, pcode=pcode,
                          icode=icode_default, cal=QUIET, pfd_en=0)
            below = trim.lock_below(search_taken, searched, band)
            icode = trim.integral_code(first, second, icode_default, ki, below)
            if icode is None:
                expected = Expected(band, pcode, None, True, "the integral counts do not rise")
            else:
                expected = Expected(band, pcode, icode, False)
    if queue:
        raise ReplayError(f"the logic took {len(queue)} more counts than the model")
    return expected


def codes_within_a_count(code_of, first, second):
    """Codes that two counts give when each of them may read one edge off."""
    codes = {code_of(first + a, second + b) for a in (-1, 0, 1) for b in (-1, 0, 1)}
    return frozenset(code for code in codes if code is not None)


def model_expected(blocks, mode, band_min=0):
    """Band and codes that the model's trim chooses on a plant of the same tables.

    The logic counts the edges of an oscillator that follows the plant's fb period a cycle
    at a time, so each of its counts may differ from the model's by one edge. Besides the
    model's codes, the codes that such counts give are accepted.
    """
    registers = trim.Registers(band_min=band_min)
    result = trim.calibrate(Plant(blocks, mode), registers, close_cycles=0)
    if result.cal_fail:
        return Expected(result.band, None, None, True, result.failure)
    pcodes = codes_within_a_count(lambda up, down: trim.proportional_code(up, down, registers.kp),
                                  result.count_up, result.count_down)
    icodes = codes_within_a_count(
        lambda first, second: trim.integral_code(first, second, result.test_code, registers.ki, result.below),
        result.count_first, result.count_second)
    return Expected(result.band, result.pcode, result.icode, False, pcodes=pcodes, icodes=icodes)


def compare(expected, band, pcode, icode, cal_fail):
    """Differences between the model's result and the logic's outputs, as sentences."""
    problems = []
    if bool(cal_fail) != expected.cal_fail:
        problems.append(f"cal_fail is {int(cal_fail)}, the model gives {int(expected.cal_fail)}")
    if band != expected.band:
        problems.append(f"band is {band}, the model gives {expected.band}")
    if not expected.cal_fail:
        for name, value, code, near in (("pcode", pcode, expected.pcode, expected.pcodes),
                                        ("icode", icode, expected.icode, expected.icodes)):
            if value != code and value not in near:
                alternatives = f" ({', '.join(map(str, sorted(near)))} with a count one edge off)" if near else ""
                problems.append(f"{name} is {value}, the model gives {code}{alternatives}")
    return problems


# loop gains after the trim

def gain_errors(kprop, omega2):
    """Sentences for each gain outside its trim budget; empty when both hold."""
    problems = []
    for name, value, target, tolerance in (("Kprop", kprop, trim.kprop_target(), KPROP_TOLERANCE),
                                           ("omega_n^2", omega2, trim.omega_n2_target(), OMEGA2_TOLERANCE)):
        error = value / target - 1
        if not abs(error) <= tolerance:
            problems.append(f"{name} is {value:.4g}, {error * 100:+.1f}% from {target:.3g} "
                            f"against +-{tolerance * 100:.0f}%")
    return problems


# band maps

# vint points of a kinked band about vcm; the monotone cubic bends only within 2 mV of vcm
KINK_OFFSETS = (-0.2, -0.12, -0.06, -0.03, -0.015, -0.006, -0.002, 0.0, 0.002, 0.006, 0.015, 0.03, 0.06,
                0.12, 0.2)

def corner_blocks(name):
    return Blocks.load(CASES / f"blocks_{name}.json")


def kinked_band(number, centre, vcm, below, above, kvp, scale):
    """Table band whose Kvi steps from below to above at vcm, and its prop table."""
    vint = [vcm + offset for offset in KINK_OFFSETS]
    frequency = [centre + scale * (below if offset < 0 else above) * offset for offset in KINK_OFFSETS]
    vprop = [vcm + offset for offset in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    prop = [centre + scale * kvp * (value - vcm) for value in vprop]
    return ({"band": number, "vint_v": vint, "frequency_hz": frequency},
            {"band": number, "vprop_v": vprop, "frequency_hz": prop})


def map_blocks(name):
    """A hand-written band map on the pumps, filter and varactors of its base file.

    Bands are quadratic fits, or tables whose Kvi steps at vcm where the map gives
    kvi_below_hz_per_v and kvi_above_hz_per_v. Gains are given at gain_reference_hz and scale
    with the square of each band's frequency, as a varactor's share of the ring's load does.
    The map may add the hold's time constant and the integral pump's idle current.
    """
    path = CASES / f"map_{name}.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BlocksError(f"{path.name}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path.name}: not valid JSON ({error.msg} at line {error.lineno})") from None
    kinked = "kvi_below_hz_per_v" in data
    keys = ("kvi_below_hz_per_v", "kvi_above_hz_per_v") if kinked else ("kvi_hz_per_v", "kvi2_hz_per_v2")
    try:
        base = Blocks.load(CASES / data["base"])
        generated_by = str(data["generated_by"])
        centres = data["band_f0_hz"]
        reference = float(data["gain_reference_hz"])
        gains = {key: float(data[key]) for key in keys + ("kvp_hz_per_v",)}
    except (KeyError, TypeError, ValueError) as error:
        raise BlocksError(f"{path.name}: missing or unreadable entry {error}") from None
    if not isinstance(centres, list) or len(centres) != 32:
        raise BlocksError(f"{path.name}: band_f0_hz must list 32 bands")
    ring = dict(base.data["ring"])
    vcm = base.ring.vcm
    bands = []
    props = []
    for number, centre in enumerate(centres):
        scale = (float(centre) / reference) ** 2
        if kinked:
            band, prop = kinked_band(number, float(centre), vcm, gains["kvi_below_hz_per_v"],
                                     gains["kvi_above_hz_per_v"], gains["kvp_hz_per_v"], scale)
            bands.append(band)
            props.append(prop)
        else:
            bands.append({"band": number, "fit": {"f0_hz": float(centre),
                                                  "kvi_hz_per_v": gains["kvi_hz_per_v"] * scale,
                                                  "kvi2_hz_per_v2": gains["kvi2_hz_per_v2"] * scale,
                                                  "kvp_hz_per_v": gains["kvp_hz_per_v"] * scale,
                                                  "span_v": float(data.get("span_v", 0.12))}})
    ring["bands"] = bands
    ring["prop"] = props
    divider = dict(base.data["divider"])
    if "divider_fmax_hz" in data:
        divider["fmax_hz"] = float(data["divider_fmax_hz"])
    filt = dict(base.data["filter"])
    pumps = json.loads(json.dumps(base.data["pumps"]))
    if "hold_tau_s" in data:
        filt["hold_tau_s"] = data["hold_tau_s"]
    if "idle_voltage_v" in data or "idle_a" in data:
        pumps["int"]["idle_voltage_v"] = data.get("idle_voltage_v")
        pumps["int"]["idle_a"] = data.get("idle_a")
    return base.replaced(ring=ring, divider=divider, filter=filt, pumps=pumps, generated_by=generated_by)


def scaled_blocks(blocks, scale):
    """The same tables with every band's frequency multiplied by scale."""
    ring = json.loads(json.dumps(blocks.data["ring"]))
    for entry in ring["bands"]:
        if "fit" in entry:
            for key in ("f0_hz", "kvi_hz_per_v", "kvi2_hz_per_v2", "kvp_hz_per_v"):
                entry["fit"][key] *= scale
        else:
            entry["frequency_hz"] = [value * scale for value in entry["frequency_hz"]]
    for entry in ring.get("prop", []):
        entry["frequency_hz"] = [value * scale for value in entry["frequency_hz"]]
    return blocks.replaced(ring=ring)


# spread-spectrum profile

# blocks of fb periods whose mean finds the slopes, and the share of the swing near each turning point
# that the fit leaves out
PROFILE_BLOCK = 256
TURN_SHARE = 0.12
FIT_SHARE = (0.2, 0.8)
SSC_FIGURES = "ssc_figures.json"


@dataclasses.dataclass(frozen=True)
class Turn:
    lower: bool
    cycle: float
    ppm: float


def profile_turns(codes, n):
    """Turning points of the spread that a step-code sequence makes, each fb period N + k/3 output periods.

    Block means of the spread find the slopes between turning points. On each slope a parabola is
    fitted to the summed phase, whose quantisation error stays within a few steps, and its
    derivative is the slope's line. Neighbouring lines meet at the turning points; a turning
    point needs a slope on each side.
    """
    codes = np.asarray(codes, dtype=float)
    blocks = len(codes) // PROFILE_BLOCK
    if blocks < 4:
        raise BenchError(f"{len(codes)} fb periods are too few for a profile")
    spread = codes[:blocks * PROFILE_BLOCK].reshape(blocks, PROFILE_BLOCK).mean(axis=1) / (3 * n) * 1e6
    low, high = spread.min(), spread.max()
    swing = high - low
    if not swing > 0:
        raise BenchError("the spread does not move")
    side = np.where(spread < low + TURN_SHARE * swing, -1, np.where(spread > high - TURN_SHARE * swing, 1, 0))

    # runs of blocks near a turning point; noise that splits a run leaves no slope between its parts
    runs = []
    for index, value in enumerate(side):
        if value and runs and runs[-1][0] == value:
            runs[-1][2] = index
        elif value:
            runs.append([value, index, index])

    phase = np.cumsum(codes) / (3 * n) * 1e6
    lines = []
    for before, after in zip(runs, runs[1:]):
        inside = np.arange(before[2] + 1, after[1])
        share = (spread[inside] - low) / swing
        inside = inside[(share > FIT_SHARE[0]) & (share < FIT_SHARE[1])]
        if len(inside) < 2:
            raise BenchError(f"the slope between fb periods {before[2] * PROFILE_BLOCK} and "
                             f"{after[1] * PROFILE_BLOCK} is too short to fit")
        cycles = np.arange(inside[0] * PROFILE_BLOCK, (inside[-1] + 1) * PROFILE_BLOCK)
        lines.append(np.polyder(np.polyfit(cycles + 1.0, phase[cycles], 2)))

    turns = []
    for run, left, right in zip(runs[1:-1], lines, lines[1:]):
        if left[0] == right[0]:
            raise BenchError("two neighbouring slopes are parallel")
        cycle = (right[1] - left[1]) / (left[0] - right[0])
        turns.append(Turn(run[0] < 0, float(cycle), float(np.polyval(left, cycle))))
    return turns


def profile_figures(codes, n, reference_hz):
    """Peak down-spread in ppm and modulation frequency in Hz of a step-code sequence in lock.

    The peak is the mean of the lower turning points, and the period twice the mean spacing of
    neighbouring turning points; fb runs at the reference's frequency in lock.
    """
    turns = profile_turns(codes, n)
    lower = [turn.ppm for turn in turns if turn.lower]
    if not lower or len(turns) < 2:
        raise BenchError(f"the sequence holds {len(turns)} turning points, too few for a period and a peak")
    period = 2 * float(np.mean(np.diff([turn.cycle for turn in turns])))
    return float(np.mean(lower)), reference_hz / period


def read_ssc_figures(folder):
    """Figures that the spread-spectrum cases left in their workers' folders."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob(f"worker*/{SSC_FIGURES}")):
        try:
            found.update(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise BenchError(f"{path} cannot be read: {error}") from None
    return found


# results

def case_names(module_path):
    """Names of the cocotb tests in the case module, in file order, and its listed misses."""
    path = pathlib.Path(module_path)
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"{path.name} cannot be read: {error}") from None
    names = []
    misses = None
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
        elif isinstance(node, ast.Assign) and [ast.unparse(target) for target in node.targets] == ["MISSES"]:
            try:
                misses = ast.literal_eval(node.value)
            except ValueError:
                raise BenchError(f"{path.name}: MISSES is not a plain dictionary") from None
    if not names:
        raise BenchError(f"{path.name} holds no cocotb test")
    if not isinstance(misses, dict):
        raise BenchError(f"{path.name} holds no MISSES dictionary")
    unknown = [name for name in misses if name not in names]
    if unknown:
        raise BenchError(f"{path.name} lists misses that are not cases: {', '.join(unknown)}")
    return names, misses


def read_results(path, names):
    """Each named case with True when it passed; a case with no result has failed."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path.name} is not readable XML: {error}") from None
    passed = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError(f"{path.name} holds a test case with no name")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        passed[name] = passed.get(name, True) and not bad
    return {name: passed.get(name, False) for name in names}


def read_reset_log(text):
    """Number of output ports that were ever unknown, from the reset testbench's report."""
    if "reset_tb done" not in text:
        raise BenchError("the reset testbench did not finish")
    found = {}
    for name, value in re.findall(r"^reset_tb port (\w+) (\S+)$", text, re.MULTILINE):
        if value not in ("0", "1"):
            raise BenchError(f"the reset testbench reported '{value}' for {name}")
        if name in found:
            raise BenchError(f"the reset testbench reported {name} twice")
        found[name] = int(value)
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise BenchError(f"the reset testbench did not report {', '.join(missing)}")
    return [name for name in OUTPUTS if found[name]]


# runs

def run_reset_test(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [str(TESTS / "reset_tb.sv")] + [str(path) for path in RTL]
    # limited by CPU time, not by the wall clock, since the bench runs under nice in CI
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"] + sources,
                           capture_output=True, text=True, preexec_fn=spicerun.cpu_limited(300))
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset testbench; see {folder / 'build.log'}")
    with spicerun.Slot():
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                             preexec_fn=spicerun.cpu_limited(600))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with exit {run.returncode}; see {folder / 'run.log'}")
    return read_reset_log(run.stdout)


def _run_cases(build_dir, folder, names):
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator as PYTHONPATH, and the cases must import
    # this tree's bench and model packages, not the installed ones, when a patched copy runs
    for path in (ROOT, TESTS):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    runner = get_runner("icarus")
    folder.mkdir(parents=True, exist_ok=True)
    pattern = r"\.(" + "|".join(re.escape(name) for name in names) + ")$"
    try:
        with spicerun.Slot():
            results = runner.test(test_module=CASE_MODULE, hdl_toplevel="logic_tb", hdl_toplevel_lang="verilog",
                                  build_dir=build_dir, test_dir=folder, results_xml=str(folder / "results.xml"),
                                  test_filter=pattern, log_file=folder / "cases.log")
    except SystemExit as stop:
        raise BenchError(f"the simulator stopped with {stop.code}; see {folder / 'cases.log'}") from None
    return read_results(results, names)


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    folder = folder.resolve()
    names, misses = case_names(TESTS / f"{CASE_MODULE}.py")
    build_dir = folder / "build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL + [TESTS / "logic_tb.sv"], hdl_toplevel="logic_tb", build_dir=build_dir,
                     always=True, log_file=folder / "build.log")
    except (SystemExit, subprocess.CalledProcessError):
        raise BenchError(f"iverilog failed on the cocotb testbench; see {folder / 'build.log'}") from None
    for path in folder.glob(f"worker*/{SSC_FIGURES}"):
        path.unlink()
    shares = [names[index::WORKERS] for index in range(WORKERS)]
    outcome = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(_run_cases, build_dir, folder / f"worker{index}", share)
                for index, share in enumerate(shares) if share]
        for job in jobs:
            outcome.update(job.result())
    return {name: outcome.get(name, False) for name in names}, misses


def main():
    from bench.spicerun import figure, note

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("SIGNOFF_DIR is not set: run the bench through signoff") from None
    try:
        unknown = run_reset_test(folder / "reset")
        outcome, misses = run_cases(folder / "cases")
        ssc = read_ssc_figures(folder / "cases")
    except (BenchError, BlocksError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in unknown:
        note(f"reset test: {name} was unknown after reset")
    failed = [name for name, passed in outcome.items() if not passed and name not in misses]
    note(f"cocotb cases: {sum(outcome.values())} of {len(outcome)} passed")
    for name in failed:
        note(f"failed case: {name}")
    note(f"listed misses: {len(misses)}")
    for name, reason in misses.items():
        state = "still fails" if not outcome[name] else "now passes"
        note(f"miss {name} ({state}): {reason}")
    # the profile case writes these; a case that stopped leaves its rows without a figure
    for key, name in (("mod_khz", "ssc_mod_khz"), ("peak_ppm", "ssc_peak_ppm")):
        if key in ssc:
            figure(name, ssc[key])
        else:
            note(f"{name}: not measured, since the spread-spectrum profile case did not finish")
    for key in sorted(key for key in ssc if key.endswith("notes")):
        for line in ssc[key]:
            note(line)
    figure("failures", len(failed))
    figure("unknown_outputs", len(unknown))
    figure("cases", len(outcome))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", time.process_time() + children.ru_utime + children.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())

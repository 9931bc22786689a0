"""Output duty cycle of the ring and buffer near one output frequency, over fixed mismatch seeds."""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from bench import measure, ring, spicerun
from bench.spicerun import figure, note

SEEDS = range(1, 21)
WORKERS = 6
TARGET_GHZ = 6.4

# the correction loop moved up to 0.1 points between the last two windows of a 20 ns run at ss_125c,
# and up to 0.021 points over 30 ns
RUN = 30e-9

# 19 cycles at 5.6 GHz
WINDOW = 3.5e-9

# a 2 ps step read every seed within 0.012 points of a 1 ps step at tt_25c
STEP = ring.COARSE_STEP

# the kit has no mismatch models, so every device gets its own threshold shift
SIGMA_ONE_FIN = 10e-3
TOPS = ("ring", "buffer")


class NetlistError(RuntimeError):
    pass


class OptionError(ValueError):
    pass


def target_frequency():
    """Output frequency in Hz to run near, 6.4 GHz unless ATHRYN_DUTY_TARGET_GHZ names another."""
    text = os.environ.get("ATHRYN_DUTY_TARGET_GHZ", str(TARGET_GHZ))
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and 1.0 <= value <= 20.0):
        raise OptionError(f"ATHRYN_DUTY_TARGET_GHZ must be a frequency in GHz, not {text!r}")
    return value * 1e9


def expand(path, depth=0):
    """Text of a netlist with its .include lines replaced by the files they name."""
    if depth > 8:
        raise NetlistError(f"{path}: includes nest too deep")
    path = pathlib.Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise NetlistError(f"{path}: .include names no file")
            name = pathlib.Path(words[1].strip().strip("'\""))
            lines.append(expand(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Subcircuits by lower-case name, as (ports, lines) with comments dropped and continuations joined."""
    blocks = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is not None:
                if not current[2]:
                    current[1].extend(line[1:].split())
                else:
                    current[2][-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            if current[0] in blocks:
                raise NetlistError(f"subcircuit {current[0]} is defined twice")
            blocks[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return blocks


def fin_count(words):
    """nfin times nf of one MOS instance line, split into words."""
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    if "delvtrand" in values or "m" in values:
        raise NetlistError(f"{words[0]} already carries delvtrand or m, so a drawn shift would be wrong")
    try:
        fins = int(values["nfin"]) * int(values.get("nf", "1"))
    except (KeyError, ValueError):
        raise NetlistError(f"{words[0]} has no whole nfin and nf") from None
    if fins < 1:
        raise NetlistError(f"{words[0]} has {fins} fins")
    return fins


def elaborate(blocks, cell, path, draw, shifts):
    """Definitions of a copy of cell and of every subcircuit inside it, one copy per instance.

    Each MOS device gets delvtrand from draw(fins), recorded in shifts under its
    instance path. Returns the copy's name and its definitions, innermost first.
    """
    if cell not in blocks:
        raise NetlistError(f"subcircuit {cell} is not defined")
    ports, lines = blocks[cell]
    name = f"{cell}_{path.replace('.', '_')}"
    definitions, body = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "mn":
            shift = draw(fin_count(words))
            shifts[f"{path}.{words[0].lower()}"] = shift
            body.append(f"{line} delvtrand={shift:.6e}")
        elif kind == "x":
            position = max(index for index, word in enumerate(words) if "=" not in word)
            child, child_definitions = elaborate(blocks, words[position].lower(), f"{path}.{words[0].lower()}",
                                                 draw, shifts)
            definitions += child_definitions
            body.append(" ".join(words[:position] + [child] + words[position + 1:]))
        elif kind in "rc":
            body.append(line)
        else:
            raise NetlistError(f"{cell}: no mismatch rule for '{line}'")
    definitions.append("\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]))
    return name, definitions


def mismatch_copies(blocks, seed, sigma=SIGMA_ONE_FIN, tops=TOPS):
    """Copies of the top cells for one seed, as (definitions, names, shifts).

    Every device draws a threshold shift from a normal distribution of sigma
    over the root of its fins, in netlist order from one generator per seed.
    """
    generator = np.random.default_rng(seed)

    def draw(fins):
        return float(generator.normal(0.0, sigma / math.sqrt(fins)))

    definitions, names, shifts = [], {}, {}
    for top in tops:
        names[top], copies = elaborate(blocks, top, f"x{top}", draw, shifts)
        definitions += copies
    return "\n\n".join(definitions), names, shifts


def nearest_band(corner, target):
    """Band whose frequency at vint = vprop = vcm is nearest target, by bisection of short runs."""
    known = {}

    def frequency(band):
        if band not in known:
            known[band] = ring.band_frequencies(corner, band, [corner.vcm], corner.vcm, None, ring.COARSE_STEP)[0]
        return known[band]

    # frequency falls as the band code rises
    fast, slow = 0, ring.BANDS - 1
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if frequency(middle) >= target:
            fast = middle
        else:
            slow = middle
    band = min((fast, slow), key=lambda number: abs(frequency(number) - target))
    return band, frequency(band), len(known)


def seed_run(corner, blocks, band, seed):
    """Settled duty in percent of one seed, the duty over the window before, and the run's CPU seconds."""
    definitions, names, _ = mismatch_copies(blocks, seed)
    vcm = corner.vcm
    data, _, ends = ring.simulate(corner, f"duty_b{band:02d}_s{seed:02d}", band, [(vcm, vcm)], RUN,
                                  ["v(clk_out)"], STEP, (definitions, names))
    late, early = ring.settled_duty(data["time"], data["v(clk_out)"], vcm, ends[-1], WINDOW)
    return late, early, data["cpu_s"]


def main():
    started = time.process_time()
    try:
        corner = spicerun.Corner()
        target = target_frequency()
        text = "\n".join([expand(corner.netlist)] + [expand(spicerun.SPICE / name) for name in ring.UPPER_LEVELS])
        blocks = subcircuits(text)
        mismatch_copies(blocks, SEEDS[0])
    except (spicerun.SimulationError, NetlistError, OptionError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1

    note(f"duty bench at {corner.label()}: ring and buffer into {ring.LOAD * 1e15:g} fF near {target / 1e9:g} GHz, "
         f"vint and vprop at vcm, seeds {SEEDS[0]} to {SEEDS[-1]}")
    note(f"every MOS device of ring and buffer shifts its threshold by delvtrand, normal with sigma "
         f"{SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin times nf, drawn for each instance")
    note("the divider that loads ring_out keeps nominal thresholds")
    try:
        band, frequency, runs = nearest_band(corner, target)
    except (spicerun.SimulationError, measure.MeasurementError) as error:
        print(f"duty bench failed in the band search: {error}", file=sys.stderr)
        return 1
    note(f"band {band} runs at {frequency / 1e9:.3f} GHz with no mismatch, from {runs} short runs")

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(seed_run, corner, blocks, band, seed) for seed in SEEDS}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spicerun.SimulationError, measure.MeasurementError, NetlistError) as error:
                failures.append(f"seed {seed}: {error}")

    for seed, (late, early, cpu) in results.items():
        note(f"seed {seed}: {late:.3f}%, {early:.3f}% over the window before, {cpu:.1f} CPU s")
        figure("duty_pct", late)
    if results:
        worst, index = measure.worst_duty([late for late, _, _ in results.values()])
        note(f"worst seed {list(results)[index]}: {worst:.3f}%")
    spice_cpu = sum(cpu for _, _, cpu in results.values())
    note(f"{spice_cpu:.0f} CPU s in the seed runs")
    figure("cpu_s", time.process_time() - started + cpu_children())
    if failures:
        for failure in failures:
            print(f"duty bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


def cpu_children():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())

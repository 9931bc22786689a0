import concurrent.futures
import math
import pathlib
import sys

import numpy as np

from bench import duty, measure, spicerun
from bench.spicerun import Corner, SimulationError, figure, note, run
from model import blocks as model_blocks
from model import loop as model_loop
from model import plant as model_plant
from model import ssc
from model import trim

RATIOS = {0: 14, 1: 16, 2: 18}
SWEEP_HZ = (4.0e9, 13.0e9)
TIMING_HZ = 6.4e9
TIMING_MODE = 1
OUTPUT_CYCLES = 10
TIMING_CYCLES = 3

# every flop powers up with q high, which lies on each mode's cycle
START_CYCLES = 4

# ring-driven counts
RING_LEVELS = ["ring_stage.sp", "ring.sp", "div789.sp"]
RING_RAMP = 1e-9
RING_START = 4e-9
LOAD = 10e-15


def ratio(mode):
    """Division of the ring's clock for a mode code (mode1 mode0)."""
    return RATIOS[mode]


def step(f_in_hz):
    # ASAP7 runs stop for want of convergence at steps above about 2 ps
    return min(2e-12, 1 / (50 * f_in_hz))


def circuit(corner, f_in_hz, mode, cycles):
    period = 1 / f_in_hz
    edge = min(10e-12, period / 8)
    vdd = corner.vdd
    levels = [vdd * ((mode >> bit) & 1) for bit in (0, 1)]
    tstop = cycles * period
    return "\n".join([
        f"Vdd vdd 0 {vdd}",
        f"Vdiv vdd_div 0 {vdd}",
        f"Vclk clk_source 0 pulse(0 {vdd} {period / 4:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        f"Vmode0 mode0_source 0 {levels[0]}",
        f"Vmode1 mode1_source 0 {levels[1]}",
        "",
        "* drivers",
        "Xclk_driver 0 vdd clk_source clk_mid INVx2_ASAP7_75t_L",
        "Xclk_buffer 0 vdd clk_mid clk INVx4_ASAP7_75t_L",
        "Rmode0 mode0_source mode0 1k",
        "Rmode1 mode1_source mode1 1k",
        "",
        "Xdiv2 clk q qb vdd_div 0 div2",
        "Xdiv789 q mode0 mode1 out vdd_div 0 div789",
        "",
        "* pfd and counter inputs on fb",
        "Xpfd_load 0 vdd out pfd_load INVx2_ASAP7_75t_L",
        "Xcounter_load 0 vdd out counter_load INVx2_ASAP7_75t_L",
        "",
        "* wires between blocks",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}" for net in ("clk_mid", "clk", "q", "qb", "out")],
        "",
        f".tran {step(f_in_hz):.4e} {tstop:.6e} 0 {step(f_in_hz):.4e} uic",
    ]), tstop


def rising_edges(time, value, vdd):
    """Crossings of vdd/2 going up, each after the signal has been below 0.3 vdd."""
    return measure.clean_rises(time, value, vdd / 2, 0.3 * vdd)


def simulate(corner, f_in_hz, mode, output_cycles=OUTPUT_CYCLES, name=None):
    cycles = START_CYCLES + int(np.ceil((output_cycles + 1.3) * ratio(mode)))
    body, tstop = circuit(corner, f_in_hz, mode, cycles)
    name = name or f"divider_{f_in_hz / 1e9:.1f}g_mode{mode}"
    waves = run(corner, name, body, includes=["div789.sp"], vectors=["v(clk)", "v(q)", "v(out)", "i(vdiv)"],
                tstop=tstop)
    time = waves["time"]
    waves["clk_edges"] = rising_edges(time, waves["v(clk)"], corner.vdd)
    waves["q_edges"] = rising_edges(time, waves["v(q)"], corner.vdd)
    out = rising_edges(time, waves["v(out)"], corner.vdd)
    waves["start"] = START_CYCLES / f_in_hz
    waves["out_edges"] = out[out > waves["start"]]
    return waves


def counted_error(clock_edges, out_edges, mode, output_cycles=OUTPUT_CYCLES):
    """Worst difference from N of the input edges in each output period; a stalled divider gives N."""
    division = ratio(mode)
    if len(out_edges) < output_cycles + 1:
        return division
    counts = measure.edges_per_period(clock_edges, out_edges[:output_cycles + 1])
    return measure.count_error(counts, division)


def count_error(corner, f_in_hz, mode, output_cycles=OUTPUT_CYCLES):
    """Count error over output_cycles output periods at one input frequency and mode code."""
    waves = simulate(corner, f_in_hz, mode, output_cycles)
    return counted_error(waves["clk_edges"], waves["out_edges"], mode, output_cycles)


def code_sources(mode, band):
    """Mode and band lines, each ramped with the supply through 1 kOhm."""
    lines = []
    for bit, name in ((mode & 1, "mode0"), (mode >> 1, "mode1")):
        lines += [f"V{name} {name}_source 0 pwl(0 0 {RING_RAMP:.3e} {{vdd*{bit}}})", f"R{name} {name}_source {name} 1k"]
    for index in range(5):
        level = (band >> index) & 1
        lines += [f"Vband{index} band{index}_source 0 pwl(0 0 {RING_RAMP:.3e} {{vdd*{level}}})",
                  f"Rband{index} band{index}_source band{index} 1k"]
    return lines


def ring_circuit(corner, band, vint, mode, tstop, max_step=1e-12):
    """The transistor ring driving div2 and div789, with the clock buffer and its load on ring_out."""
    lines = [
        f"Vsupply vdd 0 pwl(0 0 {RING_RAMP:.3e} {{vdd}})",
        f"Vbench vdd_bench 0 {{vdd}}",
        f"Vint vint_source 0 {vint:.6f}",
        "Rint vint_source vint 1k",
        "Vprop vprop_source 0 {vdd/2}",
        "Rprop vprop_source vprop 1k",
    ]
    lines += code_sources(mode, band)
    levels = " ".join(f"band{index}" for index in range(5))
    lines += [
        "",
        f"Xring vint vprop {levels} ring_out ring_node1 ring_node2 vdd 0 ring",
        "Xdiv2 ring_out half halfb vdd 0 div2",
        "Xdiv789 half mode0 mode1 fb vdd 0 div789",
        "Xbuffer ring_out clk_out vdd 0 buffer",
        f"Cload clk_out 0 {LOAD:.3e}",
        "Xpfd_load 0 vdd_bench fb pfd_load INVx2_ASAP7_75t_L",
        "Xcounter_load 0 vdd_bench fb counter_load INVx2_ASAP7_75t_L",
        "",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"
          for net in ("ring_out", "ring_node1", "ring_node2", "half", "halfb", "fb", "clk_out", "vint", "vprop")],
        "",
        "* the ring can rest at its midpoint after a symmetric ramp, so a short pulse starts it",
        f"Ikick ring_out 0 pulse(0 200u {RING_RAMP:.3e} 5p 5p 20p 1)",
        f".tran {max_step:.0e} {tstop:.6e} uic",
    ]
    return "\n".join(lines)


def ring_count(corner, band, vint, mode, f_floor, output_cycles=OUTPUT_CYCLES, name=None, max_step=1e-12):
    """Ring edges in each fb period with the transistor ring in one band at a fixed vint.

    Returns the count error, the counts, the ring frequency and the delay from a ring edge
    to the fb edge that it causes. f_floor is a frequency below the ring's, which sets the run.
    """
    division = ratio(mode)
    tstop = RING_START + (output_cycles + 2.5) * division / f_floor
    name = name or f"divider_ring_b{band:02d}_mode{mode}"
    waves = run(corner, name, ring_circuit(corner, band, vint, mode, tstop, max_step), includes=RING_LEVELS,
                vectors=["v(ring_out)", "v(half)", "v(fb)"], tstop=tstop)
    time, vdd = waves["time"], corner.vdd
    late = time > RING_START
    ring = rising_edges(time[late], waves["v(ring_out)"][late], vdd)
    half = rising_edges(time[late], waves["v(half)"][late], vdd)
    fb = rising_edges(time[late], waves["v(fb)"][late], vdd)
    if len(ring) < 2 * division:
        raise measure.MeasurementError(f"{name}: the ring gave {len(ring)} edges after start-up")
    fb = fb[fb > ring[0]]
    frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    error = counted_error(ring, fb, mode, output_cycles)
    counts = measure.edges_per_period(ring, fb[:output_cycles + 1]) if len(fb) > output_cycles else np.array([])
    delays = []
    for edge in fb:
        before = half[half < edge]
        if len(before):
            source = ring[ring < before[-1]]
            if len(source):
                delays.append(edge - source[-1])
    if not delays:
        raise measure.MeasurementError(f"{name}: no fb edge could be traced to a ring edge")
    return {"error": error, "counts": counts, "frequency": frequency, "delay": float(np.median(delays)),
            "cpu_s": waves["cpu_s"]}


def delay_and_power(waves, vdd):
    """Input edge to out edge, and the dividers' supply power over whole output cycles."""
    clk, q, out = waves["clk_edges"], waves["q_edges"], waves["out_edges"]
    if len(out) < 2:
        return math.nan, math.nan
    delays = []
    for edge in out:
        q_before = q[q < edge]
        if not len(q_before):
            continue
        clk_before = clk[clk < q_before[-1]]
        if len(clk_before):
            delays.append(edge - clk_before[-1])
    time, current = waves["time"], -waves["i(vdiv)"]
    window = (time >= out[0]) & (time <= out[-1])
    energy = np.trapezoid(current[window], time[window]) * vdd
    return float(np.mean(delays)), energy / (out[-1] - out[0])


# retiming chain and selector between div2 and div789 in the fractional run; the top's integer path
# is still div2 into div789
SELECT_LEVELS = ["retime.sp", "select_slice.sp", "balanced_nand3.sp", "balanced_nor2.sp", "phase_select.sp"]
FRACTION_LEVELS = ["ring_stage.sp", "ring.sp", "ring_dummy.sp"] + SELECT_LEVELS + ["div789.sp"]
PHASES = tuple(f"p{index}" for index in range(6))

# ngspice stopped with a timestep too small halfway through these decks at tt_25c with its default options,
# and went through with gmin stepping off and a tighter vntol at about the same CPU, so that comes first;
# at ff_m40c the ring's start stopped on vint with every line but gear integration
RETRY_OPTIONS = (".option gminsteps=0 vntol=1e-5", "", ".option rshunt=1e12 gminsteps=0 vntol=1e-5",
                 ".option method=gear")


# fractional run
BLOCKS = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases"
SPREAD_CODE = 15
MID_SPREAD_CYCLE = ssc.HALF_PROFILE // 2
MID_CYCLES = 4
# eight steps back and seven forward, each past a whole turn of six
BACK_TURN = (-2,) * 4
FORWARD_TURN = (1,) * 7
# the dividers usually give two fb edges before ssc_en rises, but at ff_m40c with seed 2 they gave four,
# two of them while the ring started, and the first -2 came before ssc_en; so six zeros lead the codes,
# and the run is long enough for four of them after ssc_en
LEAD_CYCLES = 6
TAIL_CYCLES = 1
FB_HZ = 400e6
SSC_START = RING_START + 2e-9
# a 2 ps maximum step, as the model bench's ring counts take
FRACTION_STEP = 2e-12
SEEDS = (1, 2, 3)
SEED_MODE = 1
# every run of the bench at once; the run slots hold them to the cores
WORKERS = 13
# the largest step error that keeps the spur row in the model, smallest over corners and N
STEP_ERROR_LIMIT = 0.10e-12
# the adc bridge's default delay of 1 ns put the code change between the two move slots
BRIDGE_DELAY = 1e-12
STATE_DELAY = 5e-12
STEP_EDGE = 10e-12
MISMATCH_INSTANCES = (("ring", "xring"), ("div2", "xdiv2"), ("retime", "xretime"), ("phase_select", "xselect"),
                      ("div789", "xdiv789"), ("buffer", "xbuffer"), ("ring_dummy", "xdummy1"),
                      ("ring_dummy", "xdummy2"))
# data and clock pin of each retiming flop, behind retime's clock buffers
RETIME_FLOPS = (("flop 1", "v(half)", "v(xretime.clock1)"), ("flop 2", "v(xretime.q1)", "v(xretime.clock2)"),
                ("flop 3", "v(xretime.q2)", "v(xretime.clock3)"))


def code_sequence(n, mid_cycles=MID_CYCLES, forced=True):
    """Step codes from power-up: zeros across ssc_en's rise, the modulator at mid-spread, the forced turns."""
    mid = list(ssc.step_codes(n, SPREAD_CODE, MID_SPREAD_CYCLE + mid_cycles)[MID_SPREAD_CYCLE:])
    turns = list(BACK_TURN + FORWARD_TURN) if forced else []
    return [0] * LEAD_CYCLES + [int(code) for code in mid] + turns + [0] * TAIL_CYCLES


def state_table(codes):
    """A clocked state machine that steps to the next code on each fb rising edge, holding the last."""
    lines = []
    for index, code in enumerate(codes):
        if not -2 <= code <= 1:
            raise measure.MeasurementError(f"step code {code} lies outside -2 to +1")
        bits = code & 3
        following = min(index + 1, len(codes) - 1)
        lines.append(f"{index} {bits & 1}s {bits >> 1}s 0 -> {following}")
    return "\n".join(lines) + "\n"


def trim_point(corner, mode):
    """Band and locked vint of the model's trim on this corner's committed tables."""
    path = BLOCKS / f"blocks_{corner.name}.json"
    tables = model_blocks.Blocks.load(path)
    result = trim.calibrate(model_plant.Plant(tables, mode))
    if result.cal_fail:
        raise measure.MeasurementError(f"the model's trim failed at N {ratio(mode)}: {result.failure}")
    return result.band, model_loop.locked_vint(tables, mode, result.band), tables.filter.vcm_v


def mismatch_cells(blocks, seed, instances=MISMATCH_INSTANCES, sigma=duty.SIGMA_ONE_FIN):
    """Copies of each instance's cell with drawn threshold shifts, as (definitions, names by instance)."""
    generator = np.random.default_rng(seed)

    def draw(fins):
        return float(generator.normal(0.0, sigma / math.sqrt(fins)))

    definitions, names, shifts = [], {}, {}
    for cell, instance in instances:
        names[instance], copies = duty.elaborate(blocks, cell, instance, draw, shifts)
        definitions += copies
    return "\n\n".join(definitions), names


def fractional_circuit(corner, band, vint, vprop, mode, states, tstop, max_step=FRACTION_STEP, copies=None):
    """The transistor ring driving div2, retime, the selector and div789, with the buffer and dummies.

    The step code comes from a clocked state machine on fb, so each code changes just after an fb edge
    as the logic's register does. Retime and the selector have a supply of their own.
    """
    definitions, names = copies or ("", {})

    def cell(instance, name):
        return names.get(instance, name)

    lines = [
        f"Vsupply vdd 0 pwl(0 0 {RING_RAMP:.3e} {{vdd}})",
        f"Vselect vdd_select 0 pwl(0 0 {RING_RAMP:.3e} {{vdd}})",
        "Vbench vdd_bench 0 {vdd}",
        f"Vint vint_source 0 {vint:.6f}",
        "Rint vint_source vint 1k",
        f"Vprop vprop_source 0 {vprop:.6f}",
        "Rprop vprop_source vprop 1k",
        f"Vssc ssc_en_source 0 pwl(0 0 {SSC_START:.4e} 0 {SSC_START + 20e-12:.4e} {{vdd}})",
        "Rssc ssc_en_source ssc_en 1k",
    ]
    lines += code_sources(mode, band)
    levels = " ".join(f"band{index}" for index in range(5))
    phases = " ".join(PHASES)
    lines += [
        "",
        definitions,
        f"Xring vint vprop {levels} ring_out ring_node1 ring_node2 vdd 0 {cell('xring', 'ring')}",
        f"Xdiv2 ring_out half halfb vdd 0 {cell('xdiv2', 'div2')}",
        f"Xretime half ring_out ring_node1 ring_node2 {phases} vdd_select 0 {cell('xretime', 'retime')}",
        f"Xselect {phases} step0 step1 ssc_en fb selected vdd_select 0 {cell('xselect', 'phase_select')}",
        f"Xdiv789 selected mode0 mode1 fb vdd 0 {cell('xdiv789', 'div789')}",
        f"Xbuffer ring_out clk_out vdd 0 {cell('xbuffer', 'buffer')}",
        f"Cload clk_out 0 {LOAD:.3e}",
        f"Xdummy1 ring_node1 vdd 0 {cell('xdummy1', 'ring_dummy')}",
        f"Xdummy2 ring_node2 vdd 0 {cell('xdummy2', 'ring_dummy')}",
        "Xpfd_load 0 vdd_bench fb pfd_load INVx2_ASAP7_75t_L",
        "Xcounter_load 0 vdd_bench fb counter_load INVx2_ASAP7_75t_L",
        "",
        "* step code, registered on fb's rising edge",
        "Afb [fb] [fb_digital] fb_bridge",
        f".model fb_bridge adc_bridge(in_low={{vdd*0.3}} in_high={{vdd*0.7}} rise_delay={BRIDGE_DELAY:.0e} "
        f"fall_delay={BRIDGE_DELAY:.0e})",
        "Alow low_digital code_low",
        ".model code_low d_pulldown",
        "Acode [low_digital] fb_digital low_digital [step0_digital step1_digital] code_table",
        f".model code_table d_state(clk_delay={STATE_DELAY:.0e} reset_delay={STATE_DELAY:.0e} "
        f"state_file=\"{states}\" reset_state=0)",
        "Astep [step0_digital step1_digital] [step0_source step1_source] step_bridge",
        f".model step_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise={STEP_EDGE:.0e} "
        f"t_fall={STEP_EDGE:.0e})",
        "Rstep0 step0_source step0 1k",
        "Rstep1 step1_source step1 1k",
        "",
        *[f"Cwire_{net} {net} 0 {{0.15f*wire_scale*cfactor}}"
          for net in ("ring_out", "ring_node1", "ring_node2", "half", "halfb", *PHASES, "selected", "fb", "clk_out", "vint", "vprop", "step0",
                      "step1", "ssc_en")],
        "",
        "* the ring can rest at its midpoint after a symmetric ramp, so a short pulse starts it",
        f"Ikick ring_out 0 pulse(0 200u {RING_RAMP:.3e} 5p 5p 20p 1)",
        f".tran {max_step:.0e} {tstop:.6e} uic",
    ]
    return "\n".join(lines)


FRACTION_VECTORS = ["v(ring_out)", "v(xretime.clock1)", "v(xretime.clock2)", "v(xretime.clock3)", "v(half)",
                    "v(xretime.q1)", "v(xretime.q2)",
                    *[f"v({phase})" for phase in PHASES], "v(selected)", "v(fb)", "v(step0)", "v(step1)",
                    "i(vselect)"]


def transitions(time, value, vdd):
    """Crossings of vdd/2 either way, in time order."""
    both = np.concatenate((measure.crossings(time, value, vdd / 2, "rise"),
                           measure.crossings(time, value, vdd / 2, "fall")))
    return np.sort(both)


def flop_margins(clock_edges, data_edges):
    """Least time from a data transition to the clock edge after it, and from a clock edge to the next."""
    setups, holds = [], []
    for edge in clock_edges:
        before, after = data_edges[data_edges < edge], data_edges[data_edges >= edge]
        if len(before) and len(after):
            setups.append(edge - before[-1])
            holds.append(after[0] - edge)
    if not setups:
        raise measure.MeasurementError("no clock edge lies between two data transitions")
    return float(min(setups)), float(min(holds))


def codes_of_periods(time, step0, step1, fb_edges, vdd):
    """The step code that each fb period ran with, read halfway through it."""
    middles = (fb_edges[:-1] + fb_edges[1:]) / 2
    low = np.interp(middles, time, step0) > vdd / 2
    high = np.interp(middles, time, step1) > vdd / 2
    return low.astype(int) - 2 * high.astype(int)


def local_periods(ring_edges, starts, stops):
    """Mean ring period between each pair of times."""
    periods = []
    for start, stop in zip(starts, stops):
        inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
        if len(inside) < 2:
            raise measure.MeasurementError("too few ring edges to time a period")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return np.array(periods)


def period_errors(fb_edges, ring_edges, codes, n):
    """Each fb period less its ideal (N + k/3) T0, with T0 the ring's mean period over that fb period."""
    lengths = np.diff(fb_edges)
    periods = local_periods(ring_edges, fb_edges[:-1], fb_edges[1:])
    return lengths - (n + np.asarray(codes) / ssc.STEPS_PER_PERIOD) * periods, periods


def even_edges(ring_edges, half_edges):
    """The ring edge before each of div2's rising edges, on which phase 0's edges also fall."""
    index = np.searchsorted(ring_edges, half_edges) - 1
    return ring_edges[index[index >= 0]]


def positions(selected_edges, even, delay, period):
    """Position (0 to 5) and offset from its ideal of each selected edge.

    delay is position 0's lag behind its even ring edge. An edge more than a quarter step from every
    position raises, since no phase could have made it.
    """
    step = period / ssc.STEPS_PER_PERIOD
    found, offsets = [], []
    for edge in selected_edges:
        before = even[even <= edge - delay + step / 2]
        if not len(before):
            found.append(-1)
            offsets.append(math.nan)
            continue
        lag = edge - before[-1] - delay
        position = int(round(lag / step))
        offset = lag - position * step
        if not 0 <= position <= 5 or abs(offset) > step / 4:
            raise measure.MeasurementError(f"a selected edge at {edge * 1e9:.4f} ns fits no position")
        found.append(position)
        offsets.append(offset)
    return np.array(found), np.array(offsets)


def step_errors(found, offsets):
    """Each step p(i) to p(i+1) less T0/3, from the mean offset of every position."""
    means = []
    for position in range(6):
        chosen = offsets[found == position]
        if not len(chosen):
            raise measure.MeasurementError(f"position {position} was never selected")
        means.append(float(np.mean(chosen)))
    means = np.array(means)
    return np.roll(means, -1) - means


def interval_faults(selected_edges, period):
    """Selected intervals that are not 5, 6 or 7 thirds of a period to within a sixth: lost or doubled edges."""
    thirds = np.diff(selected_edges) / (period / ssc.STEPS_PER_PERIOD)
    return int(np.sum((np.abs(thirds - np.round(thirds)) > 0.5) | (np.round(thirds) < 5) | (np.round(thirds) > 7)))


def move_faults(found, selected_edges, fb_edges, codes):
    """fb periods over which the position moved by other than the code, wrapping round six."""
    faults = 0
    for start, stop, code in zip(fb_edges[:-1], fb_edges[1:], codes):
        first = np.flatnonzero(selected_edges > start)
        last = np.flatnonzero(selected_edges > stop)
        if not len(first) or not len(last):
            faults += 1
            continue
        moved = (found[last[0]] - found[first[0]] + 3) % 6 - 3
        faults += int(moved != code)
    return faults


def phases_in_order(phase_edges, period):
    """1 when after each edge of p0 the other phases rise in order, a third of a period apart within a sixth."""
    step = period / ssc.STEPS_PER_PERIOD
    counted = 0
    for edge in phase_edges[0][:-1]:
        times = [edge]
        for later in phase_edges[1:]:
            after = later[later > times[-1]]
            if not len(after):
                break
            times.append(after[0])
        if len(times) < 6:
            continue
        counted += 1
        gaps = np.diff(times)
        if np.any(np.abs(gaps - step) > step / 2):
            return 0
    return 1 if counted else 0


def fractional_run(corner, mode, band, vint, vprop, codes, name, copies=None, max_step=FRACTION_STEP):
    """One run of the fractional divider; returns its measurements."""
    n = ratio(mode)
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    states = folder / f"{name}.states"
    states.write_text(state_table(codes))
    tstop = SSC_START + (len(codes) - LEAD_CYCLES + 6) * 1.05 / FB_HZ
    body = fractional_circuit(corner, band, vint, vprop, mode, states, tstop, max_step, copies)
    waves = spicerun.run_options(corner, name, body, RETRY_OPTIONS, includes=FRACTION_LEVELS,
                                 vectors=FRACTION_VECTORS, tstop=tstop)
    return measure_fraction(waves, corner.vdd, n, codes, name)


def measure_fraction(waves, vdd, n, codes, name):
    time = waves["time"]
    late = time > RING_START
    time_late = time[late]

    def rises(vector):
        return rising_edges(time_late, waves[vector][late], vdd)

    ring = rises("v(ring_out)")
    half = rises("v(half)")
    selected = rises("v(selected)")
    fb = rises("v(fb)")
    if len(ring) < 8 * n or len(fb) < 4:
        raise measure.MeasurementError(f"{name}: the ring or fb gave too few edges")
    period = float(np.median(np.diff(ring)))
    even = even_edges(ring, half)

    # position 0's delay, before ssc_en rises
    before = selected[selected < SSC_START]
    if len(before) < 3:
        raise measure.MeasurementError(f"{name}: too few selected edges before ssc_en")
    lags = [edge - even[even < edge][-1] for edge in before[1:] if len(even[even < edge])]
    delay = float(np.median(lags))
    selected = selected[selected > before[0]]
    found, offsets = positions(selected, even, delay, period)
    errors = step_errors(found, offsets)

    # fb periods after ssc_en
    fb = fb[fb > SSC_START]
    codes_read = codes_of_periods(time, waves["v(step0)"], waves["v(step1)"], fb, vdd)
    wanted = [code for code in codes if code]
    if sum(1 for code in codes_read if code) < len(wanted):
        raise measure.MeasurementError(f"{name}: the run ended before the whole code sequence")
    deviations, periods = period_errors(fb, ring, codes_read, n)

    margins = {}
    for flop, data, clock in RETIME_FLOPS:
        clock_edges = rises(clock)
        data_edges = transitions(time_late, waves[data][late], vdd)
        margins[flop] = flop_margins(clock_edges, data_edges)

    phase_edges = [rises(f"v({phase})") for phase in PHASES]
    window = (time >= fb[0]) & (time <= fb[-1])
    power = -np.trapezoid(waves["i(vselect)"][window], time[window]) * vdd / (fb[-1] - fb[0])
    return {
        "name": name, "n": n, "period": period, "codes": codes_read, "deviations": deviations,
        "periods": periods, "step_errors": errors, "margins": margins,
        "order": phases_in_order(phase_edges, period),
        "intervals": interval_faults(selected, period), "moves": move_faults(found, selected, fb, codes_read),
        "power": power, "cpu_s": waves["cpu_s"],
    }


def report_fraction(result, limit=STEP_ERROR_LIMIT):
    """Notes for one run; returns the count of periods off by more than limit, or lost and doubled edges."""
    name, n, period = result["name"], result["n"], result["period"]
    note(f"{name}: ring at {1e-9 / period:.4f} GHz, T0 {period * 1e12:.2f} ps, {result['cpu_s']:.0f} CPU s")
    for index, (code, deviation, local) in enumerate(zip(result["codes"], result["deviations"], result["periods"])):
        actual = n + code / ssc.STEPS_PER_PERIOD + deviation / local
        note(f"{name} fb period {index}: {actual:.4f} T0 against {n + code / 3:.4f} (k {code:+d}), "
             f"off by {deviation * 1e12:+.3f} ps")
    for flop, (setup, hold) in result["margins"].items():
        note(f"{name} {flop}: setup {setup * 1e12:.2f} ps ({setup / period:.3f} T0), "
             f"hold {hold * 1e12:.2f} ps ({hold / period:.3f} T0)")
    steps = ", ".join(f"{index}->{(index + 1) % 6} {error * 1e12:+.3f}"
                      for index, error in enumerate(result["step_errors"]))
    note(f"{name} step errors in ps against T0/3: {steps}")
    note(f"{name}: phases in order {result['order']}, {result['intervals']} selected intervals off the "
         f"5, 6 or 7 thirds, {result['moves']} fb periods whose move differs from the code")
    off = int(np.sum(np.abs(result["deviations"]) > limit))
    gross = int(np.sum(np.abs(result["deviations"]) > period / 6))
    note(f"{name}: {off} fb periods off by more than {limit * 1e12:.2f} ps, {gross} by more than a half step")
    return off + result["intervals"] + result["moves"]


def seed_sequence(n):
    """Zeros across ssc_en's rise, the backward turn that visits every position, and two forward moves."""
    return [0] * LEAD_CYCLES + list(BACK_TURN) + [1, 1] + [0] * TAIL_CYCLES


def fractional(corner, pool):
    """Every N at the trim's band, then the mismatch seeds at N 16, submitted to pool; returns the runs."""
    note(f"fractional divider on the transistor ring at {corner.label()}: the band and locked vint of the "
         f"model's trim on tests/cases/blocks_{corner.name}.json, vprop at vcm")
    note(f"the step code comes from model.ssc at spread code {SPREAD_CODE} from cycle {MID_SPREAD_CYCLE} "
         f"(mid-spread) for {MID_CYCLES} fb periods, then {len(BACK_TURN)} periods of -2 and "
         f"{len(FORWARD_TURN)} of +1, each past a whole turn")
    note(f"mismatch seeds {SEEDS[0]} to {SEEDS[-1]} at N {ratio(SEED_MODE)}, the backward turn and two forward moves: "
         f"every MOS device "
         f"of ring, div2, retime, selector, div789, buffer and dummies shifts its threshold by delvtrand, normal "
         f"with sigma {duty.SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin times nf")
    text = "\n".join([duty.expand(corner.netlist)] + [duty.expand(spicerun.SPICE / level) for level in FRACTION_LEVELS])
    blocks = duty.subcircuits(text)
    jobs = {}
    for mode in RATIOS:
        band, vint, vprop = trim_point(corner, mode)
        note(f"N {ratio(mode)}: band {band}, vint {vint:.4f} V")
        jobs[f"fraction_n{ratio(mode)}"] = pool.submit(fractional_run, corner, mode, band, vint, vprop,
                                                       code_sequence(ratio(mode)), f"fraction_n{ratio(mode)}")
        if mode == SEED_MODE:
            for seed in SEEDS:
                copies = mismatch_cells(blocks, seed)
                label = f"fraction_n{ratio(mode)}_s{seed}"
                jobs[label] = pool.submit(fractional_run, corner, mode, band, vint, vprop,
                                          seed_sequence(ratio(mode)), label, copies)
    return jobs


def fractional_results(jobs):
    results, failures = {}, []
    for label, job in jobs.items():
        try:
            results[label] = job.result()
        except (SimulationError, measure.MeasurementError) as error:
            failures.append(f"{label}: {error}")
    return results, failures


def fractional_figures(results, limit=STEP_ERROR_LIMIT):
    miscounted = sum(report_fraction(result, limit) for result in results.values())
    setups = [setup for result in results.values() for setup, _ in result["margins"].values()]
    holds = [hold for result in results.values() for _, hold in result["margins"].values()]
    setup_frac = min(setup / result["period"] for result in results.values()
                     for setup, _ in result["margins"].values())
    hold_frac = min(hold / result["period"] for result in results.values() for _, hold in result["margins"].values())
    worst = max(float(np.max(np.abs(result["step_errors"]))) for result in results.values())
    figure("ssc_phase_order", min(result["order"] for result in results.values()))
    figure("ssc_setup_margin_ps", min(setups) * 1e12)
    figure("ssc_hold_margin_ps", min(holds) * 1e12)
    figure("ssc_setup_margin_frac", setup_frac)
    figure("ssc_hold_margin_frac", hold_frac)
    figure("ssc_miscounted", miscounted)
    figure("ssc_step_error_ps", worst * 1e12)
    nominal = results.get(f"fraction_n{ratio(SEED_MODE)}")
    if nominal is not None:
        note(f"retime and selector power from their own supply over the N {ratio(SEED_MODE)} run, "
             f"ring at {1e-9 / nominal['period']:.3f} GHz")
        figure("ssc_power_uw", nominal["power"] * 1e6)
    return sum(result["cpu_s"] for result in results.values())


def integer(corner):
    """Count errors across the sweep, and delay and power at the timing point; returns the bench's status."""
    note(f"dividers at {corner.label()}, clock through INVx2 and INVx4, fb loaded by two INVx2")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        counts = {(f_in_hz, mode): pool.submit(simulate, corner, f_in_hz, mode)
                  for f_in_hz in SWEEP_HZ for mode in RATIOS}
        timed = pool.submit(simulate, corner, TIMING_HZ, TIMING_MODE, TIMING_CYCLES, name="divider_timing")
        cpu = 0.0
        errors = {}
        try:
            for (f_in_hz, mode), job in counts.items():
                waves = job.result()
                cpu += waves["cpu_s"]
                errors[f_in_hz, mode] = counted_error(waves["clk_edges"], waves["out_edges"], mode)
                note(f"{f_in_hz / 1e9:.1f} GHz N {ratio(mode)}: count error {errors[f_in_hz, mode]}")
            waves = timed.result()
            cpu += waves["cpu_s"]
            timing = delay_and_power(waves, corner.vdd)
        except SimulationError as error:
            print(error, file=sys.stderr)
            return 1

    fmax = 0.0
    for f_in_hz in SWEEP_HZ:
        if any(errors[f_in_hz, mode] for mode in RATIOS):
            break
        fmax = f_in_hz
    figure("count_error", max(errors.values()))
    figure("fmax_ghz", fmax / 1e9)
    figure("delay_ps", timing[0] * 1e12)
    figure("power_mw", timing[1] * 1e3)
    note(f"the sweep ends at {SWEEP_HZ[-1] / 1e9:.1f} GHz, so fmax is a lower bound when every point counts right")
    figure("cpu_s", cpu)
    return 0


def fraction(corner):
    """The fractional runs on the transistor ring and their figures; returns the bench's status."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            jobs = fractional(corner, pool)
        except (SimulationError, measure.MeasurementError, duty.NetlistError, OSError,
                model_blocks.BlocksError, model_plant.PlantError, trim.TrimError) as error:
            print(f"fractional run failed: {error}", file=sys.stderr)
            return 1
        results, failures = fractional_results(jobs)
    if results:
        figure("cpu_s", fractional_figures(results))
    for failure in failures:
        print(f"fractional run failed: {failure}", file=sys.stderr)
    return 1 if failures or not results else 0


def main(arguments):
    if arguments not in ([], ["--fraction"]):
        print(f"unknown arguments {' '.join(arguments)}; the bench takes --fraction or nothing", file=sys.stderr)
        return 2
    corner = Corner()
    return fraction(corner) if arguments else integer(corner)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import math
import sys

import numpy as np

from bench import measure
from bench.spicerun import Corner, SimulationError, figure, note, run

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
    for bit, name in ((mode & 1, "mode0"), (mode >> 1, "mode1")):
        lines += [f"V{name} {name}_source 0 pwl(0 0 {RING_RAMP:.3e} {{vdd*{bit}}})", f"R{name} {name}_source {name} 1k"]
    for index in range(5):
        level = (band >> index) & 1
        lines += [f"Vband{index} band{index}_source 0 pwl(0 0 {RING_RAMP:.3e} {{vdd*{level}}})",
                  f"Rband{index} band{index}_source band{index} 1k"]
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
          for net in ("ring_out", "half", "halfb", "fb", "clk_out", "vint", "vprop")],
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


def main():
    corner = Corner()
    note(f"dividers at {corner.label()}, clock through INVx2 and INVx4, fb loaded by two INVx2")
    cpu = 0.0
    errors = {}
    try:
        for f_in_hz in SWEEP_HZ:
            for mode in RATIOS:
                waves = simulate(corner, f_in_hz, mode)
                cpu += waves["cpu_s"]
                errors[f_in_hz, mode] = counted_error(waves["clk_edges"], waves["out_edges"], mode)
                note(f"{f_in_hz / 1e9:.1f} GHz N {ratio(mode)}: count error {errors[f_in_hz, mode]}")
        waves = simulate(corner, TIMING_HZ, TIMING_MODE, TIMING_CYCLES, name="divider_timing")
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


if __name__ == "__main__":
    sys.exit(main())

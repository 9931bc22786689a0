import math
import sys

import numpy as np

from spicerun import Corner, SimulationError, figure, note, run

RATIOS = {0: 14, 1: 16, 2: 18}
SWEEP_HZ = (4.0e9, 13.0e9)
TIMING_HZ = 6.4e9
TIMING_MODE = 1
OUTPUT_CYCLES = 10
TIMING_CYCLES = 3

# every flop powers up with q high, which lies on each mode's cycle
START_CYCLES = 4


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
    levels = [vdd * (1 - ((mode >> bit) & 1)) for bit in (0, 1)]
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
        "Xmode0_driver 0 vdd mode0_source mode0 INVx2_ASAP7_75t_L",
        "Xmode1_driver 0 vdd mode1_source mode1 INVx2_ASAP7_75t_L",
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
    middle = vdd / 2
    up = np.flatnonzero((value[:-1] < middle) & (value[1:] >= middle))
    low = np.flatnonzero(value < 0.3 * vdd)
    edges = []
    last_low = -1
    for index in up:
        position = np.searchsorted(low, index, side="right") - 1
        if position < 0 or low[position] <= last_low:
            continue
        last_low = low[position]
        fraction = (middle - value[index]) / (value[index + 1] - value[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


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


def counted_error(waves, mode, output_cycles=OUTPUT_CYCLES):
    """Input cycles over the output cycles, less the nominal count; a stalled divider counts high."""
    clk, out = waves["clk_edges"], waves["out_edges"]
    nominal = output_cycles * ratio(mode)
    if len(out) < output_cycles + 1:
        # then every input cycle after start-up counts, which always lands above nominal
        return int(np.count_nonzero(clk > waves["start"])) - nominal
    inside = (clk > out[0]) & (clk <= out[output_cycles])
    return int(np.count_nonzero(inside)) - nominal


def count_error(corner, f_in_hz, mode):
    """Signed count error over ten output cycles at one input frequency and mode code."""
    return counted_error(simulate(corner, f_in_hz, mode), mode)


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
                errors[f_in_hz, mode] = counted_error(waves, mode)
                note(f"{f_in_hz / 1e9:.1f} GHz N {ratio(mode)}: count error {errors[f_in_hz, mode]:+d}")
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
    figure("count_error", max(abs(value) for value in errors.values()))
    figure("fmax_ghz", fmax / 1e9)
    figure("delay_ps", timing[0] * 1e12)
    figure("power_mw", timing[1] * 1e3)
    note(f"the sweep ends at {SWEEP_HZ[-1] / 1e9:.1f} GHz, so fmax is a lower bound when every point counts right")
    figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Spur bench: the loop in lock at the trim's preset, and the reference sidebands from vint and vprop."""

import argparse
import concurrent.futures
import sys
import time

import numpy as np

from bench import measure, model_bench, spicerun
from bench import transistor_loop as loop_runs
from bench.spicerun import figure, note

T_REF = loop_runs.T_REF
F_REF = model_bench.F_REF
HARMONICS = 4

# the spur follows the phase error, and a record taken while the error still moves reads high: from
# a uic start, which left vint about 0.5 mV off its lock, 24 cycles at tt_25c read -82.2 to -90.2 dBc
# by where they began. So the record waits until the error has held within 0.25 ps for 32 cycles.
TOLERANCE = 0.25e-12
HELD_CYCLES = 32

# cycles after enable: the first judgement, each chunk after it and the bound, then the record
FIRST_CYCLES = 2 * HELD_CYCLES
CHUNK = 16
MAX_CYCLES = 192
RECORD_CYCLES = 24

CHECK_STEP = 2e-12


def table_slopes(blocks, band, vint, vprop):
    """Kvi and Kvp of the band at vint and vprop, from the tables that the behavioural ring follows."""
    tables = loop_runs.band_tables(blocks, band)
    half = loop_runs.TABLE_STEP
    slopes = []
    for voltage, grid, frequency in ((vint, tables["vint"], tables["f_int"]),
                                     (vprop, tables["vprop"], tables["f_prop"])):
        if not (grid[0] <= voltage - half and voltage + half <= grid[-1]):
            raise measure.MeasurementError(f"{voltage:.4f} V lies outside the band's table, {grid[0]:.3f} to "
                                           f"{grid[-1]:.3f} V")
        rise = np.interp(voltage + half, grid, frequency) - np.interp(voltage - half, grid, frequency)
        slopes.append(float(rise / (2 * half)))
    return slopes


def lock_run(corner, blocks, preset, step, method):
    """The settling deck from the preset with the reference on fb, until the error has settled and held,
    then RECORD_CYCLES more."""
    stop = loop_runs.START_OFF - T_REF
    tstop = loop_runs.START_OFF + (MAX_CYCLES + RECORD_CYCLES + 4) * T_REF
    label = f"spur_lock_{step * 1e12:.0f}ps_{method}"
    vectors = loop_runs.SETTLING_VECTORS
    run, early, options, spent = loop_runs.computed_start(
        corner, label, lambda options: loop_runs.settling_deck(corner, blocks, preset, tstop, step, method, options),
        stop, vectors, niceness=loop_runs.SHORTER_RUN, priority=spicerun.FIRST)
    vdd = corner.vdd
    try:
        placed, _, _ = loop_runs.settling_alignment(early, vdd, (0.0, 0.0))
        enable = placed["enable"]
        run.alter("ven_source", "pwl", [value for point in loop_runs.enable_points(enable, vdd, tstop)
                                        for value in point])
        run.set_values(loop_runs.reference_settings(placed["sources"][0], T_REF))
        cycles = FIRST_CYCLES
        while True:
            data = run.advance(enable + (cycles + 0.75) * T_REF, vectors)
            try:
                settled = loop_runs.settle_figures(loop_runs.cycle_table(data, vdd, enable)["errors"],
                                                   held=HELD_CYCLES, tolerance=TOLERANCE, fitted=False)
                break
            except measure.MeasurementError as error:
                if cycles >= MAX_CYCLES:
                    raise measure.MeasurementError(f"after {cycles} cycles: {error}") from None
            cycles = min(cycles + CHUNK, MAX_CYCLES)
        start = enable + (cycles + 0.5) * T_REF
        data = run.advance(enable + (cycles + RECORD_CYCLES + 0.75) * T_REF, vectors)
    finally:
        cpu = run.close() + spent
    table = loop_runs.cycle_table(data, vdd, enable)
    inside = data["time"] >= start
    record = {name: data[name][inside] for name in ("time", "v(vint)", "v(vprop)")}
    recorded = table["errors"][cycles:]
    if len(recorded) < RECORD_CYCLES:
        raise measure.MeasurementError(f"the record holds {len(recorded)} reference edges")
    drift = float(np.max(np.abs(recorded - settled["offset"])))
    if drift > TOLERANCE:
        raise measure.MeasurementError(f"the error left its settled value by {drift * 1e12:.2f} ps in the record")
    return {"settled": settled, "cycles": cycles, "record": record, "record_errors": recorded, "drift": drift,
            "enable": enable, "cpu_s": cpu, "options": options,
            "dummy_start": loop_runs.dummy_offsets(early, 0.0, prefix=""),
            "dummy_enable": loop_runs.dummy_offsets(data, enable, prefix="")}


def spur(blocks, preset, ran):
    record = ran["record"]
    vint = float(np.mean(record["v(vint)"]))
    vprop = float(np.mean(record["v(vprop)"]))
    kvi, kvp = table_slopes(blocks, preset["band"], vint, vprop)
    rows = measure.reference_sidebands(record["time"], record["v(vint)"], record["v(vprop)"], F_REF, kvi, kvp,
                                       HARMONICS, RECORD_CYCLES)
    worst = max(rows, key=lambda row: row["dbc"])
    if not np.isfinite(worst["dbc"]):
        raise measure.MeasurementError("vint and vprop carry no ripple at the reference harmonics")
    return {"rows": rows, "worst": worst, "kvi": kvi, "kvp": kvp, "vint": vint, "vprop": vprop}


def report(ran, found, prefix=""):
    settled = ran["settled"]
    note(f"{prefix}lock run from the operating point with '{ran['options']}', dummy less out "
         f"{ran['dummy_start'][0] * 1e3:.2f} and {ran['dummy_start'][1] * 1e3:.2f} mV at the start and "
         f"{ran['dummy_enable'][0] * 1e3:.2f} and {ran['dummy_enable'][1] * 1e3:.2f} mV at PFD enable "
         f"({ran['enable'] * 1e9:.3f} ns), integral and proportional".replace("=", " "))
    note(f"{prefix}lock run at a {ran['step'] * 1e12:.0f} ps maximum step with {ran['method']}: within "
         f"{TOLERANCE * 1e12:.2f} ps of an offset of {settled['offset'] * 1e12:.2f} ps after "
         f"{settled['settle'] * 1e9:.0f} ns and held for {HELD_CYCLES} cycles, judged after "
         f"{ran['cycles']} cycles, then {RECORD_CYCLES} cycles recorded within {ran['drift'] * 1e12:.2f} ps of the "
         f"offset, in {ran['cpu_s']:.0f} s of CPU")
    note(f"{prefix}mean vint {found['vint']:.5f} V and vprop {found['vprop']:.5f} V over the record, where the "
         f"band's tables give Kvi {found['kvi'] / 1e9:.4f} GHz/V and Kvp {found['kvp'] / 1e9:.4f} GHz/V")
    for row in found["rows"]:
        note(f"{prefix}k {row['k']}: vint {abs(row['vint']) * 1e6:.3f} uV at {np.degrees(np.angle(row['vint'])):.1f} "
             f"deg, vprop {abs(row['vprop']) * 1e6:.3f} uV at {np.degrees(np.angle(row['vprop'])):.1f} deg; "
             f"integral path {row['int_dbc']:.2f} dBc, proportional path {row['prop_dbc']:.2f} dBc, "
             f"together {abs(row['fm_hz']) / 1e3:.3f} kHz peak and {row['dbc']:.2f} dBc")


def spur_figures(ran, found):
    figure("spur_dbc", found["worst"]["dbc"])
    figure("spur_harmonic", found["worst"]["k"])
    figure("kvi_ghz_per_v", found["kvi"] / 1e9)
    figure("kvp_ghz_per_v", found["kvp"] / 1e9)
    figure("offset_ps", ran["settled"]["offset"] * 1e12)
    figure("settle_ns", ran["settled"]["settle"] * 1e9)
    figure("lock_step_ps", ran["step"] * 1e12)
    figure("lock_cpu_s", ran["cpu_s"])


def attempt(corner, blocks, preset, steps):
    ran = loop_runs.with_steps("lock run", lambda step, method: lock_run(corner, blocks, preset, step, method),
                               steps)
    return ran, spur(blocks, preset, ran)


def step_check(corner, blocks, preset):
    """The lock run at the bench's step and at CHECK_STEP side by side, and the spur of each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(attempt, corner, blocks, preset, steps)
                for steps in (loop_runs.STEPS, ((CHECK_STEP, "trap"),))]
        (ran, found), (fine, fine_found) = [future.result() for future in runs]
    report(ran, found)
    report(fine, fine_found, f"{CHECK_STEP * 1e12:.0f} ps check, ")
    spur_figures(ran, found)
    difference = found["worst"]["dbc"] - fine_found["worst"]["dbc"]
    note(f"spur {found['worst']['dbc']:.2f} dBc at {ran['step'] * 1e12:.0f} ps against "
         f"{fine_found['worst']['dbc']:.2f} dBc at {CHECK_STEP * 1e12:.0f} ps, {ran['cpu_s']:.0f} s against "
         f"{fine['cpu_s']:.0f} s of CPU")
    figure("check_spur_dbc", fine_found["worst"]["dbc"])
    figure("check_difference_db", difference)
    figure("check_cpu_s", fine["cpu_s"])


def main(arguments=None):
    started = time.process_time()
    parser = argparse.ArgumentParser(description="spur bench")
    parser.add_argument("--step-check", action="store_true",
                        help=f"the lock run also at a {CHECK_STEP * 1e12:.0f} ps step, side by side")
    options = parser.parse_args(arguments)
    corner = spicerun.Corner()
    note(f"spur bench at {corner.label()}: blocks for N {model_bench.LOOP_N} in the bands that the trim visits, "
         "the trim, then PFD, pumps, bias, filter and monitor on transistors in lock with the ring behavioural "
         "on its band's tables")
    try:
        blocks, mode, result = model_bench.measure_loop(corner)
        preset = model_bench.loop_preset(blocks, mode, result)
    except model_bench.BENCH_ERRORS as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1
    tables_cpu = model_bench.cpu_seconds(started)
    blocks.save(corner.folder / "blocks.json")
    note(f"preset: band {preset['band']}, icode {preset['icode']}, pcode {preset['pcode']}, locked vint "
         f"{preset['vint']:.4f} V, vprop {preset['vprop']:.4f} V")
    figure("band", preset["band"])
    figure("icode", preset["icode"])
    figure("pcode", preset["pcode"])
    figure("tables_cpu_s", tables_cpu)

    try:
        preset["rest"], offsets = loop_runs.operating_point(corner, preset)
        note(f"operating point with vint and vprop held: dummy less out {offsets['int'] * 1e3:.2f} mV integral, "
             f"{offsets['prop'] * 1e3:.2f} mV proportional")
        if options.step_check:
            step_check(corner, blocks, preset)
        else:
            ran, found = attempt(corner, blocks, preset, loop_runs.settling_steps(corner))
            report(ran, found)
            spur_figures(ran, found)
    except (spicerun.SimulationError, measure.MeasurementError) as error:
        print(f"spur bench: {error}".replace("=", " "), file=sys.stderr)
        return 1
    figure("cpu_s", model_bench.cpu_seconds(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())

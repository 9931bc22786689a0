import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

WINDOW = {"name": "ring_duty", "figure": "ring.duty_pct", "min": 49.0, "max": 51.0}
CEILING = {"name": "pump_after_pulse", "figure": "pump.after_pulse_fc", "max": 0.05}


def write_log(folder, bench, corner, text):
    path = folder / bench / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_window_takes_the_figure_nearest_an_edge(tmp_path):
    log = write_log(tmp_path, "ring", "ss_m40c", "# duty_pct = 40\nduty_pct = 50.2\nduty_pct = 49.3\nduty_pct = 50.5\n")
    assert crossings.judge(WINDOW, log) == (49.3, "pass")


def test_every_printed_value_is_judged(tmp_path):
    log = write_log(tmp_path, "pump", "ss_m40c", "after_pulse_fc = 0.01\nafter_pulse_fc = 0.07\ncpu_s = 10\n")
    assert crossings.judge(CEILING, log) == (0.07, "miss")


def test_a_bench_that_stopped_is_no_pass(tmp_path):
    log = write_log(tmp_path, "pump", "ss_m40c", "# pump bench at ss_m40c\n")
    assert crossings.judge(CEILING, log) == (None, "bench failed")
    assert crossings.judge(CEILING, None) == (None, "not run")


def test_a_value_that_is_not_a_number_misses(tmp_path):
    log = write_log(tmp_path, "pump", "ss_m40c", "after_pulse_fc = nan\n")
    value, verdict = crossings.judge(CEILING, log)
    assert math.isnan(value) and verdict == "miss"


def test_runs_read_the_drawn_wire_loads_only(tmp_path):
    write_log(tmp_path, "ring", "ss_m40c_wire_scale_1.0", "duty_pct = 50\n")
    write_log(tmp_path, "ring", "tt_25c_wire_scale_2.0", "duty_pct = 50\n")
    assert set(crossings.runs([tmp_path])) == {("ring", "ss_m40c"), ("ring", "tt_25c_wire_scale_2.0")}


def test_rows_at_other_settings_or_corners_are_not_judged():
    assert not crossings.judged({**WINDOW, "at": {"wire_scale": 2.0}}, "ss_m40c")
    assert not crossings.judged({**WINDOW, "corners": ["tt_25c"]}, "ss_m40c")
    assert crossings.judged(WINDOW, "ss_m40c")


def test_the_configuration_holds_every_crossing():
    rows, corners = crossings.load(crossings.CONFIGURATION)
    assert set(crossings.CROSSINGS) <= {corner["name"] for corner in corners}
    assert any(row["name"] == "ring_reach" for row in rows)

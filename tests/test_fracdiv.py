import numpy as np
import pytest

from bench import divider
from bench.measure import MeasurementError

VDD = 0.7
T0 = 156.25e-12
STEP = T0 / 3
DELAY = 60e-12


def ring_and_half(cycles=400, start=1e-9):
    ring = start + T0 * np.arange(cycles)
    half = ring[::2] + 15e-12
    return ring, half


def selected_from_moves(ring, moves, errors=None):
    """Selected edges two ring periods apart, each moved a step from the last as moves say, with their positions."""
    offsets = np.zeros(6) if errors is None else np.concatenate(([0.0], np.cumsum(errors)[:-1]))
    unwrapped = np.cumsum(moves)
    edges = [ring[2 * index + 4] + DELAY + place * STEP + offsets[place % 6] for index, place in enumerate(unwrapped)]
    return np.array(edges), unwrapped % 6


def test_code_sequence_holds_the_turns_and_the_mid_spread_stretch():
    codes = divider.code_sequence(16)
    assert codes[:divider.LEAD_CYCLES] == [0] * divider.LEAD_CYCLES
    assert codes[-divider.TAIL_CYCLES:] == [0] * divider.TAIL_CYCLES
    assert all(-2 <= code <= 1 for code in codes)
    turns = list(divider.BACK_TURN + divider.FORWARD_TURN)
    assert codes[-divider.TAIL_CYCLES - len(turns):-divider.TAIL_CYCLES] == turns
    assert len(codes) == divider.LEAD_CYCLES + divider.MID_CYCLES + len(turns) + divider.TAIL_CYCLES
    assert -sum(divider.BACK_TURN) > 6 and sum(divider.FORWARD_TURN) > 6


def test_code_sequence_without_mid_spread():
    codes = divider.code_sequence(16, 0)
    assert len(codes) == divider.LEAD_CYCLES + len(divider.BACK_TURN + divider.FORWARD_TURN) + divider.TAIL_CYCLES


def test_state_table_codes_in_twos_complement():
    lines = divider.state_table([0, 1, -1, -2]).splitlines()
    assert lines == ["0 0s 0s 0 -> 1", "1 1s 0s 0 -> 2", "2 1s 1s 0 -> 3", "3 0s 1s 0 -> 3"]


def test_state_table_refuses_a_code_out_of_range():
    with pytest.raises(MeasurementError):
        divider.state_table([0, 2])


def test_codes_read_halfway_through_each_period():
    time = np.linspace(0, 10e-9, 10001)
    fb = np.array([1e-9, 3.5e-9, 6e-9, 8.5e-9])
    step0 = np.where((time > 1.1e-9) & (time < 6.1e-9), VDD, 0.0)
    step1 = np.where((time > 3.6e-9) & (time < 8.6e-9), VDD, 0.0)
    assert list(divider.codes_of_periods(time, step0, step1, fb, VDD)) == [1, -1, -2]


def test_period_errors_of_exact_periods_read_zero():
    ring = np.arange(2000) * T0
    codes = [0, -1, 1, -2]
    lengths = [(16 + code / 3) * T0 for code in codes]
    fb = 10 * T0 + np.concatenate(([0.0], np.cumsum(lengths)))
    errors, periods = divider.period_errors(fb, ring, codes, 16)
    assert np.allclose(errors, 0, atol=1e-16)
    assert np.allclose(periods, T0)


def test_period_errors_show_a_short_period():
    ring = np.arange(2000) * T0
    fb = 10 * T0 + np.array([0.0, 16 * T0, 32 * T0 - 0.5e-12])
    errors, _ = divider.period_errors(fb, ring, [0, 0], 16)
    assert errors[0] == pytest.approx(0, abs=1e-16)
    assert errors[1] == pytest.approx(-0.5e-12, rel=1e-3)


def test_flop_margins():
    clock = np.array([100e-12, 256.25e-12, 412.5e-12])
    data = np.array([50e-12, 190e-12, 350e-12, 500e-12])
    setup, hold = divider.flop_margins(clock, data)
    assert setup == pytest.approx(min(100 - 50, 256.25 - 190, 412.5 - 350) * 1e-12)
    assert hold == pytest.approx(min(190 - 100, 350 - 256.25, 500 - 412.5) * 1e-12)


def test_flop_margins_need_a_bracketed_clock():
    with pytest.raises(MeasurementError):
        divider.flop_margins(np.array([10e-12]), np.array([20e-12]))


def test_even_edges_are_the_ring_edges_before_div2_rises():
    ring, half = ring_and_half()
    assert np.allclose(divider.even_edges(ring, half), ring[::2])


def test_positions_and_step_errors_recovered():
    ring, half = ring_and_half()
    moves = [0, 0, -1, -1, -1, -1, -1, -1, -1, 1, 1, 1, 1, 1, 1, 1, 1]
    errors = np.array([0.3, -0.2, 0.1, -0.4, 0.5, -0.3]) * 1e-12
    selected, walk = selected_from_moves(ring, moves, errors)
    found, offsets = divider.positions(selected, divider.even_edges(ring, half), DELAY, T0)
    assert list(found) == list(walk)
    assert list(walk[:10]) == [0, 0, 5, 4, 3, 2, 1, 0, 5, 0]
    assert np.allclose(divider.step_errors(found, offsets), errors, atol=1e-16)


def test_step_errors_need_every_position():
    with pytest.raises(MeasurementError):
        divider.step_errors(np.array([0, 1, 2]), np.zeros(3))


def test_an_edge_between_positions_raises():
    ring, half = ring_and_half()
    selected, _ = selected_from_moves(ring, [0, 1, 1])
    selected[1] += STEP / 3
    with pytest.raises(MeasurementError):
        divider.positions(selected, divider.even_edges(ring, half), DELAY, T0)


def test_interval_faults_count_lost_and_doubled_edges():
    ring, _ = ring_and_half()
    selected, _ = selected_from_moves(ring, [0, 0, -1, 1, 1, 0])
    assert divider.interval_faults(selected, T0) == 0
    doubled = np.sort(np.append(selected, selected[2] + T0))
    assert divider.interval_faults(doubled, T0) == 2
    lost = np.delete(selected, 3)
    assert divider.interval_faults(lost, T0) == 1


def test_move_faults_compare_each_period_with_its_code():
    found = np.array([0, 0, 0, 5, 5, 5, 5, 5, 5, 0, 0, 0])
    selected = np.arange(12) * 2 * T0
    fb = np.array([0.5, 3.5, 6.5, 9.5]) * 2 * T0
    assert divider.move_faults(found, selected, fb, [-1, 0, 1]) == 0
    assert divider.move_faults(found, selected, fb, [-2, 0, 1]) == 1


def test_move_faults_wrap_round_six():
    found = np.array([5, 5, 0, 0, 4, 4])
    selected = np.arange(6) * 2 * T0
    fb = np.array([0.5, 2.5, 4.5]) * 2 * T0
    assert divider.move_faults(found, selected, fb, [1, -2]) == 0


def test_phases_in_order():
    start = 1e-9 + np.arange(20) * 2 * T0
    edges = [start + index * STEP for index in range(6)]
    assert divider.phases_in_order(edges, T0) == 1
    assert divider.phases_in_order([edges[0], edges[1], edges[3], edges[2], edges[4], edges[5]], T0) == 0


def test_phases_out_of_step_read_zero():
    start = 1e-9 + np.arange(20) * 2 * T0
    edges = [start + index * STEP for index in range(6)]
    edges[3] = edges[3] + T0
    assert divider.phases_in_order(edges, T0) == 0


def test_transitions_both_ways():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where((time > 0.2e-9) & (time < 0.6e-9), VDD, 0.0)
    edges = divider.transitions(time, value, VDD)
    assert len(edges) == 2 and edges[0] < edges[1]


class FakeCorner:
    name = "tt_25c"
    vdd = VDD


def test_integer_deck_keeps_div2_into_div789_as_the_top_does():
    body, _ = divider.circuit(FakeCorner(), 6.4e9, 1, 40)
    assert "Xdiv789 q mode0 mode1 out vdd_div 0 div789" in body
    assert "retime" not in body and "phase_select" not in body


def test_fractional_deck_has_its_own_supply_for_retime_and_selector():
    body = divider.fractional_circuit(FakeCorner(), 14, 0.33, 0.35, 1, "codes.states", 30e-9)
    assert "p0 p1 p2 p3 p4 p5 vdd_select 0 retime" in body
    assert "Xselect p0 p1 p2 p3 p4 p5 step0 step1 ssc_en fb selected vdd_select 0 phase_select" in body
    assert "Xdummy1 ring_node1 vdd 0 ring_dummy" in body and "Xdummy2 ring_node2 vdd 0 ring_dummy" in body
    assert 'state_file="codes.states"' in body


def test_mismatch_cells_give_each_instance_its_own_copy():
    text = "\n".join([
        ".subckt leaf a b",
        "Nn1 a b 0 0 nmos_lvt l=20n nfin=4",
        ".ends leaf",
        ".subckt top a b",
        "Xone a b leaf",
        "Np1 a b 0 0 pmos_lvt l=20n nfin=1",
        ".ends top",
    ])
    blocks = divider.duty.subcircuits(text)
    definitions, names = divider.mismatch_cells(blocks, 1, (("top", "xfirst"), ("top", "xsecond")))
    assert names["xfirst"] != names["xsecond"]
    assert definitions.count("delvtrand=") == 4
    again, _ = divider.mismatch_cells(blocks, 1, (("top", "xfirst"), ("top", "xsecond")))
    assert again == definitions


def test_bench_refuses_an_unknown_argument(capsys):
    assert divider.main(["--fractions"]) == 2
    assert divider.main(["--fraction", "--fraction"]) == 2
    assert "unknown arguments" in capsys.readouterr().err

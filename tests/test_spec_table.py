import pytest

from tools import spec_table


def test_margin_two_sided_takes_nearer_bound():
    spec = {"name": "duty", "min": 47.0, "max": 53.0}
    assert spec_table.margin(50.5, spec) == pytest.approx(2.5)
    assert spec_table.margin(47.5, spec) == pytest.approx(0.5)


def test_margin_negative_when_missed():
    assert spec_table.margin(1.3, {"name": "gain", "max": 1.2}) == pytest.approx(-0.1)
    assert spec_table.margin(0.5, {"name": "ratio", "min": 1.0}) == pytest.approx(-0.5)


def test_margin_without_bound_fails():
    with pytest.raises(ValueError):
        spec_table.margin(1.0, {"name": "free"})


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        spec_table.source({"name": "row", "figure": "nokit.figure"})

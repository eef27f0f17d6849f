# specification table in the user guide

import tomllib

import pytest

from zapadfailsafe.spectable import LIMITS, TABLE, render


def test_table_is_current():
    print("comparing doc/specification.rst with the limits file")
    with open(LIMITS, "rb") as handle:
        assert TABLE.read_text() == render(tomllib.load(handle)), "run python -m zapadfailsafe.spectable"


def test_row_without_bound_fails():
    limits = {"corner": [], "spec": [{"name": "bare", "figure": "bench.value"}]}
    with pytest.raises(ValueError, match="no bound"):
        render(limits)


def test_both_bounds_in_order():
    limits = {"corner": [], "spec": [{"name": "window", "figure": "b.v", "min": 1, "max": 2, "unit": "V"}]}
    assert "≥ 1 and ≤ 2 V" in render(limits)

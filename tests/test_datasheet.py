from pathlib import Path

import pytest

from karif.datasheet import load_values, results_table, worst_at

CASES = Path(__file__).parent / "cases"


def test_worst_follows_the_limit():
    values = load_values(CASES / "values_small.csv")
    assert worst_at({"max": 7}, values["nf"], "slow_hot") == pytest.approx(5.7)
    assert worst_at({"min": 24}, values["gain"], "typ") == pytest.approx(28.1)
    assert worst_at({"min": 24}, list(reversed(values["gain"])), "typ") == pytest.approx(28.1)
    assert worst_at({"min": 2, "max": 11}, values["notch"], "typ") == (pytest.approx(3.9), pytest.approx(4.6))
    assert worst_at({"max": 7}, values["nf"], "fast_cold") is None


def test_table_has_a_line_for_each_row():
    values = load_values(CASES / "values_small.csv")
    specs = [{"name": "nf", "figure": "rx_nf.nf_db", "max": 7, "unit": "dB"},
             {"name": "iip3", "figure": "model.iip3_dbm", "min": -20, "unit": "dBm"}]
    lines = results_table(specs, values).splitlines()
    assert len(lines) == 4
    assert "| 4.6 | 5.7 |" in lines[2]
    assert "model" in lines[3]


def test_missing_and_garbled_values_fail():
    with pytest.raises(FileNotFoundError):
        load_values(CASES / "no_such_values.csv")
    with pytest.raises(ValueError):
        load_values(CASES / "values_garbled.csv")

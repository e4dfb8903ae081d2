import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_swapped_fingers_merge_with_sums():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    line = merged["X0"]
    assert "w=4u" in line and "ng=2" in line
    assert "ad=0.75p" in line and "as=0.75p" in line
    assert "pd=5u" in line and "ps=5u" in line
    assert "X1" not in merged


def test_other_nets_and_widths_stay_apart():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert "ng=1" in merged["X2"] and " B G S " in merged["X2"]
    assert "ng=1" in merged["X3"] and " A S G " in merged["X3"]
    assert "w=4u" in merged["X4"] and "ng=1" in merged["X4"]
    assert merged["X5"].endswith("rppd l=2u w=1u")
    assert len(merged) == 5


def test_other_lines_kept_in_place():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    assert merged[0].startswith("*") and merged[1].startswith(".subckt")
    assert "Cw0 A B 1e-15" in merged and merged[-1] == ".ends pair"


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.ExtractionError):
        merge_fingers.merge(["X0 A G S VSS sg13_lv_nmos w=2q l=0.13u"])


def test_missing_length_fails():
    with pytest.raises(merge_fingers.ExtractionError):
        merge_fingers.merge(["X0 A G S VSS sg13_lv_nmos w=2u"])


def test_missing_or_empty_file_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no subcircuit" in result.stderr


def test_floating_metal_tied_through_one_gigaohm():
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    assert "Rfloat0 net_1_2_n0_4 0 1e9" in merged
    assert not any(line.endswith("1e15") for line in merged)

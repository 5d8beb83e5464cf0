"""Tests of the detector post script on small synthetic run folders."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "detector_post.py"
CASES = ROOT / "tests" / "cases" / "detector"
CURVE = CASES / "curve.csv"


def run_post(case, curve=CURVE):
    print(f"running detector_post on {case}")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--dir", str(CASES / case), "--curve", str(curve)],
        capture_output=True, text=True)
    found = re.findall(r"^err_db = (\S+)$", result.stdout, flags=re.M)
    return result, [float(value) for value in found]


# Known answers, with the worst point in both orders
@pytest.mark.parametrize("case", ["known", "known_reversed"])
def test_known_answer(case):
    result, values = run_post(case)
    assert result.returncode == 0, result.stderr
    assert values == [pytest.approx(0.8, abs=1e-3)]


# A factor of 2 in power at one point
def test_factor_of_two_shows():
    result, values = run_post("doubled")
    assert result.returncode == 0, result.stderr
    assert values == [pytest.approx(3.0103, abs=1e-3)]


# Inputs that must fail
@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("truncated", "before its stop time"),
    ("nan", "NaN"),
    ("aborted", "failed simulation"),
    ("outside", "outside the curve"),
    ("absent", "is missing"),
    ("unsettled", "has not settled"),
    ("late", "after its settling window opens"),
])
def test_bad_input_fails(case, message):
    result, values = run_post(case)
    assert result.returncode != 0
    assert values == []
    assert message in result.stderr


def test_missing_curve_fails(tmp_path):
    result, values = run_post("known", curve=tmp_path / "none.csv")
    assert result.returncode != 0
    assert values == []
    assert "curve" in result.stderr


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

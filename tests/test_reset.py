import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RESET = ROOT / "benches/reset.py"
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402


def run_reset(rtl):
    return subprocess.run([sys.executable, str(RESET), str(rtl)], capture_output=True, text=True, timeout=300)


def rtl_copy(tmp_path, patch=None):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch:
        with open(ROOT / "tests/faults" / patch) as stream:
            subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=stream, check=True)
    return tmp_path / "rtl/tdt_ctrl.sv"


def test_clean_rtl_has_no_unknown_output(tmp_path):
    result = run_reset(rtl_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"]


def test_code_without_reset_is_caught(tmp_path):
    # Ten code bits stay unknown in each of the eight reset scenarios.
    result = run_reset(rtl_copy(tmp_path, "ctrl_code_no_reset.patch"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 80"]
    assert "unknown code[9]" in result.stderr


def test_garbled_rtl_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text[: len(text) // 2])
    result = run_reset(rtl)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_missing_rtl_fails(tmp_path):
    result = run_reset(tmp_path / "tdt_ctrl.sv")
    assert result.returncode != 0
    assert "no RTL file" in result.stderr


@pytest.mark.parametrize("name", ["reset_no_launch.txt", "reset_truncated.txt"])
def test_incomplete_testbench_output_fails(name):
    with pytest.raises(reset.ResetError):
        reset.read_figures((CASES / name).read_text())

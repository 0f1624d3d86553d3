"""SAR logic builds with the project's tools."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "sar_control.sv", ROOT / "rtl" / "sar_cosim.sv"]


def run(command):
    print("running:", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_verilator_lint_is_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "sar_cosim"]
                 + [str(path) for path in RTL])
    assert result.returncode == 0, result.stderr


def test_yosys_maps_sar_control_without_latches():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_slang {RTL[0]}; synth -top sar_control; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; stat")
    result = run(["yosys", "-q", "-p", script])
    assert result.returncode == 0, result.stdout + result.stderr


def test_icarus_reset_test_prints_its_figure(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    print("running: python3 benches/logic_reset.py")
    result = subprocess.run(["python3", "benches/logic_reset.py"], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^unknown_outputs = \d+$", result.stdout, re.MULTILINE), result.stdout

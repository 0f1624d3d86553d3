#!/usr/bin/env python3
"""SAR logic bench in Verilator"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "rtl/tb/sar_reference.sv",
    "rtl/tb/sar_analog_model.sv",
    "rtl/tb/sar_control_tb.sv",
    "rtl/sar_control.sv",
]
FIGURES = ("failures", "conversions")


def work_folder(name):
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / name)
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def build(name, command, folder):
    """Run a build step into its own log, and show the log's end if it fails."""
    log_path = folder / f"{name}.log"
    print(f"{name}: {' '.join(command)}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(log_path.read_text()[-4000:])
        print(f"{name}: failed with exit code {result.returncode}, log in {log_path}")
        return False
    return True


def simulate(name, command, folder, figures):
    """Stream a simulation's output and return 0 only if it printed every figure."""
    print(f"{name}: {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    found = {}
    for line in process.stdout:
        print(line, end="", flush=True)
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in figures:
            found[match.group(1)] = int(match.group(2))
    status = process.wait()
    if status != 0:
        print(f"{name}: simulation failed with exit code {status}")
        return 1
    missing = [figure for figure in figures if figure not in found]
    if missing:
        print(f"{name}: the simulation printed no {', '.join(missing)}")
        return 1
    return 0


def main():
    folder = work_folder("bench")
    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)

    # build the testbench
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "2",
               "--top-module", "sar_control_tb", "-Mdir", str(objects),
               "-o", "sar_control_tb"] + [str(ROOT / source) for source in SOURCES]
    if not build("verilator", command, folder):
        return 1

    # run it
    return simulate("logic_bench", [str(objects / "sar_control_tb")], folder, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

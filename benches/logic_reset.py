#!/usr/bin/env python3
"""SAR logic reset test in Icarus"""

import sys

from logic_bench import ROOT, build, simulate, work_folder

SOURCES = ["rtl/tb/sar_reset_tb.sv", "rtl/sar_control.sv"]


def main():
    folder = work_folder("reset")
    program = folder / "sar_reset_tb.vvp"
    program.unlink(missing_ok=True)

    # compile the test, its timescale first
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES]
    if not build("iverilog", command, folder):
        return 1

    # run it
    return simulate("logic_reset", ["vvp", "-n", str(program)], folder, ("unknown_outputs",))


if __name__ == "__main__":
    sys.exit(main())

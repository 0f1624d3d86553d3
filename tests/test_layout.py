"""The drawn core's script writes each cell with its ports."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "draw_core.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
PORTS = {
    "comparator": {"VDD", "VSS", "pbias", "inp", "inn", "comp"},
    "ref_buffer": {"VDD", "VSS", "nbias", "vref", "vtop"},
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    print("running:", PYTHON, SCRIPT, folder)
    result = subprocess.run([PYTHON, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", sorted(PORTS))
def test_cell_is_alone_and_labelled(drawn, name):
    script = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "tops = layout.top_cells()\n"
        "print(' '.join(cell.name for cell in tops))\n"
        "labels = set()\n"
        "for index in layout.layer_indexes():\n"
        "    if layout.get_info(index).datatype == 16:\n"
        "        for shape in tops[0].shapes(index).each(db.Shapes.STexts):\n"
        "            labels.add(shape.text_string)\n"
        "print(' '.join(sorted(labels)))\n"
    )
    result = subprocess.run([PYTHON, "-c", script, str(drawn / f"{name}.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    tops, labels = result.stdout.splitlines()
    assert tops.split() == [name]
    assert set(labels.split()) == PORTS[name]

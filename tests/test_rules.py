"""Tests of the latch-up and wide-metal rule check."""

import json
import os
import pathlib
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "layout" / "rules.py"

# Write boxes in um as a GDS cell
BUILDER = """
import json, sys
import klayout.db as db
boxes = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for (number, datatype), x1, y1, x2, y2 in boxes:
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

ACTIV, CONT, PSD, METAL2 = (1, 0), (6, 0), (14, 0), (10, 0)


def python():
    # The klayout module lives in the kit's Python, which may not be the one running pytest.
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set: it names the Python that has the klayout module")
    return executable


def figures(tmp_path, boxes, cell="case"):
    gds = tmp_path / "case.gds"
    subprocess.run([python(), "-c", BUILDER, str(gds), json.dumps(boxes)], check=True)
    result = subprocess.run([python(), str(SCRIPT), str(gds), cell], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    assert set(values) == {"lu_b_violations", "wide_metal_violations"}, result.stdout
    return values


def tie():
    return [[ACTIV, 0, 0, 1, 1], [PSD, -0.1, -0.1, 1.1, 1.1], [CONT, 0.42, 0.42, 0.58, 0.58]]


def n_plus(x1, x2):
    return [[ACTIV, x1, 0, x2, 1]]


def metal2_pair(width, space, run):
    return [[METAL2, 0, 0, run, width], [METAL2, 0, width + space, run, 2 * width + space]]


def test_n_plus_beyond_reach_counts(tmp_path):
    assert figures(tmp_path, tie() + n_plus(26, 27))["lu_b_violations"] == 1


def test_n_plus_within_reach_passes(tmp_path):
    assert figures(tmp_path, tie() + n_plus(16, 17))["lu_b_violations"] == 0


def test_n_plus_partly_beyond_reach_counts(tmp_path):
    assert figures(tmp_path, tie() + n_plus(11, 41))["lu_b_violations"] == 1


def ring(size):
    # A ptap ring 1 um wide around a square of the given side, with one contact
    outer = size + 2
    sides = [[0, 0, outer, 1], [0, outer - 1, outer, outer], [0, 1, 1, outer - 1], [outer - 1, 1, outer, outer - 1]]
    boxes = [[layer] + side for side in sides for layer in (ACTIV, PSD)]
    return boxes + [[CONT, 0.42, 0.42, 0.58, 0.58]]


def test_n_plus_inside_ring_within_reach_passes(tmp_path):
    assert figures(tmp_path, ring(60) + [[ACTIV, 10, 10, 52, 12]])["lu_b_violations"] == 0


def test_n_plus_at_ring_centre_counts(tmp_path):
    assert figures(tmp_path, ring(60) + [[ACTIV, 30, 30, 32, 32]])["lu_b_violations"] == 1


def test_tie_without_contact_does_not_count(tmp_path):
    assert figures(tmp_path, tie()[:2] + n_plus(16, 17))["lu_b_violations"] == 1


def test_wide_metal2_close_counts(tmp_path):
    assert figures(tmp_path, metal2_pair(0.5, 0.22, 2))["wide_metal_violations"] == 1


def test_wide_metal2_apart_passes(tmp_path):
    assert figures(tmp_path, metal2_pair(0.5, 0.3, 2))["wide_metal_violations"] == 0
    assert figures(tmp_path, metal2_pair(0.5, 0.5, 2))["wide_metal_violations"] == 0


def test_short_run_passes(tmp_path):
    assert figures(tmp_path, metal2_pair(0.5, 0.22, 1))["wide_metal_violations"] == 0


def test_narrow_metal2_passes(tmp_path):
    assert figures(tmp_path, metal2_pair(0.39, 0.22, 2))["wide_metal_violations"] == 0


def test_very_wide_metal2_counts(tmp_path):
    assert figures(tmp_path, metal2_pair(11, 0.5, 12))["wide_metal_violations"] == 1


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    subprocess.run([python(), "-c", BUILDER, str(gds), json.dumps(tie())], check=True)
    result = subprocess.run([python(), str(SCRIPT), str(gds), "other"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([python(), str(SCRIPT), str(tmp_path / "none.gds"), "case"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout

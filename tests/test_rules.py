import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def ptap(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(capsys, *paths):
    status = rules.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    figures = dict(re.findall(r"(?m)^(\S+) = (\S+)", out))
    assert out.splitlines()[-1] == ("PASS" if status == 0 else "FAIL")
    return status, figures, out + err


# LU.b KNOWN DISTANCES
@pytest.mark.parametrize("distance, status", [(19.5, 0), (20.5, 1)])
def test_lu_b_straight(tmp_path, capsys, distance, status):
    gds = draw(tmp_path / "straight.gds", ptap(0, 0, 1, 1) + nplus(distance - 1, 0, distance + 1, 1))
    result, figures, _ = run(capsys, gds)
    assert result == status
    assert float(figures["straight.lu_b_max_um"]) == pytest.approx(distance, abs=0.01)


def test_lu_b_diagonal_is_euclidean(tmp_path, capsys):
    gds = draw(tmp_path / "diagonal.gds", ptap(0, 0, 1, 1) + nplus(10, 10, 11, 11))
    result, figures, _ = run(capsys, gds)
    assert result == 0
    assert float(figures["diagonal.lu_b_max_um"]) == pytest.approx(10 * math.sqrt(2), abs=0.01)


def test_lu_b_farthest_point_inside_area(tmp_path, capsys):
    # Every corner of the N+ square is 19.5 um from the tie ring, its centre 20.5 um.
    ring = ptap(-25, -25, 25, -20.5) + ptap(-25, 20.5, 25, 25) + ptap(-25, -20.5, -20.5, 20.5) + ptap(20.5, -20.5, 25, 20.5)
    gds = draw(tmp_path / "ring.gds", ring + nplus(-1, -1, 1, 1))
    result, figures, _ = run(capsys, gds)
    assert result == 1
    assert float(figures["ring.lu_b_max_um"]) == pytest.approx(20.5, abs=0.01)


# LU.b WORST OF SEVERAL
@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_area_in_either_order(tmp_path, capsys, order):
    areas = [nplus(11, 0, 12, 1), nplus(0, 17, 1, 18)][::order]
    gds = draw(tmp_path / "two.gds", ptap(0, 0, 1, 1) + areas[0] + areas[1])
    result, figures, _ = run(capsys, gds)
    assert result == 0
    assert float(figures["two.lu_b_max_um"]) == pytest.approx(17, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_failing_file_in_either_order(tmp_path, capsys, order):
    near = draw(tmp_path / "near.gds", ptap(0, 0, 1, 1) + nplus(5, 0, 6, 1))
    far = draw(tmp_path / "far.gds", ptap(0, 0, 1, 1) + nplus(20, 0, 21.5, 1))
    result, figures, _ = run(capsys, *[near, far][::order])
    assert result == 1
    assert float(figures["near.lu_b_max_um"]) == pytest.approx(5, abs=0.01)
    assert float(figures["far.lu_b_max_um"]) == pytest.approx(20.5, abs=0.01)


# LU.b DERIVED LAYERS
def test_lu_b_ignores_nplus_inside_nwell(tmp_path, capsys):
    ntap = nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    gds = draw(tmp_path / "ntap.gds", ptap(0, 0, 1, 1) + nplus(3, 0, 4, 1) + ntap)
    result, figures, _ = run(capsys, gds)
    assert result == 0
    assert float(figures["ntap.lu_b_max_um"]) == pytest.approx(3, abs=0.01)


def test_lu_b_tie_inside_nwell_is_no_ptap(tmp_path, capsys):
    shapes = ptap(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1)
    result, figures, output = run(capsys, draw(tmp_path / "welltie.gds", shapes))
    assert result == 1
    assert "no ptap" in output


def test_lu_b_nplus_without_ptap_fails(tmp_path, capsys):
    result, _, output = run(capsys, draw(tmp_path / "untied.gds", nplus(0, 0, 1, 1)))
    assert result == 1
    assert "no ptap" in output


# METAL1 AND METAL2 WIDE LINES
def beside(layer, width, space, run=2.0, length=3.0, neighbour=0.2):
    """A wide line along x and a neighbour above it, the two overlapping by run."""
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, run, width + space + neighbour))]


@pytest.mark.parametrize("neighbour", [0.2, 0.35])
@pytest.mark.parametrize("space, status", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, capsys, space, status, neighbour):
    gds = draw(tmp_path / "m1.gds", beside(METAL1, 0.35, space, neighbour=neighbour))
    result, figures, _ = run(capsys, gds)
    assert result == status
    assert float(figures["m1.metal1_wide_space_um"]) == pytest.approx(space, abs=0.0005)


def test_metal1_pads_joined_by_neck(tmp_path, capsys):
    # The gap between the pads is 0.2 um, but each side of the neck runs only 0.92 um.
    pads = [(METAL1, (0, 0, 2, 2)), (METAL1, (2.2, 0, 4.2, 2)), (METAL1, (2, 0.92, 2.2, 1.08))]
    result, figures, _ = run(capsys, draw(tmp_path / "neck.gds", pads))
    assert result == 0
    assert figures["neck.metal1_wide_space_um"] == "none"


@pytest.mark.parametrize("width, status", [(0.39, 0), (0.40, 1)])
def test_metal2_wide_threshold(tmp_path, capsys, width, status):
    result, figures, _ = run(capsys, draw(tmp_path / "m2.gds", beside(METAL2, width, 0.21)))
    assert result == status
    assert figures["m2.metal2_wide_space_um"] == ("none" if width == 0.39 else "0.210")


def test_metal2_limit_above_metal1(tmp_path, capsys):
    result, figures, _ = run(capsys, draw(tmp_path / "m2.gds", beside(METAL2, 0.5, 0.23)))
    assert result == 1
    assert float(figures["m2.metal2_wide_space_um"]) == pytest.approx(0.23, abs=0.0005)


@pytest.mark.parametrize("run_length, status", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, capsys, run_length, status):
    result, figures, _ = run(capsys, draw(tmp_path / "run.gds", beside(METAL1, 0.35, 0.21, run=run_length)))
    assert result == status
    assert figures["run.metal1_wide_space_um"] == ("none" if run_length < 1 else "0.210")


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_smallest_space_in_either_order(tmp_path, capsys, order):
    sides = [(METAL1, (0, 0.65, 2, 0.85)), (METAL1, (0, -0.45, 2, -0.25))][::order]
    result, figures, _ = run(capsys, draw(tmp_path / "sides.gds", [(METAL1, (0, 0, 3, 0.35))] + sides))
    assert result == 0
    assert figures["sides.metal1_wide_space_um"] == "0.250"


# 10 UM LINES
@pytest.mark.parametrize("width, space, status", [(12, 0.55, 1), (12, 0.65, 0), (9, 0.55, 0)])
def test_metal1_10um_space(tmp_path, capsys, width, space, status):
    gds = draw(tmp_path / "big.gds", beside(METAL1, width, space, run=12, length=14, neighbour=1))
    result, figures, _ = run(capsys, gds)
    assert result == status
    assert figures["big.metal1_wide_space_um"] == f"{space:.3f}"
    assert figures["big.metal1_10um_wide_space_um"] == ("none" if width < 10 else f"{space:.3f}")


# TOPMETAL2
@pytest.mark.parametrize("width, space, status", [(6, 4.5, 1), (6, 5.5, 0), (4, 4.5, 0)])
def test_topmetal2_wide_space(tmp_path, capsys, width, space, status):
    gds = draw(tmp_path / "tm2.gds", beside(TOPMETAL2, width, space, run=55, length=60, neighbour=2))
    result, figures, _ = run(capsys, gds)
    assert result == status
    assert figures["tm2.topmetal2_wide_space_um"] == ("none" if width < 5 else f"{space:.3f}")


# BAD INPUT
def test_missing_file_fails(tmp_path, capsys):
    result, _, output = run(capsys, tmp_path / "absent.gds")
    assert result == 1
    assert "no such file" in output


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20])
def test_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, _, output = run(capsys, path)
    assert result == 1
    assert "garbled.gds" in output


def test_file_without_measured_layers_fails(tmp_path, capsys):
    path = draw(tmp_path / "wells.gds", [(NWELL, (0, 0, 5, 5))])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*METAL1)).insert(db.Text("VSS", 1000, 1000))
    layout.write(str(path))
    result, _, output = run(capsys, path)
    assert result == 1
    assert "none of" in output


def test_command_line_exit_status(tmp_path):
    good = draw(tmp_path / "good.gds", ptap(0, 0, 1, 1) + nplus(3, 0, 4, 1))
    for paths, status in [([good], 0), ([good, tmp_path / "absent.gds"], 1), ([], 1)]:
        done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
        assert done.returncode == status, done.stdout + done.stderr
        assert done.stdout.splitlines()[-1] == ("PASS" if status == 0 else "FAIL")

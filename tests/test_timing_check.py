import re

import pytest

from stand_in import ROOT, ngspice

VDD, EDGE = 1.2, 20e-12
STARTS = [5e-9, 25e-9, 45e-9, 65e-9, 85e-9]
LINES = [21, 5, 15, 32, 21]
CHECKERBOARD, INVERSE = 0xAAAA, 0x5555
FIGURES = ("line_errors", "stored_errors", "held_errors", "action_errors")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def pulse(start, stop, level=VDD):
    return [(start - EDGE, 0), (start, level), (stop, level), (stop + EDGE, 0)]


def deck(extra=(), skip=None, sae=(), flip_at=86e-9, dout_flip=None, missing=None, stop=97e-9):
    """Stand-in wordlines, SAE, DOUT and row 5 of the timing bench's five cycles.

    Each cycle raises its wordline from 0.5 to 10.5 ns after its edge, unless skip names the
    cycle. extra = [(cycle, net, level)] raises another line, sae = [cycle] fires SAE. Row 5
    holds the checkerboard until flip_at and the inverse after; DOUT holds the inverse from
    50 ns, and dout_flip = (bit, time) drops one bit there.
    """
    waves = {f"{kind}{j}": [(0, 0)] for kind in ("rwl", "wwl") for j in range(16)}
    waves["sae"] = [(0, 0)]
    for cycle, (start, line) in enumerate(zip(STARTS, LINES)):
        if line < 32 and cycle != skip:
            net = f"rwl{line}" if line < 16 else f"wwl{line - 16}"
            waves[net] += pulse(start + 0.5e-9, start + 10.5e-9)
        if line in range(16) or cycle in sae:
            waves["sae"] += pulse(start + 2e-9, start + 10e-9)
    for cycle, net, level in extra:
        waves[net] += pulse(STARTS[cycle] + 1e-9, STARTS[cycle] + 1.5e-9, level)
    macro = [f"V{net} {net} 0 {pwl(points)}" for net, points in waves.items() if net != missing]
    cells = []
    for bit in range(16):
        before, after = (CHECKERBOARD >> bit & 1) * VDD, (INVERSE >> bit & 1) * VDD
        cells.append(f"VQ{bit} q_r5_c{bit} 0 {pwl([(0, before), (flip_at, before), (flip_at + EDGE, after)])}")
    outputs = []
    for bit in range(16):
        level = (INVERSE >> bit & 1) * VDD
        points = [(0, VDD - level), (50e-9, VDD - level), (50e-9 + EDGE, level)]
        if dout_flip and dout_flip[0] == bit:
            points += [(dout_flip[1], level), (dout_flip[1] + EDGE, VDD - level)]
        outputs.append(f"VDOUT{bit} dout{bit} 0 {pwl(points)}")
    check = (ROOT / "benches" / "timing_check.inc").read_text()
    lines = ["timing check on known waveforms", f"VDD vdd 0 {VDD}", *outputs,
             ".subckt row", *cells, ".ends", ".subckt macro", *macro, "XARR row", ".ends", "XM macro",
             ".control", f"tran 50p {stop:.6g}",
             "compose starts values 5n 25n 45n 65n 85n", "compose lines values 21 5 15 32 21",
             "compose checked_at values 24n 84n 96.5n", f"compose stored values {CHECKERBOARD} {CHECKERBOARD} {INVERSE}",
             f"let held = {INVERSE}", "let held_from = 56n", "let held_to = 97n", check, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, **case):
    result = ngspice(tmp_path, deck(**case), "check.sp", timeout=120)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)
             if name in FIGURES}
    return found, result.stdout + result.stderr


def figures(tmp_path, **case):
    found, log = run(tmp_path, **case)
    assert set(found) == set(FIGURES), log[-2000:]
    return found


# KNOWN COUNTS
def test_clean_run(tmp_path):
    assert figures(tmp_path) == dict.fromkeys(FIGURES, 0)


def test_wrong_wordlines_count_once_a_cycle(tmp_path):
    found = figures(tmp_path, extra=[(1, "rwl3", VDD), (1, "wwl3", VDD), (3, "wwl5", 0.5)])
    assert found["line_errors"] == 2
    assert found["action_errors"] == 2


def test_glitch_below_a_fifth_of_vdd_passes(tmp_path):
    assert figures(tmp_path, extra=[(0, "rwl9", 0.2)])["line_errors"] == 0


def test_missing_write_wordline_counts(tmp_path):
    assert figures(tmp_path, skip=4)["line_errors"] == 1


def test_sense_enable_while_asleep_counts(tmp_path):
    assert figures(tmp_path, sae=[3])["line_errors"] == 1


def test_write_while_asleep_counts_every_bit(tmp_path):
    found = figures(tmp_path, flip_at=70e-9)
    assert found["stored_errors"] == 16
    assert found["action_errors"] == 16


def test_write_that_never_lands_counts_every_bit(tmp_path):
    assert figures(tmp_path, flip_at=200e-9)["stored_errors"] == 16


def test_dout_that_moves_counts(tmp_path):
    assert figures(tmp_path, dout_flip=(7, 80e-9))["held_errors"] == 1


# NO FIGURES
def test_missing_vector_fails(tmp_path):
    found, log = run(tmp_path, missing="wwl12")
    assert not found
    assert "Error" in log


def test_short_run_fails(tmp_path):
    found, log = run(tmp_path, stop=90e-9)
    assert not found
    assert "Error" in log

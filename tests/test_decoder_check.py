import re

import pytest

from stand_in import ROOT, ngspice
VDD, EDGE = 1.2, 20e-12


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def pulse(start, stop):
    return [(start - EDGE, 0), (start, VDD), (stop, VDD), (stop + EDGE, 0)]


def deck(release=None, drive=None, extra=None, missing=None, skip=None):
    """Stand-in wordlines, WDE and latch gate for the 32 cycles of the decoder bench.

    Wordlines fall 10.5 ns after each rising edge. The latch gate opens 0.8 ns later and,
    in writes, WDE falls 0.6 ns later, unless release or drive give another delay for a
    cycle. extra = (cycle, net) raises a wrong wordline, skip = cycle drops the addressed one.
    """
    release, drive = release or {}, drive or {}
    lines = ["decoder check on known waveforms", f"VDD vdd 0 {VDD}"]
    waves = {f"{kind}{j}": [(0, 0)] for kind in ("rwl", "wwl") for j in range(16)}
    gate, wde = [(0, VDD)], [(0, 0)]
    for k in range(32):
        start = 5e-9 + 20e-9 * k
        word, writing = k // 2, k % 2 == 0
        fall = start + 10.5e-9
        net = f"{'wwl' if writing else 'rwl'}{word}"
        if k != skip:
            waves[net] += pulse(start + 0.5e-9, fall)
        if extra and extra[0] == k:
            waves[extra[1]] += pulse(start + 0.5e-9, fall)
        opens = fall + release.get(k, 0.8e-9)
        gate += [(start - EDGE, VDD), (start, 0), (opens - EDGE, 0), (opens, VDD)]
        if writing:
            drops = fall + drive.get(k, 0.6e-9)
            wde += [(start + 0.2e-9, 0), (start + 0.2e-9 + EDGE, VDD), (drops, VDD), (drops + EDGE, 0)]
    for net, points in waves.items():
        if net != missing:
            lines.append(f"V{net} {net} 0 " + pwl(points))
    if missing != "wde":
        lines.append("VWDE wde 0 " + pwl(wde))
    lines += [".subckt stand_in", "VGATE gate 0 " + pwl(gate), ".ends", "XCTL stand_in"]
    check = (ROOT / "benches" / "decoder_check.inc").read_text()
    lines += [".control", "tran 10p 650n", check, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    result = ngspice(tmp_path, text, "check.sp", timeout=120)
    return result, dict(re.findall(r"(?m)^(errors|release_ns) = (\S+)", result.stdout))


def figures(tmp_path, **case):
    result, found = run(tmp_path, deck(**case))
    assert set(found) == {"errors", "release_ns"}, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in found.items()}


# KNOWN RELEASE
def test_clean_cycles(tmp_path):
    found = figures(tmp_path)
    assert found["errors"] == 0
    assert found["release_ns"] == pytest.approx(0.6, abs=0.03)


@pytest.mark.parametrize("early, late", [(0.25e-9, 0.45e-9), (0.45e-9, 0.25e-9)])
def test_least_release_in_either_order(tmp_path, early, late):
    found = figures(tmp_path, release={3: early, 27: late})
    assert found["release_ns"] == pytest.approx(0.25, abs=0.03)


def test_write_driver_release_counts(tmp_path):
    found = figures(tmp_path, drive={12: 0.15e-9})
    assert found["release_ns"] == pytest.approx(0.15, abs=0.03)


def test_gate_open_before_wordline_fall_is_negative(tmp_path):
    found = figures(tmp_path, release={9: -0.3e-9})
    assert found["release_ns"] == pytest.approx(-0.3, abs=0.03)


# SELECTION
def test_wrong_wordline_counts(tmp_path):
    assert figures(tmp_path, extra=(9, "rwl3"))["errors"] == 1


def test_write_raising_a_read_wordline_counts(tmp_path):
    assert figures(tmp_path, extra=(10, "rwl5"))["errors"] == 1


def test_missing_addressed_wordline_counts(tmp_path):
    assert figures(tmp_path, skip=20)["errors"] >= 1


# MISSING INPUT
@pytest.mark.parametrize("missing", ["wwl7", "rwl0", "wde"])
def test_missing_vector_fails(tmp_path, missing):
    result, found = run(tmp_path, deck(missing=missing))
    assert not found and "Error: the selection check lacks" in result.stdout


def test_latches_that_never_open_fail(tmp_path):
    # The last cycle's gate opens 100 ns after its wordline falls, past the end of the run.
    result, found = run(tmp_path, deck(release={31: 100e-9}))
    assert not found and "Error: the selection check lacks" in result.stdout

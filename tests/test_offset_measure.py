import re

import pytest

from stand_in import ROOT, SENSE_ENABLE_CELLS, WIRE_BUFFERS, deciding_comparator, ngspice

# STAND-IN CELLS
# Buffers are wires and the delay gate is an RC of 0.3 ns, so SAEB falls about
# 0.2 ns after SAE rises. The comparator compares INP - INM with a known trip
# point between those edges and holds Q otherwise. The trip point moves by a
# known step when Q held a 1 as SAE rose, which is the history term that the
# bench reports. From STALL_T on, a source with no solution stops the transient
# run, after the decision has been made.
CELLS = WIRE_BUFFERS + SENSE_ENABLE_CELLS + deciding_comparator("TRIP_V", "HISTORY_V", """BSTALL stall VSS V = time > STALL_T ? (V(stall) > 0.5 ? 0 : 1) : 0
RSTALL stall VSS 1k
""")

FIGURES = ("offset_mv", "repeat_mv", "offset_after_one_mv", "history_mv")


def run(tmp_path, trip_mv, history_mv=0.0, vcm_ratio=0.5, stall_ns=1e6, cut=None, paste=""):
    """benches/offset.sp at 1.2 V around a stand-in comparator with a trip point of trip_mv."""
    title, rest = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)
    rest = rest.replace(".include offset_rig.inc", (ROOT / "benches" / "offset_rig.inc").read_text())
    cells = CELLS.replace("TRIP_V", f"{trip_mv / 1000:.6f}").replace("HISTORY_V", f"{history_mv / 1000:.6f}")
    cells = cells.replace("STALL_T", f"{stall_ns * 1e-9:.4g}")
    text = "\n".join([title, ".param vdd=1.2", cells, rest])
    if cut:
        assert cut in text
        text = text.replace(cut, paste)
    text = text.replace("\n.end\n", f"\n.param vcm_ratio={vcm_ratio}\n.end\n")
    out = ngspice(tmp_path, text, "offset.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out.stdout) if name in FIGURES}
    return figures, out.stdout + out.stderr


# KNOWN TRIP POINTS
@pytest.mark.parametrize("trip_mv, vcm_ratio", [(17.3, 0.5), (-9.1, 0.75)])
def test_known_offset(tmp_path, trip_mv, vcm_ratio):
    figures, log = run(tmp_path, trip_mv, vcm_ratio=vcm_ratio)
    assert set(figures) == set(FIGURES), log[-2000:]
    assert figures["offset_mv"] == pytest.approx(trip_mv, abs=0.26)
    assert figures["offset_after_one_mv"] == pytest.approx(trip_mv, abs=0.26)
    assert figures["history_mv"] == pytest.approx(0, abs=0.01)
    assert figures["repeat_mv"] == pytest.approx(0, abs=0.01)


# HISTORY AFTER A READ-1
@pytest.mark.parametrize("trip_mv, history_mv", [(-9.1, 6.2), (12.6, -4.4)])
def test_known_history(tmp_path, trip_mv, history_mv):
    figures, log = run(tmp_path, trip_mv, history_mv)
    assert set(figures) == set(FIGURES), log[-2000:]
    assert figures["offset_mv"] == pytest.approx(trip_mv, abs=0.26)
    assert figures["offset_after_one_mv"] == pytest.approx(trip_mv + history_mv, abs=0.26)
    assert figures["history_mv"] == pytest.approx(history_mv, abs=0.51)
    assert figures["repeat_mv"] == pytest.approx(0, abs=0.01)


# NO MEASUREMENT
def failed(figures, log):
    return not figures and "error" in log.lower()


@pytest.mark.parametrize("trip_mv", [140.0, -140.0])
def test_trip_outside_range_fails(tmp_path, trip_mv):
    assert failed(*run(tmp_path, trip_mv))


def test_stopped_run_fails(tmp_path):
    # Q already holds the right decision when the run stops at 9.5 ns.
    assert failed(*run(tmp_path, 17.3, stall_ns=9.5))


def test_open_output_fails(tmp_path):
    line = "XDUT inp inm sae saeb q qb vdd 0 limnand_comparator"
    assert failed(*run(tmp_path, 17.3, cut=line, paste=line.replace(" q ", " q_open ")))


def test_missing_input_source_fails(tmp_path):
    assert failed(*run(tmp_path, 17.3, cut="VINP inp_level", paste="VLEVEL inp_level"))


def test_missing_output_vector_fails(tmp_path):
    assert failed(*run(tmp_path, 17.3, cut=".save v(q)", paste=".save v(qb)"))

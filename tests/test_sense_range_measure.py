import re

import pytest

from stand_in import ROOT, SENSE_ENABLE_CELLS, WIRE_BUFFERS, ngspice

# STAND-IN CELLS
# The DAC gives VREF = VDD (0.85 - 0.011 code) through 10k, so code 31 gives 0.509 VDD,
# code 0, at 0.85 VDD, is already at or below VDD - 120 mV at 1.2 V, and the floor case's
# pull through 100k can move VREF. The sense timer ends the window 0.3 ns after it opens. Each comparator decides sign (INP - INM) while SAE and SAEB are high and holds
# Q otherwise; sign is -1 for the comparators listed in WRONG. From STALL_T on, a source
# with no solution stops the transient run.
CELLS = WIRE_BUFFERS + SENSE_ENABLE_CELLS + """
.subckt sg13g2_buf_1 X A VDD VSS
R1 X A 1
.ends
.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS
BREF ideal VSS V = V(VDD) * (0.85 - 0.011 * (V(D0) + 2 * V(D1) + 4 * V(D2) + 8 * V(D3) + 16 * V(D4)) / V(VDD))
RREF ideal VREF 10k
.ends
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS sign=1
BDECIDE VSS Q I = V(SAE) > V(VDD) / 2 && V(SAEB) > V(VDD) / 2 ? 0.1 * ((sign * (V(INP) - V(INM)) > 0 ? V(VDD) : 0) - V(Q)) : 0
CQ Q VSS 1p
RQ Q VSS 1e9
BQB QB VSS V = V(VDD) - V(Q)
BSTALL stall VSS V = time > STALL_T ? (V(stall) > 0.5 ? 0 : 1) : 0
RSTALL stall VSS 1k
.ends
"""

FIGURES = ("errors", "case1_code", "case1_vref_v", "case2_code", "case2_vref_v", "case3_code", "case3_vref_v",
           "case4_code", "case4_vref_v")


def run(tmp_path, wrong=(), stall_ns=1e6, cut=None, paste=""):
    """benches/sense_range.sp at 1.2 V around stand-in comparators and DAC."""
    title, rest = (ROOT / "benches" / "sense_range.sp").read_text().split("\n", 1)
    for index in wrong:
        line = f"XCMP{index} bl{index} vref sae saeb q{index} qb{index} vdd 0 limnand_comparator"
        assert line in rest
        rest = rest.replace(line, line + " sign=-1")
    if cut:
        assert cut in rest
        rest = rest.replace(cut, paste)
    cells = CELLS.replace("STALL_T", f"{stall_ns * 1e-9:.4g}")
    out = ngspice(tmp_path, "\n".join([title, ".param vdd=1.2", cells, rest]), "sense_range.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out.stdout) if name in FIGURES}
    return figures, out.stdout + out.stderr


# KNOWN ANSWERS
def test_right_comparators(tmp_path):
    figures, log = run(tmp_path)
    assert set(figures) == set(FIGURES) - {"case4_code", "case4_vref_v"}, log[-2000:]
    assert figures["errors"] == 0
    assert figures["case1_code"] == 31 and figures["case2_code"] == 0 and figures["case3_code"] == 31
    assert figures["case1_vref_v"] == pytest.approx(1.2 * (0.85 - 0.011 * 31), abs=1e-3)
    assert figures["case2_vref_v"] == pytest.approx(1.2 * 0.85, abs=1e-3)
    assert figures["case3_vref_v"] == pytest.approx(1.2 * (0.85 - 0.011 * 31) - 0.03, abs=0.2e-3)


def test_every_comparator_inverted(tmp_path):
    # Two sense cycles in each of three cases for each of 16 comparators.
    figures, log = run(tmp_path, wrong=range(16))
    assert figures["errors"] == 96, log[-2000:]


@pytest.mark.parametrize("wrong", [(3,), (12,), (0, 15)])
def test_some_comparators_inverted(tmp_path, wrong):
    figures, log = run(tmp_path, wrong=wrong)
    assert figures["errors"] == 6 * len(wrong), log[-2000:]


# NO MEASUREMENT
def failed(figures, log):
    return "errors" not in figures and "Error: no decisions were counted" in log


def test_stopped_run_fails(tmp_path):
    # The first case's decisions of the first cycle are made by 9.5 ns.
    assert failed(*run(tmp_path, stall_ns=15))


def test_missing_output_fails(tmp_path):
    # Comparator 5's outputs and their loads are renamed, so no vector q5 or qb5 exists.
    figures, log = run(tmp_path, cut=" q5 ", paste=" q5_renamed ")
    assert failed(figures, log)


def test_open_output_counts(tmp_path):
    # Q5 and QB5 keep only their loads and sit at 0 V, wrong in both cycles of each of three cases.
    line = "XCMP5 bl5 vref sae saeb q5 qb5 vdd 0 limnand_comparator"
    figures, log = run(tmp_path, cut=line, paste=line.replace(" q5 qb5 ", " q5_open qb5_open "))
    assert figures["errors"] == 6, log[-2000:]


# SWEEP
@pytest.mark.parametrize("code", [0, 7, 31])
def test_sweep_runs_one_code(tmp_path, code):
    figures, log = run(tmp_path, cut=".param sweep_code=-1", paste=f".param sweep_code={code}")
    assert figures["errors"] == 0, log[-2000:]
    assert figures["case4_code"] == code
    assert figures["case4_vref_v"] == pytest.approx(1.2 * (0.85 - 0.011 * code), abs=1e-3)
    assert "case1_code" not in figures


def test_sweep_counts_inverted_comparators(tmp_path):
    figures, log = run(tmp_path, wrong=(2, 9), cut=".param sweep_code=-1", paste=".param sweep_code=20")
    assert figures["errors"] == 4, log[-2000:]

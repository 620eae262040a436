import math
import re

import pytest

from stand_in import CELLS, REFERENCE_LOADS, ROOT, ngspice

# STAND-IN CELLS
# The mux is ideal and gated by EN, the precharge row a pull-up, and the reference a
# first-order RC towards VDD (1 - 0.15 EN - 0.35 code / 31), so with EN low and every bit
# gated off VREF rests at VDD and every settling time is known. The DAC draws 12 nA
# asleep and 40 uA awake.
STAND_INS = REFERENCE_LOADS + """
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
B1 Y VSS V = V(A_N) < 0.6 && V(B) > 0.6 ? 0 : V(VDD)
.ends
.subckt sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS
R1 Q VSS 1e9
.ends
.subckt limnand_trim_mux TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIST_CODE0 BIST_CODE1 BIST_CODE2 BIST_CODE3
+ BIST_CODE4 TEST EN D0 D1 D2 D3 D4 VDD VSS
B0 D0 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE0) : V(TRIM0)) : 0
B1 D1 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE1) : V(TRIM1)) : 0
B2 D2 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE2) : V(TRIM2)) : 0
B3 D3 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE3) : V(TRIM3)) : 0
B4 D4 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE4) : V(TRIM4)) : 0
.ends
.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS
BTARGET target VSS V = V(VDD) * (1 - 0.15 * (V(EN) > 0.6) - 0.35 / 31 * ((V(D0) > 0.6) + 2 * (V(D1) > 0.6)
+ + 4 * (V(D2) > 0.6) + 8 * (V(D3) > 0.6) + 16 * (V(D4) > 0.6)))
RSOURCE target VREF {resistance}
CHOLD VREF VSS 1p
BSUPPLY VDD VSS I = V(EN) > 0.6 ? 40u : 12n
.ends
"""

GATED_MUX = "B0 D0 VSS V = V(EN) > 0.6 ? (V(TEST) > 0.6 ? V(BIST_CODE0) : V(TRIM0)) : 0"
DAC_ON_EN = "V(VDD) * (1 - 0.15 * (V(EN) > 0.6)"
SLEEP_SOURCE = "VSLEEP sleep_s 0 pwl(0 0 {sleep_time} 0 {sleep_time+100p} {vdd} {wake_time} {vdd} {wake_time+100p} 0)"
FIGURES = ("settle_ns", "residual_mv", "vref_code_mv", "vref_gap_mv", "sleep_ns", "idac_sleep_na", "idac_awake_ua")

# Code 15 at 1.2 V sits 0.15 + 0.35 * 15 / 31 of VDD below VDD.
SWING = 1.2 * (0.15 + 0.35 * 15 / 31)


def run(tmp_path, tau_ns, replace=None):
    title, rest = (ROOT / "benches" / "wakeup.sp").read_text().split("\n", 1)
    rest = rest.replace(".include trim_code.inc", ".param trim_code=15")
    cells = CELLS + STAND_INS.replace("{resistance}", f"{tau_ns}k")
    text = "\n".join([title, ".param vdd=1.2", cells, rest])
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    out = ngspice(tmp_path, text, "wakeup.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out.stdout)
               if name in FIGURES}
    return figures, out.stdout + out.stderr


# KNOWN TIME CONSTANTS
@pytest.mark.parametrize("tau_ns", [10, 20])
def test_settling_from_vdd(tmp_path, tau_ns):
    figures, log = run(tmp_path, tau_ns)
    assert set(figures) == set(FIGURES), log[-2000:]
    assert figures["settle_ns"] == pytest.approx(tau_ns * math.log(SWING / 0.002), rel=0.02)
    assert figures["vref_code_mv"] == pytest.approx(1000 * (1.2 - SWING), abs=0.5)
    assert figures["vref_gap_mv"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("tau_ns", [10, 20])
def test_time_to_vdd_asleep(tmp_path, tau_ns):
    # Rising from the code level to within 10 mV of VDD.
    figures, _ = run(tmp_path, tau_ns)
    assert figures["sleep_ns"] == pytest.approx(tau_ns * math.log(SWING / 0.010), rel=0.02)


def test_residual_after_eight_cycles(tmp_path):
    figures, log = run(tmp_path, 50)
    assert figures["residual_mv"] == pytest.approx(1000 * SWING * math.exp(-3.2), rel=0.03), log[-2000:]


def test_dac_currents(tmp_path):
    figures, _ = run(tmp_path, 10)
    assert figures["idac_sleep_na"] == pytest.approx(12, rel=1e-3)
    assert figures["idac_awake_ua"] == pytest.approx(40, rel=1e-3)


# A REFERENCE THAT DOES NOT SLEEP OR WAKE
def test_dac_ignoring_en_fails(tmp_path):
    figures, log = run(tmp_path, 10, (DAC_ON_EN, "V(VDD) * (1 - 0.15"))
    assert not figures
    assert "did not turn off" in log


def test_mux_without_gating_fails(tmp_path):
    figures, log = run(tmp_path, 10, (GATED_MUX, "B0 D0 VSS V = V(TRIM0)"))
    assert not figures
    assert "did not turn off" in log


def test_no_wake_edge_fails(tmp_path):
    stays_asleep = "VSLEEP sleep_s 0 pwl(0 0 {sleep_time} 0 {sleep_time+100p} {vdd})"
    figures, log = run(tmp_path, 10, (SLEEP_SOURCE, stays_asleep))
    assert not figures
    assert "Error" in log


def test_reference_that_returns_elsewhere_fails(tmp_path):
    # After the wake-up the stand-in settles 5 mV above the level it had before sleep.
    shifted = ("BTARGET target VSS V = V(VDD) * (1 - 0.15 * (V(EN) > 0.6)",
               "BTARGET target VSS V = 0.005 * (time > 800n) + V(VDD) * (1 - 0.15 * (V(EN) > 0.6)")
    figures, log = run(tmp_path, 10, shifted)
    assert not figures
    assert "from its code level" in log


def test_stopped_run_fails(tmp_path):
    stall = ("BSUPPLY VDD VSS I = V(EN) > 0.6 ? 40u : 12n",
             "BSUPPLY VDD VSS I = V(EN) > 0.6 ? 40u : 12n\n"
             "BSTALL stall VSS V = time > 900n ? (V(stall) > 0.5 ? 0 : 1) : 0\nRSTALL stall VSS 1k")
    figures, log = run(tmp_path, 10, stall)
    assert not figures
    assert "Error" in log

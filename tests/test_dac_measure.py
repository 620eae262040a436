import re

import pytest

from stand_in import run_bench

# The DAC stand-in reads the code from the D inputs, puts code 0 100 mV below VDD and
# draws exactly 40 uA from its rail, so the deck's own measurement has known figures.
DAC = """
BCODE code VSS V = (V(D0) > 0.6 ? 1 : 0) + (V(D1) > 0.6 ? 2 : 0) + (V(D2) > 0.6 ? 4 : 0) + (V(D3) > 0.6 ? 8 : 0) + (V(D4) > 0.6 ? 16 : 0)
BREF VREF VSS V = V(code) < 0.5 ? 1.1 : 1.1 - {first} - 0.014*(V(code) - 1) - {extra}*(V(code) > {late} - 0.5 ? 1 : 0) - {early_extra}*(V(code) > {early} - 0.5 ? 1 : 0)
RLOAD VDD VSS 30k
"""


def run(tmp_path, first=0.02, extra=0.014, late=21, early_extra=0.0, early=5, cut=None):
    dac = DAC.format(first=first, extra=extra, late=late, early_extra=early_extra, early=early)
    out = run_bench(tmp_path, "dac", dac, cut)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)", out.stdout))
    return {name: float(value) for name, value in figures.items() if name.endswith(("_mv", "_ratio", "_ua"))}, out


# KNOWN TRANSFER
def test_known_transfer(tmp_path):
    figures, out = run(tmp_path)
    assert figures["top_gap_mv"] == pytest.approx(100, abs=0.5), out.stdout[-2000:]
    assert figures["step_max_mv"] == pytest.approx(28, abs=0.5)
    assert figures["step_min_mv"] == pytest.approx(14, abs=0.5)
    assert figures["bottom_ratio"] == pytest.approx((1.1 - 0.02 - 0.014 * 30 - 0.014) / 1.2, abs=0.002)
    assert figures["idac_ua"] == pytest.approx(40, abs=0.5)


def test_step_above_usable_level_is_left_out(tmp_path):
    # Code 0 to 1 is a 50 mV step, but code 0 lies above VDD - 120 mV.
    figures, _ = run(tmp_path, first=0.05)
    assert figures["step_max_mv"] == pytest.approx(28, abs=0.5)


# WORST STEP IN EITHER PLACE
@pytest.mark.parametrize("early_extra, late_extra, worst", [(0.016, 0.010, 30), (0.010, 0.016, 30)])
def test_worst_step_in_either_order(tmp_path, early_extra, late_extra, worst):
    figures, _ = run(tmp_path, extra=late_extra, early_extra=early_extra)
    assert figures["step_max_mv"] == pytest.approx(worst, abs=0.5)


# MISSING INPUT
def test_missing_rail_ammeter_fails(tmp_path):
    figures, out = run(tmp_path, cut="VDAC vdd_dac 0 {vdd}\n")
    assert "no such vector" in (out.stdout + out.stderr).lower()

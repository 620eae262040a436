import re

import pytest

from stand_in import ROOT, ngspice

NAMES = {"idd_ua", "read_pj", "write_pj", "idd_vdd_ua", "idd_vdda_ua", "idd_write_vdd_ua", "idd_write_vdda_ua"}


def deck(read_vdd, read_vdda, write_vdd, write_vdda, vdd=1.2, stop=316):
    """Rail currents in uA that step from their read to their write value at 165 ns, the pattern's cycle 8."""
    check = (ROOT / "benches" / "supply_check.inc").read_text()
    return f"""supply check on known currents
VDDM vddm 0 {vdd}
VDDA vdda 0 {vdd}
VDDB vdd 0 {vdd}
IPERIPH vddm 0 pwl(0 {read_vdd}u 165n {read_vdd}u 165.1n {write_vdd}u)
IARRAY vdda 0 pwl(0 {read_vdda}u 165n {read_vdda}u 165.1n {write_vdda}u)
.control
save vdd vddm#branch vdda#branch
tran 0.5n {stop}n
{check}
.endc
.end
"""


def run(tmp_path, text):
    out = ngspice(tmp_path, text, "supply.sp", timeout=60)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out.stdout) if name in NAMES}, out


# KNOWN CURRENTS
def test_rails_apart(tmp_path):
    figures, out = run(tmp_path, deck(300, 20, 120, 3))
    assert set(figures) == NAMES, out.stdout[-2000:]
    assert figures["idd_vdd_ua"] == pytest.approx(300, rel=0.01)
    assert figures["idd_vdda_ua"] == pytest.approx(20, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(320, rel=0.01)
    assert figures["idd_write_vdd_ua"] == pytest.approx(120, rel=0.01)
    assert figures["idd_write_vdda_ua"] == pytest.approx(3, rel=0.02)


def test_energy_a_cycle(tmp_path):
    # 320 uA for 20 ns at 1.1 V is 7.04 pJ, and 123 uA is 2.706 pJ.
    figures, _ = run(tmp_path, deck(300, 20, 120, 3, vdd=1.1))
    assert figures["read_pj"] == pytest.approx(7.04, rel=0.01)
    assert figures["write_pj"] == pytest.approx(2.706, rel=0.01)


def test_swapped_rails_show(tmp_path):
    figures, _ = run(tmp_path, deck(20, 300, 3, 120))
    assert figures["idd_vdd_ua"] == pytest.approx(20, rel=0.01)
    assert figures["idd_vdda_ua"] == pytest.approx(300, rel=0.01)


# MISSING INPUT
@pytest.mark.parametrize("cut", ["VDDA vdda", "VDDM vddm"])
def test_missing_rail_fails(tmp_path, cut):
    text = deck(300, 20, 120, 3).replace(cut, cut.replace("VDD", "VX"))
    figures, out = run(tmp_path, text)
    assert not figures and "Error: the supply check lacks" in out.stdout

import math
import re

import pytest

from stand_in import CELLS, REFERENCE_LOADS, ROOT, ngspice

# The mux is ideal, the precharge row a pull-up, and the reference a first-order RC
# towards VDD * (0.85 - 0.35 * code / 31), so every step's settling time is known.
STAND_INS = REFERENCE_LOADS + """
.subckt limnand_trim_mux TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIST_CODE0 BIST_CODE1 BIST_CODE2 BIST_CODE3
+ BIST_CODE4 TEST EN D0 D1 D2 D3 D4 VDD VSS
B0 D0 VSS V = V(TEST) > 0.6 ? V(BIST_CODE0) : V(TRIM0)
B1 D1 VSS V = V(TEST) > 0.6 ? V(BIST_CODE1) : V(TRIM1)
B2 D2 VSS V = V(TEST) > 0.6 ? V(BIST_CODE2) : V(TRIM2)
B3 D3 VSS V = V(TEST) > 0.6 ? V(BIST_CODE3) : V(TRIM3)
B4 D4 VSS V = V(TEST) > 0.6 ? V(BIST_CODE4) : V(TRIM4)
.ends
.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS
BTARGET target VSS V = V(VDD) * (0.85 - 0.35 / 31 * ((V(D0) > 0.6) + 2 * (V(D1) > 0.6)
+ + 4 * (V(D2) > 0.6) + 8 * (V(D3) > 0.6) + 16 * (V(D4) > 0.6)))
RSOURCE target VREF {resistance}
CHOLD VREF VSS 1p
.ends
"""

IDEAL_MUX_IGNORING_TEST = "B0 D0 VSS V = V(TEST) > 0.6 ? V(BIST_CODE0) : V(TRIM0)"


def run(tmp_path, tau_ns, replace=None):
    title, rest = (ROOT / "benches" / "test_code.sp").read_text().split("\n", 1)
    rest = rest.replace(".include trim_code.inc", ".param trim_code=15")
    cells = CELLS + STAND_INS.replace("{resistance}", f"{tau_ns}k")
    if replace:
        assert replace[0] in cells
        cells = cells.replace(*replace)
    out = ngspice(tmp_path, "\n".join([title, ".param vdd=1.2", cells, rest]), "test_code.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(settle_ns|residual_mv) = (\S+)", out.stdout)}
    return figures, out


# KNOWN TIME CONSTANTS
@pytest.mark.parametrize("tau_ns", [10, 20])
def test_largest_step_sets_settling(tmp_path, tau_ns):
    # The worst steps are 0 to 31 and back, 0.35 * 1.2 V, settling to 2 mV.
    expected = tau_ns * math.log(0.35 * 1.2 / 0.002)
    figures, out = run(tmp_path, tau_ns)
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.03), out.stdout[-2000:]


def test_residual_after_eight_cycles(tmp_path):
    # With a 50 ns time constant, 160 ns after the 420 mV step leaves 420 * exp(-3.2) mV.
    figures, out = run(tmp_path, 50)
    assert figures["residual_mv"] == pytest.approx(420 * math.exp(-3.2), rel=0.03), out.stdout[-2000:]


# MISSING INPUT
def test_mux_without_test_fails(tmp_path):
    figures, out = run(tmp_path, 10, (IDEAL_MUX_IGNORING_TEST, "B0 D0 VSS V = V(TRIM0)"))
    assert not figures
    assert "did not move" in out.stdout

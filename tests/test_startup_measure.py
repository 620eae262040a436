import math
import re

import pytest

from stand_in import run_bench

# The reference is a first-order RC towards a level set by the code, so the time
# constant is known and the settling after the ramp follows from it.
DAC = """
BTARGET target VSS V = V(VDD) * (V(D4) > 0.6 ? 0.5 : 0.85)
RSOURCE target VREF {resistance}
CHOLD VREF VSS 1p
"""


def run(tmp_path, tau_ns, cut=None):
    out = run_bench(tmp_path, "startup", DAC.format(resistance=f"{tau_ns}k"), cut)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(settle_ns|tau_ns) = (\S+)", out.stdout)}
    return figures, out


# KNOWN TIME CONSTANTS
@pytest.mark.parametrize("tau_ns", [10, 20])
def test_known_tau(tmp_path, tau_ns):
    figures, out = run(tmp_path, tau_ns)
    assert figures["tau_ns"] == pytest.approx(tau_ns, rel=0.03), out.stdout[-2000:]


@pytest.mark.parametrize("tau_ns", [10, 20])
def test_settling_after_ramp(tmp_path, tau_ns):
    # A first-order lag behind a 1 us ramp to 0.85 VDD trails by tau * slope * exp(-t / tau)
    # after the ramp ends, which is 50 ns after the supply passes 95%.
    slope = 0.85 * 1.2 / 1000e-9
    tau = tau_ns * 1e-9
    expected = 1e9 * tau * math.log(tau * slope / 0.002) + 50
    figures, _ = run(tmp_path, tau_ns)
    assert figures["settle_ns"] == pytest.approx(expected, abs=2)


# MISSING INPUT
def test_missing_supply_fails(tmp_path):
    figures, out = run(tmp_path, 10, cut="VDD vdd 0 PWL(0 0 {ramp_time} {vdd})\n")
    assert "settle_ns" not in figures or "error" in (out.stdout + out.stderr).lower()

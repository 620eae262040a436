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

FAST_RAMP = ".param fast_ramp_time=10n\n"
ROUTE_F = 5.6e-15  # CROUTE of the bench, beside the stand-in's 1 pF


def run(tmp_path, tau_ns, cut=None, paste=""):
    out = run_bench(tmp_path, "startup", DAC.format(resistance=f"{tau_ns}k"), cut, paste)
    pattern = r"(?m)^(settle_ns|tau_ns|settle_fast_ns) = (\S+)"
    figures = {name: float(value) for name, value in re.findall(pattern, out.stdout)}
    return figures, out


def fast_settling_ns(tau_ns, ramp_ns=10):
    # A first-order lag behind a ramp to 0.85 VDD trails by slope * tau * (1 - exp(-ramp / tau))
    # when the ramp ends, and that error decays to 2 mV in tau * ln(error / 2 mV).
    tau = tau_ns * 1e-9 * (1 + ROUTE_F / 1e-12)
    ramp = ramp_ns * 1e-9
    trail = 0.85 * 1.2 / ramp * tau * (1 - math.exp(-ramp / tau))
    return 1e9 * tau * math.log(trail / 0.002)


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


# FAST RAMP
@pytest.mark.parametrize("tau_ns", [10, 20])
def test_fast_ramp_known_tau(tmp_path, tau_ns):
    figures, out = run(tmp_path, tau_ns)
    assert figures["settle_fast_ns"] == pytest.approx(fast_settling_ns(tau_ns), abs=0.2), out.stdout[-2000:]


def test_fast_ramp_timed_from_its_end(tmp_path):
    # On a 20 ns ramp the supply passes 95% 1 ns before the end, and the start is 20 ns before.
    figures, out = run(tmp_path, 10, cut=FAST_RAMP, paste=".param fast_ramp_time=20n\n")
    expected = fast_settling_ns(10, ramp_ns=20)
    assert expected == pytest.approx(54.0, abs=0.5)
    assert figures["settle_fast_ns"] == pytest.approx(expected, abs=0.2), out.stdout[-2000:]


def test_fast_ramp_twice_the_tau_fails(tmp_path):
    # 20 ns settles in about 120 ns, 40 ns in about 245 ns, against 200 ns.
    assert run(tmp_path, 20)[0]["settle_fast_ns"] < 200
    assert run(tmp_path, 40)[0]["settle_fast_ns"] > 200


# MISSING INPUT
def test_missing_supply_fails(tmp_path):
    figures, out = run(tmp_path, 10, cut="VDD vdd 0 PWL(0 0 {ramp_time} {vdd})\n")
    assert "settle_ns" not in figures or "error" in (out.stdout + out.stderr).lower()
    assert "settle_fast_ns" not in figures


def test_fast_ramp_left_slow_fails(tmp_path):
    # Without the altered ramp the second run sees the 1 us ramp, which is not at 95% by 10 ns.
    figures, out = run(tmp_path, 10, cut="alterparam ramp_time=$&fast_ramp_end\n")
    assert "settle_fast_ns" not in figures
    assert "Error: the supply missed 95% by the end of the fast ramp" in out.stdout

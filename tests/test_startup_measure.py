import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-ins: the reference is a first-order RC towards a level set by the code, so the
# time constant is known and the settling after the ramp follows from it.
STAND_INS = """
.subckt sg13g2_buf_2 X A VDD VSS
R1 X A 1
.ends
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
R1 INM VSS 1e12
.ends
.subckt limnand_dac D0 D1 D2 D3 D4 VREF VDD VSS
BTARGET target VSS V = V(VDD) * (V(D4) > 0.6 ? 0.5 : 0.85)
RSOURCE target VREF {resistance}
CHOLD VREF VSS 1p
.ends
"""


def run(tmp_path, tau_ns, cut=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "startup.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".include trim_code.inc", ".param trim_code=15")
    text = "\n".join([title, ".param vdd=1.2", STAND_INS.format(resistance=f"{tau_ns}k"), rest])
    if cut:
        text = text.replace(cut, "")
    path = tmp_path / "startup.sp"
    path.write_text(text)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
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

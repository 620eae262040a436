import math
import re

import pytest

from stand_in import ROOT, WIRE_BUFFERS, ngspice

# Each bitline charges from VDD through its own resistor into 20 fF once PRE_N is low, so it
# reaches 95% of VDD ln(20) time constants after the PRE_N edge.
CELLS = WIRE_BUFFERS + """
.subckt sg13g2_inv_1 Y A VDD VSS
R1 Y VSS 1
.ends
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
.ends
.subckt limnand_array {ports} VDDA VSS
.ends
"""
ARRAY_PORTS = " ".join(f"{name}{index}" for name in ("WBL", "WBLB", "RBL", "WWL", "RWL") for index in range(16))


def precharge(taus_ns):
    lines = [".subckt limnand_precharge " + " ".join(f"RBL{c}" for c in range(16)) + " PRE_N VDD VSS"]
    for column, tau in enumerate(taus_ns):
        lines.append(f"B{column} VDD RBL{column} I = V(PRE_N) < 0.5*V(VDD) ? (V(VDD) - V(RBL{column}))/{tau}k : 0")
        lines.append(f"C{column} RBL{column} VSS 1p")
    return "\n".join(lines + [".ends"])


def run(tmp_path, taus_ns, cut=None):
    title, rest = (ROOT / "benches" / "precharge_time.sp").read_text().split("\n", 1)
    rest = "\n".join(line for line in rest.splitlines() if not line.startswith(".include $ROOT"))
    if cut:
        assert cut in rest
        rest = rest.replace(cut, "")
    text = "\n".join([title, ".param vdd=1.2", CELLS.format(ports=ARRAY_PORTS), precharge(taus_ns), rest])
    out = ngspice(tmp_path, text, "precharge.sp", timeout=120)
    found = re.findall(r"(?m)^rise_ns = (\S+)", out.stdout)
    return (float(found[0]) if found else None), out


# KNOWN ANSWER, SLOWEST COLUMN IN EITHER PLACE
@pytest.mark.parametrize("slow", [0, 15])
def test_slowest_bitline(tmp_path, slow):
    taus = [0.1] * 16
    taus[slow] = 0.25
    taus[7] = 0.15
    rise, out = run(tmp_path, taus)
    assert rise == pytest.approx(0.25 * math.log(20), rel=0.03), out.stdout[-1500:]


def test_uniform_row(tmp_path):
    rise, out = run(tmp_path, [0.2] * 16)
    assert rise == pytest.approx(0.2 * math.log(20), rel=0.03), out.stdout[-1500:]


# MISSING INPUT
def test_bitline_that_never_rises_fails(tmp_path):
    taus = [0.1] * 16
    taus[5] = 1e9
    rise, out = run(tmp_path, taus)
    assert rise > 1e8


def test_missing_bitline_fails(tmp_path):
    rise, out = run(tmp_path, [0.1] * 16, cut="rbl9 ")
    assert rise is None or "error" in (out.stdout + out.stderr).lower()

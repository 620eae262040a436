"""Run a bench deck in plain ngspice with stand-ins for the kit cells, the comparators and the DAC."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Kit buffers as wires, for benches whose enables or inputs pass through them.
WIRE_BUFFERS = """
.subckt sg13g2_buf_2 X A VDD VSS
R1 X A 1
.ends
.subckt sg13g2_buf_8 X A VDD VSS
R1 X A 1
.ends
"""

# The sense timer as a wire to SAE and an SAEB that falls 0.3 ns after SAEI rises (an RC
# and an ideal NAND) and rises with its fall, and the bitline's drain junctions as an open.
SENSE_ENABLE_CELLS = """
.subckt limnand_sense_timer SAEI VREF SAE SAEB VDD VSS
R1 SAE SAEI 1
R2 late SAEI 1k
C2 late VSS 0.3p
B1 SAEB VSS V = V(VDD) - V(SAEI) * V(late) / V(VDD)
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
R1 d s 1e12
.ends
"""

CELLS = WIRE_BUFFERS + """
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
R1 INM VSS 1e12
.ends
.subckt limnand_sense_timer SAEI VREF SAE SAEB VDD VSS
R1 VREF VSS 1e12
.ends
"""


# The code buffers as wires and the precharge row as a pull-up on RBL0, for the decks of the
# reference with its loads.
REFERENCE_LOADS = """
.subckt sg13g2_buf_1 X A VDD VSS
R1 X A 1
.ends
.subckt limnand_precharge RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13
+ RBL14 RBL15 PRE_N VDD VSS
R0 RBL0 VDD 10k
.ends
"""

def deciding_comparator(trip, history, extra=""):
    """A comparator that compares INP - INM with trip between SAE rising and SAEB falling and
    holds Q otherwise. The trip point moves by history when Q held a 1 as SAE rose."""
    return f"""
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
BTRIP trip VSS V = {trip} + {history} * (V(held) > V(VDD) / 2 ? 1 : 0)
BDECIDE VSS Q I = V(SAE) > V(VDD) / 2 && V(SAEB) > V(VDD) / 2 ? 0.1 * ((V(INP) - V(INM) > V(trip) ? V(VDD) : 0) - V(Q)) : 0
CQ Q VSS 1p
RQ Q VSS 1e9
BHOLD VSS held I = V(SAE) < V(VDD) / 2 ? 1e-2 * (V(Q) - V(held)) : 0
CHELD held VSS 1p
RHELD held VSS 1e9
BQB QB VSS V = V(VDD) - V(Q)
{extra}.ends
"""


def run_bench(tmp_path, bench, dac, cut=None, paste=""):
    """The deck benches/BENCH.sp at 1.2 V and trim code 15, with DAC as the body of limnand_dac and CUT made PASTE."""
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    rest = rest.replace(".include trim_code.inc", ".param trim_code=15")
    stand_in = f".subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS\n{dac.strip()}\n.ends\n"
    text = "\n".join([title, ".param vdd=1.2", CELLS, stand_in, rest])
    if cut:
        assert cut in text
        text = text.replace(cut, paste)
    return ngspice(tmp_path, text, f"{bench}.sp")


def ngspice(tmp_path, text, name="deck.sp", timeout=300):
    """Write TEXT to tmp_path/NAME and run it in batch ngspice there; no ngspice fails the test."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / name
    path.write_text(text)
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=timeout, cwd=tmp_path)

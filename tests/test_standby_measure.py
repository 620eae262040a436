import re

import pytest

from stand_in import ROOT, ngspice

# STAND-IN CELLS
# Buffers are wires and the DOUT loads open. The macro sinks a fixed current from each
# block's supply pin and from each array line, and its DAC draws 30 nA asleep and 40 uA
# awake, with EN = not SLEEP and VREF at VDD asleep and 0.7 V awake.
BLOCK_NA = {"CONTROL": 100, "DECODER": 200, "TIMER": 300, "MUX": 50, "OUTPUT": 25, "PRECHARGE": 400,
            "WRITE": 500, "COMPARATOR": 700}
LINE_NA = {"RBL": 10, "WBL": 5, "WBLB": 2.5}
LINE_SUPPLY = {"RBL": "VDD_PRECHARGE", "WBL": "VDD_WRITE", "WBLB": "VDD_WRITE"}
VDDA_NA = 250
DAC_SLEEP_NA, DAC_AWAKE_NA = 30, 40000

BUFFERS = """
.subckt sg13g2_buf_1 X A VDD VSS
R1 X A 1
.ends
.subckt sg13g2_buf_2 X A VDD VSS
R1 X A 1
.ends
.subckt sg13g2_buf_4 X A VDD VSS
R1 X A 1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
R1 Y VSS 1e9
.ends
"""


def ports():
    """The port list of limnand_macro_split, from the generated include."""
    text = (ROOT / "benches" / "standby_macro.inc").read_text()
    header = re.search(r"(?m)^\.subckt limnand_macro_split (.*(?:\n\+.*)*)", text)
    return header[1].replace("\n+", " ").split()


def macro(extra=""):
    lines = [".subckt limnand_macro_split " + " ".join(ports())]
    for block, current in BLOCK_NA.items():
        lines.append(f"I{block} VDD_{block} VSS {current}n")
    lines.append(f"IVDDA VDDA VSS {VDDA_NA}n")
    for line, current in LINE_NA.items():
        for column in range(16):
            lines += [f"R{line}{column} {LINE_SUPPLY[line]} {line}{column} 1",
                      f"VI{line}{column} {line}{column} {line}{column}_ARRAY 0",
                      f"I{line}{column} {line}{column}_ARRAY VSS {current}n"]
    lines += ["BEN EN VSS V = V(SLEEP) > 0.6 ? 0 : 1.2",
              f"BDAC VDD_DAC VSS I = V(EN) > 0.6 ? {DAC_AWAKE_NA}n : {DAC_SLEEP_NA}n",
              "BREF VREF VSS V = V(EN) > 0.6 ? 0.7 : 1.2",
              extra, ".ends"]
    return "\n".join(lines)


def run(tmp_path, extra="", cut=None):
    title, rest = (ROOT / "benches" / "standby.sp").read_text().split("\n", 1)
    rest = rest.replace(".include trim_code.inc", ".param trim_code=15")
    rest = rest.replace(".include standby_macro.inc", macro(extra))
    rest = rest.replace(".include zero_preset.inc", "")
    rest = re.sub(r"(?m)^\.ic .*\n", "", rest)
    if cut:
        assert cut in rest
        rest = rest.replace(cut, "")
    out = ngspice(tmp_path, "\n".join([title, ".param vdd=1.2", BUFFERS, rest]), "standby.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out.stdout)}
    return figures, out.stdout + out.stderr


def line_total_na():
    return 16 * sum(LINE_NA.values())


# KNOWN CURRENTS
def test_rails_asleep(tmp_path):
    figures, log = run(tmp_path)
    rail = sum(BLOCK_NA.values()) + line_total_na() + DAC_SLEEP_NA
    assert figures["vdd_ua"] == pytest.approx(rail / 1000, rel=1e-3), log[-2000:]
    assert figures["vdda_ua"] == pytest.approx(VDDA_NA / 1000, rel=1e-3)
    assert figures["vref_gap_sleep_mv"] == pytest.approx(0, abs=0.1)


def test_blocks_asleep(tmp_path):
    figures, log = run(tmp_path)
    expected = {
        "array_na": VDDA_NA + line_total_na(),
        "precharge_na": BLOCK_NA["PRECHARGE"],
        "write_drivers_na": BLOCK_NA["WRITE"],
        "comparators_na": BLOCK_NA["COMPARATOR"],
        "dac_na": DAC_SLEEP_NA,
        "control_na": BLOCK_NA["CONTROL"],
        "decoder_na": BLOCK_NA["DECODER"],
        "timer_na": BLOCK_NA["TIMER"],
        "mux_na": BLOCK_NA["MUX"],
        "output_na": BLOCK_NA["OUTPUT"],
        "periphery_na": sum(BLOCK_NA[name] for name in ("CONTROL", "DECODER", "TIMER", "MUX", "OUTPUT")),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), (name, log[-2000:])


def test_awake_figures(tmp_path):
    figures, log = run(tmp_path)
    rail = sum(BLOCK_NA.values()) + line_total_na() + DAC_AWAKE_NA
    assert figures["vdd_awake_ua"] == pytest.approx(rail / 1000, rel=1e-3), log[-2000:]
    assert figures["dac_awake_na"] == pytest.approx(DAC_AWAKE_NA, rel=1e-3)
    assert figures["array_awake_na"] == pytest.approx(VDDA_NA + line_total_na(), rel=1e-3)
    assert figures["vref_awake_mv"] == pytest.approx(700, abs=0.1)


# UNSETTLED, MISSING OR STOPPED
def test_drifting_current_fails(tmp_path):
    figures, log = run(tmp_path, extra="IDRIFT VDD_TIMER VSS PWL(0 0 600n 1u)")
    assert "vdd_ua" not in figures
    assert "not settled" in log


def test_missing_supply_fails(tmp_path):
    figures, log = run(tmp_path, cut="VTIMER vdd_timer 0 {vdd}\n")
    assert "vdd_ua" not in figures
    assert "Error" in log


def test_stopped_run_fails(tmp_path):
    stall = "BSTALL stall VSS V = time > 400n ? (V(stall) > 0.5 ? 0 : 1) : 0\nRSTALL stall VSS 1k"
    figures, log = run(tmp_path, extra=stall)
    assert "vdd_ua" not in figures
    assert "Error" in log

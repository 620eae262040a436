import math
import sys

import pytest

from stand_in import ROOT, SENSE_ENABLE_CELLS, WIRE_BUFFERS, deciding_comparator

sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import test_dac_measure  # noqa: E402

# STAND-IN CELLS
# The kit's gates of the model decks as wires, with AND as the lower input and the
# inverter as its mirror, so that edges keep their shape.
GATES = WIRE_BUFFERS + """
.subckt sg13g2_buf_4 X A VDD VSS
R1 X A 1
.ends
.subckt sg13g2_and3_2 X A B C VDD VSS
B1 X VSS V = min(V(A), min(V(B), V(C)))
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
B1 X VSS V = min(V(A), V(B))
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
B1 Y VSS V = V(VDD) - V(A)
.ends
"""

# A DAC of known transfer: 0.9 V at code 0, 10 mV less a code, behind 10k and 1 pF.
DAC = """
.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS
BCODE code VSS V = (V(D0) > 0.6 ? 1 : 0) + (V(D1) > 0.6 ? 2 : 0) + (V(D2) > 0.6 ? 4 : 0) + (V(D3) > 0.6 ? 8 : 0) + (V(D4) > 0.6 ? 16 : 0)
BLEVEL level VSS V = 0.9 - 0.01 * V(code)
RDAC level VREF 10k
CDAC VREF VSS 1p
.ends
"""

# Precharge that pulls every RBL to VDD through 1k while PRE_N is low, and a keeper of 1 MEG.
PRECHARGE = "\n".join([".subckt limnand_precharge " + " ".join(f"RBL{c}" for c in range(16)) + " PRE_N VDD VSS",
                       *(f"B{c} RBL{c} VDD I = (V(RBL{c}) - V(VDD)) / (V(PRE_N) < 0.6 ? 1k : 1meg)" for c in range(16)),
                       ".ends"])

# A comparator that only loads its inputs: 10 fF from SAE to INP, and 5 fF from SAE's
# mirror to INM, so that firing raises RBL and lowers VREF.
KICKING_COMPARATOR = """
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
CK SAE INP 10f
EMIRROR mirror VSS VDD SAE 1
CKM mirror INM 5f
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
"""
OPEN_COMPARATOR = """
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
R1 INM VSS 1e12
RQ Q VSS 1meg
RQB QB VSS 1meg
.ends
"""


def ports(prefix, count=16):
    return " ".join(f"{prefix}{index}" for index in range(count))


def line_caps(name, farads):
    return "\n".join([f".subckt {name} {ports('RBL')} VSS", *(f"C{c} RBL{c} VSS {farads}" for c in range(16)), ".ends"])


def run_deck(tmp_path, deck, cells, parameters, preset=""):
    """A model deck in plain ngspice at 1.2 V with the stand-ins in cells and the deck's parameters."""
    folder = tmp_path
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(cells + "\n")
    (folder / "stdcells.spice").write_text("\n")
    runner = bench.Runner(folder, folder / "header.spice", folder / "cells.spice", folder / "stdcells.spice", "")
    return runner.run(deck, deck, parameters, preset)


TIMING_DELAYS = {"t_s": "1.2n", "pre_lead": "0.2n", "rwl_delay": "0", "sae_delay": "0", "pre_delay": "0"}


# COLUMN DECK
def test_column_reads_levels_t_s_after_the_wordline(tmp_path):
    # Word 5 holds the checkerboard, so even columns discharge through 1k into 1 pF from the
    # moment RWL5 passes half VDD. t_s = 1.2 ns after it, a read-0 line is at 1.2 exp(-1.2).
    array = [".subckt limnand_array " + " ".join([ports("WBL"), ports("WBLB"), ports("RBL"), ports("WWL"), ports("RWL")])
             + " VDD VSS"]
    array += [f"C{c} RBL{c} VSS 1p" for c in range(16)]
    array += [f"B{c} RBL{c} VSS I = V(RWL5) > 0.6 ? V(RBL{c}) / 1k : 0" for c in range(0, 16, 2)]
    cells = GATES + PRECHARGE + OPEN_COMPARATOR + "\n".join(array + [".ends"])
    text = run_deck(tmp_path, "column", cells, TIMING_DELAYS)
    found = bench.values(text, [f"rbl{c}" for c in range(16)] + ["t_rwl_ns", "end_ns"], "column")
    ones, zeros = bench.sensed_lines(found, bench.CHECKERBOARD, "rbl")
    assert min(ones) == pytest.approx(1.2, abs=0.005)
    assert max(zeros) == pytest.approx(1.2 * math.exp(-1.2), rel=0.03)
    assert found["t_rwl_ns"] == pytest.approx(1.05, abs=0.03)


# KICK DECK
def test_kick_signs_and_sizes(tmp_path):
    # Every RBL has 200 fF. A read-1 line floats on its keeper, so 10 fF of SAE coupling
    # lifts it by 10/210 of half VDD at the SAE 50% point. A read-0 line is held by 500 ohm,
    # so the 0.12 mA that the 100 ps edge pushes through 10 fF charges it with a time
    # constant of 105 ps for 50 ps. VREF, here behind 1k, loses 16 x 5 fF of half VDD on
    # 1.086 pF. Both VREF levels sit at code 0, 0.9 V.
    stacks = [".subckt limnand_model_stacks " + ports("RBL") + " RWL5 RWL10 VDD VSS"]
    stacks += [f"B{c} RBL{c} VSS I = V(RWL{5 if c % 2 == 0 else 10}) > 0.6 ? V(RBL{c}) / 500 : 0" for c in range(16)]
    cells = (GATES + SENSE_ENABLE_CELLS + DAC.replace("RDAC level VREF 10k", "RDAC level VREF 1k") + PRECHARGE + KICKING_COMPARATOR
             + line_caps("limnand_model_other_rows", "200f") + "\n" + "\n".join(stacks + [".ends"]))
    text = run_deck(tmp_path, "kick", cells, TIMING_DELAYS | {"code": 0, "sae_shift": "0"})
    names = ["t_s1_ns", "t_s2_ns", "vref1", "vref2", "kref1", "kref2"]
    names += [f"kick{100 * read + c}" for read in (1, 2) for c in range(16)]
    found = bench.values(text, names, "kick")
    assert found["t_s1_ns"] == pytest.approx(1.2, abs=0.02)
    assert found["t_s2_ns"] == pytest.approx(1.2, abs=0.02)
    floating = 10 / 210 * 0.6
    held = 0.12e-3 * 500 * (1 - math.exp(-50 / 105))
    for point in bench.kick_points(found):
        assert point.level == pytest.approx(0.9, abs=0.002)
        assert point.one == pytest.approx(floating, rel=0.1)
        assert point.zero == pytest.approx(held, rel=0.15)
        assert point.ref == pytest.approx(-16 * 5e-15 * 0.6 / 1.086e-12, rel=0.1)


# DAC DECK
def test_dac_transfer(tmp_path):
    # The dac bench's stand-in: 1.1 V at code 0, then 20 mV down and 14 mV a code, with 14
    # mV more from code 21 on.
    body = test_dac_measure.DAC.format(first=0.02, extra=0.014, late=21, early_extra=0.0, early=5)
    dac = f".subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS\n{body.strip()}\n.ends\n"
    text = run_deck(tmp_path, "dac", GATES + dac + OPEN_COMPARATOR, {})
    found = bench.values(text, [f"vref_code{code}" for code in range(32)], "dac")
    expected = [1.1] + [1.1 - 0.02 - 0.014 * (code - 1) - 0.014 * (code >= 21) for code in range(1, 32)]
    assert [found[f"vref_code{code}"] for code in range(32)] == pytest.approx(expected, abs=1e-6)


# OFFSET DECK
# The comparator of tests/test_offset_measure.py, with its trip point and history from
# the header, so that a seed can move them. A trip point of 1 V is never found.
OFFSET_CELLS = WIRE_BUFFERS + SENSE_ENABLE_CELLS + deciding_comparator("{trip_v}", "{history_v}")


def offset_run(tmp_path, trip_mv, history_mv=0.0, search=bench.NOMINAL_SEARCH, history=True, centres=None):
    cells = OFFSET_CELLS + f"\n.param trip_v={trip_mv / 1000} history_v={history_mv / 1000}\n"
    text = run_deck(tmp_path, "offset", cells, bench.offset_parameters(search, history, centres))
    return bench.values(text, bench.offset_names(bench.COMMON_MODES, history), "offset")


@pytest.mark.parametrize("trip_mv, history_mv", [(-17.3, 6.2), (9.1, -4.4)])
def test_offset_trip_and_history(tmp_path, trip_mv, history_mv):
    found = offset_run(tmp_path, trip_mv, history_mv)
    for tag in ("050", "075"):
        assert found[f"edge{tag}"] == 0
        assert found[f"trip{tag}"] == pytest.approx(trip_mv, abs=0.26)
        assert found[f"after_one{tag}"] - found[f"trip{tag}"] == pytest.approx(history_mv, abs=0.51)


def test_offset_search_about_a_centre(tmp_path):
    # A sample 50 mV from a centre of -40 mV is found within 64 mV; one 80 mV off is not.
    found = offset_run(tmp_path, 10.0, search=bench.SAMPLE_SEARCH, history=False, centres={0.5: -40.0, 0.75: -40.0})
    assert found["edge050"] == 0 and found["trip050"] == pytest.approx(10.0, abs=0.51)
    found = offset_run(tmp_path, 40.0, search=bench.SAMPLE_SEARCH, history=False, centres={0.5: -40.0, 0.75: -40.0})
    assert found["edge050"] == 1 and found["edge075"] == 1


def test_offset_with_no_trip_point_is_an_edge(tmp_path):
    found = offset_run(tmp_path, 1000.0)
    assert found["edge050"] == 1 and found["edge075"] == 1


def test_dead_samples_are_searched_wide_then_counted(tmp_path):
    # Seed 1 trips 5 mV from the centre, seed 2 200 mV from it (found by the wide search)
    # and seed 3 never.
    cells = tmp_path / "cells.spice"
    cells.write_text(OFFSET_CELLS)
    (tmp_path / "stdcells.spice").write_text("\n")
    headers = {}
    for seed, trip in ((1, 0.005), (2, 0.2), (3, 1.0)):
        headers[seed] = tmp_path / f"header{seed}.spice"
        headers[seed].write_text(f".param vdd=1.2 trip_v={trip} history_v=0\n")
    runner = bench.Runner(tmp_path, headers[1], cells, tmp_path / "stdcells.spice", "")
    samples, dead = bench.offset_samples(runner, [0.5], {0.5: 0.0}, headers)
    assert samples[0.5] == pytest.approx({1: 0.005, 2: 0.2}, abs=6e-4)
    assert dead == {0.5: 1}


# BOUNDARY DECK
def test_boundary_of_a_dead_common_mode(tmp_path):
    # The comparator trips only with INM below 0.7 V, so it resolves up to 0.7 / 1.2 of VDD.
    cells = WIRE_BUFFERS + SENSE_ENABLE_CELLS + """
.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS
BDECIDE VSS Q I = V(SAE) > V(VDD) / 2 && V(SAEB) > V(VDD) / 2 ? 0.1 * ((V(INP) > V(INM) && V(INM) < 0.7 ? V(VDD) : 0) - V(Q)) : 0
CQ Q VSS 1p
RQ Q VSS 1e9
BQB QB VSS V = V(VDD) - V(Q)
.ends
"""
    text = run_deck(tmp_path, "boundary", cells, {"dead": 0.75, "working": 0.5, "steps": 6, "difference_mv": 40.0})
    found = bench.values(text, ["boundary_ratio"], "boundary")
    assert found["boundary_ratio"] == pytest.approx(0.7 / 1.2, abs=0.25 / 2 ** 6 + 1e-3)
    assert found["boundary_ratio"] <= 0.7 / 1.2


# NOISE DECK
# A transconductor of 1 mS from INP with a 1k resistor on its output: the noise current
# of 1k over 1 kHz to 1 / (2 race), referred to the input through 1 mS.
NOISE_STAGE = """
.subckt limnand_model_input INP INM SAE down_p down_m VDD VSS
GM down_p VSS INP VSS 1m
RN down_p VSS 1k
RM down_m VSS 1g
.ends
"""


@pytest.mark.parametrize("race_ns", [1.0, 2.0])
def test_noise_of_a_known_transconductor(tmp_path, race_ns):
    text = run_deck(tmp_path, "noise", NOISE_STAGE, bench.noise_parameters(0.6, race_ns))
    found = bench.values(text, ["gain_low", "output_noise"], "noise")
    assert "Using SPARSE" in text
    boltzmann = 4 * 1.380649e-23 * 300.15
    bandwidth = 1 / (2 * race_ns * 1e-9) - 1e3
    assert found["gain_low"] == pytest.approx(1e-3, rel=0.01)
    assert found["output_noise"] / found["gain_low"] == pytest.approx(math.sqrt(boltzmann / 1e3 * bandwidth) / 1e-3,
                                                                      rel=0.05)


# RIPPLE DECK
def test_ripple_of_a_reference_at_six_tenths_of_the_rail(tmp_path):
    # VREF follows 0.6 of the macro rail and every RBL the rail itself, so a 60 mV fall
    # costs a read-0 gap 36 mV and a rise costs nothing.
    dac = """
.subckt limnand_dac D0 D1 D2 D3 D4 EN VREF VDD VSS
BREF VREF VSS V = 0.6 * V(VDD)
.ends
"""
    precharge = "\n".join([".subckt limnand_precharge " + ports("RBL") + " PRE_N VDD VSS",
                           *(f"R{c} RBL{c} VDD 1k" for c in range(16)), ".ends"])
    cells = GATES + dac + precharge + OPEN_COMPARATOR + line_caps("limnand_model_bitlines", "50f")
    losses = []
    for start, step in ((-0.03, 0.06), (0.03, -0.06)):
        text = run_deck(tmp_path, "ripple", cells, {"code": 15, "start": start, "step": step})
        names = ["vref_before", "vref_after", "end_ns"] + [f"rbl_{when}_{c}" for when in ("before", "after") for c in range(16)]
        found = bench.values(text, names, "ripple")
        assert found["vref_after"] - found["vref_before"] == pytest.approx(0.6 * step, abs=1e-4)
        assert found["rbl_after_3"] - found["rbl_before_3"] == pytest.approx(step, abs=1e-3)
        losses.append(bench.ripple_loss(found))
    assert losses == pytest.approx([0.0, 0.036], abs=2e-4)


# TIMING DECK
def test_timing_of_known_delays(tmp_path):
    # Control passes CLK to RE and PRE_N at once, and to SAEI as a sharp edge once 2k and
    # 1 pF have brought it to half VDD (1.386 ns). The decoder passes RE to the addressed wordline, and the sense timer's
    # SAEB falls 0.208 ns after SAE (its RC of 0.3 ns to half VDD).
    control = """
.subckt limnand_control CLK REN WEN SLEEP TEST ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 RE WE WDE PRE_N SAEI EN VDD VSS
R1 RE CLK 1
R2 PRE_N CLK 1
R3 late CLK 2k
C3 late VSS 1p
B3 SAEI VSS V = 0.6 * (1 + tanh(100 * (V(late) - 0.6)))
.ends
.subckt limnand_decoder A0 A1 A2 A3 RE WE RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS
R1 RWL5 RE 1
.ends
.subckt limnand_model_row RWL VDD VSS
C1 RWL VSS 10f
.ends
"""
    cells = GATES + SENSE_ENABLE_CELLS + control
    cells += PRECHARGE + OPEN_COMPARATOR
    text = run_deck(tmp_path, "timing", cells, {})
    found = bench.values(text, ["t_s_ns", "pre_lead_ns", "race_ns", "rwl_delay_ns", "sae_delay_ns", "end_ns"])
    assert found["t_s_ns"] == pytest.approx(2e3 * 1e-12 * math.log(2) * 1e9, abs=0.02)
    assert found["pre_lead_ns"] == pytest.approx(0, abs=0.01)
    assert found["race_ns"] == pytest.approx(0.3 * math.log(2), abs=0.02)
    assert found["rwl_delay_ns"] == pytest.approx(0, abs=0.01)

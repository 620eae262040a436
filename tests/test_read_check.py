import re

import pytest

from stand_in import ROOT, ngspice
VDD, VREF, EDGE = 1.2, 0.8, 0.1e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def step(start, before, after, at):
    return [(0, start), (at - EDGE / 2, before), (at + EDGE / 2, after)]


def dip(level, depth, sense):
    """A kick of depth volts that starts with the SAE edge and is gone 0.4 ns after the sense instant."""
    return [(sense - 0.06e-9, level), (sense + 0.05e-9, level + depth), (sense + 0.4e-9, level)]


def deck(reads, kicks=None, vref_kicks=None, edges=None, initial=None):
    """Stand-in macro nets for two reads at cycles 0 and 1 (rising edges at 5 and 25 ns).

    Each read is (word, data, gaps, delays, wrong_bits): gaps[b] is the correct-side gap
    of bit b at the SAE rise in volts, delays[b] the RWL-to-DOUT delay in seconds.
    kicks[(cycle, bit)] and vref_kicks[cycle] add a dip or bump at the SAE rise.
    edges[(cycle, bit)] sets the full DOUT edge of that read in seconds (EDGE otherwise),
    and initial the level of every DOUT before the first read (the complement of its bit
    otherwise).
    """
    kicks, vref_kicks, edges = kicks or {}, vref_kicks or {}, edges or {}
    lines = ["read check on known waveforms", "VDD vdd 0 %g" % VDD, ".subckt stand_in vdd"]
    reference = [(0, VREF)]
    for cycle in range(2):
        if cycle in vref_kicks:
            reference += dip(VREF, vref_kicks[cycle], 5e-9 + 20e-9 * cycle + 2e-9)
    lines.append("VREF vref 0 " + pwl(reference))
    sae = [(0, 0)]
    for cycle in range(2):
        rise = 5e-9 + 20e-9 * cycle
        sae += [(rise + 1.9e-9, 0), (rise + 2.1e-9, VDD), (rise + 9.9e-9, VDD), (rise + 10.1e-9, 0)]
    lines.append("VSAE sae 0 " + pwl(sae))
    for word in sorted({read[0] for read in reads}):
        points = [(0, 0)]
        for cycle, read in enumerate(reads):
            if read[0] == word:
                rise = 5e-9 + 20e-9 * cycle
                points += [(rise + 0.4e-9, 0), (rise + 0.6e-9, VDD), (rise + 10.4e-9, VDD), (rise + 10.6e-9, 0)]
        lines.append(f"VRWL{word} rwl{word} 0 " + pwl(points))
    for bit in range(16):
        levels = [(0, VDD)]
        for cycle, (word, data, gaps, delays, wrong) in enumerate(reads):
            sense = 5e-9 + 20e-9 * cycle + 2e-9
            want = data >> bit & 1
            level = VREF + gaps[bit] if want else VREF - gaps[bit]
            levels += [(sense - 1.5e-9, VDD), (sense - 0.5e-9, level)]
            if (cycle, bit) in kicks:
                levels += dip(level, kicks[(cycle, bit)], sense)
            levels += [(sense + 8e-9, level), (sense + 9e-9, VDD)]
        lines.append(f"VRBL{bit} rbl{bit} 0 " + pwl(levels))
    lines.append(".ends")
    lines.append("XM vdd stand_in")
    lines.append("VCLK clk 0 pulse(0 %g 5.05n 0.1n 0.1n 9.9n 20n)" % VDD)
    for bit in range(16):
        first = reads[0][1] >> bit & 1
        state, points = 1 - first, []
        for cycle, (word, data, gaps, delays, wrong) in enumerate(reads):
            target = data >> bit & 1
            if bit in wrong:
                target = 1 - target
            when = 5e-9 + 20e-9 * cycle + 0.5e-9 + delays[bit]
            points.append((when, state, target, edges.get((cycle, bit), EDGE)))
            state = target
        start = (1 - first) * VDD if initial is None else initial
        wave = [(0, start)]
        for number, (when, old, new, edge) in enumerate(points):
            level = start if number == 0 else old * VDD
            wave += [(when - edge / 2, level), (when + edge / 2, new * VDD)]
        lines.append(f"VDOUT{bit} dout{bit} 0 " + pwl(wave))
    words = " ".join(str(read[0]) for read in reads)
    datas = " ".join(str(read[1]) for read in reads)
    check = (ROOT / "benches" / "read_check.inc").read_text()
    lines += [".control", "tran 50p 45n", "compose reads values 0 1", f"compose addrs values {words}",
              f"compose datas values {datas}", check, ".endc", ".end"]
    return "\n".join(lines) + "\n"


SPLIT = {"clk_dout_rise_ns", "clk_dout_fall_ns", "dout_rise_ns", "dout_fall_ns"}
NAMES = {"errors", "margin_mv", "access_ns", "clk_dout_ns", "kick_rbl_mv", "kick_vref_mv"} | SPLIT


def run(tmp_path, reads, expected=NAMES, **options):
    text = ngspice(tmp_path, deck(reads, **options), "check.sp", timeout=120).stdout
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)", text))
    figures = {name: value for name, value in figures.items() if name in NAMES}
    assert set(figures) == expected, text[-2000:]
    return {name: float(value) for name, value in figures.items()}


def read(word, data, small_bit=None, small_gap=None, slow_bit=None, slow=None, wrong=()):
    gaps = [0.3] * 16
    delays = [1.0e-9] * 16
    if small_bit is not None:
        gaps[small_bit] = small_gap
    if slow_bit is not None:
        delays[slow_bit] = slow
    for bit in wrong:
        gaps[bit] = -0.1
    return (word, data, gaps, delays, set(wrong))


CHECKER, INVERSE = 0xAAAA, 0x5555


# KNOWN ANSWERS, WORST IN EITHER READ
@pytest.mark.parametrize("order", [0, 1])
def test_known_margin_and_access(tmp_path, order):
    first = read(0, CHECKER, small_bit=3, small_gap=0.12, slow_bit=15, slow=2.0e-9)
    second = read(5, INVERSE, small_bit=12, small_gap=0.09, slow_bit=4, slow=1.4e-9)
    reads = [first, second] if order == 0 else [second, first]
    figures = run(tmp_path, reads)
    assert figures["errors"] == 0
    assert figures["margin_mv"] == pytest.approx(90, abs=2)
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.1)
    # CLK crosses half VDD 0.4 ns ahead of RWL.
    assert figures["clk_dout_ns"] == pytest.approx(2.4, abs=0.1)


def test_gap_on_the_zero_side(tmp_path):
    reads = [read(0, CHECKER, small_bit=6, small_gap=0.05), read(5, INVERSE)]
    assert run(tmp_path, reads)["margin_mv"] == pytest.approx(50, abs=2)


# RISE AND FALL
# CLK crosses half VDD at 5.1 ns and 25.1 ns, and DOUT 0.5 ns after the edge plus its delay.
# In the checkerboard bit 15 is 1 and bit 1 is 0, so after the inverse bit 15 rises and bit
# 1 falls, and the other way round after the checkerboard.
@pytest.mark.parametrize("order", [0, 1])
def test_clock_to_dout_split_by_edge(tmp_path, order):
    if order == 0:
        reads = [read(0, CHECKER, slow_bit=15, slow=2.0e-9), read(5, INVERSE, slow_bit=1, slow=1.5e-9)]
    else:
        reads = [read(5, INVERSE, slow_bit=1, slow=1.5e-9), read(0, CHECKER, slow_bit=15, slow=2.0e-9)]
    figures = run(tmp_path, reads)
    assert figures["clk_dout_rise_ns"] == pytest.approx(2.4, abs=0.05)
    assert figures["clk_dout_fall_ns"] == pytest.approx(1.9, abs=0.05)
    assert figures["clk_dout_ns"] == pytest.approx(2.4, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_edge_each_way(tmp_path, order):
    # Full edges of 0.5 ns rising and 0.3 ns falling are 0.4 and 0.24 ns from 10 to 90%.
    reads = [read(0, CHECKER), read(5, INVERSE)]
    if order == 0:
        edges = {(0, 15): 0.5e-9, (1, 1): 0.3e-9, (1, 4): 0.2e-9}
    else:
        edges = {(1, 0): 0.5e-9, (0, 0): 0.3e-9, (0, 9): 0.2e-9}
    figures = run(tmp_path, reads, edges=edges)
    assert figures["dout_rise_ns"] == pytest.approx(0.40, abs=0.02)
    assert figures["dout_fall_ns"] == pytest.approx(0.24, abs=0.02)


def test_unchanged_bits_give_no_split(tmp_path):
    # DOUT starts between the thresholds and the second read repeats the first, so no edge
    # runs rail to rail and the split figures are left out rather than read as 0.
    reads = [read(0, CHECKER), read(0, CHECKER)]
    figures = run(tmp_path, reads, expected=NAMES - SPLIT, initial=0.6)
    assert figures["errors"] == 0


# KICKS
@pytest.mark.parametrize("order", [0, 1])
def test_largest_rbl_kick_in_either_read(tmp_path, order):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    depths = (-0.045, -0.020) if order == 0 else (-0.020, -0.045)
    kicks = {(0, 1): depths[0], (1, 2): depths[1]}
    figures = run(tmp_path, reads, kicks=kicks)
    assert figures["kick_rbl_mv"] == pytest.approx(-45, abs=3)
    assert figures["kick_vref_mv"] == pytest.approx(0, abs=1)


def test_read_zero_kick_is_left_out(tmp_path):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    figures = run(tmp_path, reads, kicks={(0, 0): -0.080, (0, 3): 0.030})
    assert figures["kick_rbl_mv"] == pytest.approx(30, abs=3)


@pytest.mark.parametrize("first, second", [(-0.012, 0.007), (0.007, -0.012)])
def test_vref_kick_keeps_its_sign(tmp_path, first, second):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    figures = run(tmp_path, reads, vref_kicks={0: first, 1: second})
    assert figures["kick_vref_mv"] == pytest.approx(-12, abs=1.5)
    assert figures["margin_mv"] == pytest.approx(300, abs=15)


# WRONG BIT
def test_wrong_bit_counts_and_goes_negative(tmp_path):
    figures = run(tmp_path, [read(0, CHECKER), read(5, INVERSE, wrong=[2])])
    assert figures["errors"] == 1
    assert figures["margin_mv"] == pytest.approx(-100, abs=2)
    assert figures["access_ns"] > 8


# MISSING INPUT
def test_missing_net_fails(tmp_path):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    out = ngspice(tmp_path, deck(reads).replace("VRBL7 rbl7", "VRBL7 rbl7_cut"), "check.sp", timeout=120)
    assert not figures_in(out.stdout) and "Error: the read check lacks" in out.stdout


@pytest.mark.parametrize("cut", ["VDOUT12 dout12", "VREF vref", "VSAE sae", "VCLK clk"])
def test_other_missing_nets_fail(tmp_path, cut):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    out = ngspice(tmp_path, deck(reads).replace(cut, cut + "_cut"), "check.sp", timeout=120)
    assert not figures_in(out.stdout) and "Error: the read check lacks" in out.stdout


def test_inverted_clock_fails(tmp_path):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    inverted = deck(reads).replace("VCLK clk 0 pulse(0 %g" % VDD, "VCLK clk 0 pulse(%g 0" % VDD)
    out = ngspice(tmp_path, inverted, "check.sp", timeout=120)
    assert not figures_in(out.stdout) and "Error: the read check lacks" in out.stdout


def test_wordline_that_never_rises_fails(tmp_path):
    reads = [read(0, CHECKER), read(5, INVERSE)]
    out = ngspice(tmp_path, deck(reads).replace("VRWL5 rwl5 0 ", "VRWL5 rwl5 0 0\n* "), "check.sp", timeout=120)
    assert not figures_in(out.stdout) and "Error: the read check lacks" in out.stdout


def figures_in(text):
    return {name for name, _ in re.findall(r"(?m)^(\w+) = (\S+)", text)} & NAMES

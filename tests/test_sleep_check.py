import re

import pytest

from stand_in import ROOT, ngspice

VDD = 1.2
HELD = 0x00FF


def pulse(start, width):
    return f"pwl(0 0 {start}n 0 {start + 0.1}n {VDD} {start + width}n {VDD} {start + width + 0.1}n 0)"


def deck(dout=HELD, held=HELD, glitches=(), rwl=(), wwl=(), sae=None, vref=VDD, omit=None, stop=120):
    """Known waveforms around benches/sleep_check.inc, asleep from 2 to 99.5 ns, waking at 40 ns.

    dout is the word that DOUT shows throughout, glitches (bit, start) flip a DOUT bit for
    2 ns, and rwl, wwl (line, start) and sae (start) raise a line for 2 ns.
    """
    lines = ["sleep check on known waveforms", f"VDD vdd 0 {VDD}", ".subckt stand_in vdd"]
    lines.append(f"VREF vref 0 {vref}")
    lines.append(f"VSAE sae 0 {pulse(sae, 2) if sae is not None else 0}")
    for kind, raised in (("rwl", dict(rwl)), ("wwl", dict(wwl))):
        for line in range(16):
            source = pulse(raised[line], 2) if line in raised else "0"
            lines.append(f"V{kind}{line} {kind}{line} 0 {source}")
    lines += [".ends", "XM vdd stand_in"]
    flips = dict(glitches)
    for bit in range(16):
        if bit == omit:
            continue
        level = VDD * (dout >> bit & 1)
        if bit in flips:
            start = flips[bit]
            lines.append(f"VDOUT{bit} dout{bit} 0 pwl(0 {level} {start}n {level} {start + 0.1}n {VDD - level} "
                         f"{start + 2}n {VDD - level} {start + 2.1}n {level})")
        else:
            lines.append(f"VDOUT{bit} dout{bit} 0 {level}")
    check = (ROOT / "benches" / "sleep_check.inc").read_text()
    lines += [".control", f"tran 0.2n {stop}n", f"let held = {held}", "let asleep_from = 2n",
              "let asleep_to = 99.5n", "let held_from = 2n", "let held_to = 100.5n", "let wake_time = 40n",
              check, ".endc", ".end"]
    return "\n".join(lines)


def run(tmp_path, **changes):
    out = ngspice(tmp_path, deck(**changes), "sleep_check.sp")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(asleep_errors|vref_gap_mv) = (\S+)$",
                                                                 out.stdout)}
    return figures, out.stdout + out.stderr


# KNOWN ANSWERS
def test_quiet_sleep(tmp_path):
    figures, log = run(tmp_path)
    assert figures["asleep_errors"] == 0, log[-2000:]
    assert figures["vref_gap_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("dout, held, errors", [(0x00FF, 0x00FF, 0), (0xFF00, 0x00FF, 16), (0x00FF, 0xFF00, 16),
                                                (0x00FE, 0x00FF, 1), (0x80FF, 0x00FF, 1)])
def test_held_word_compared_bit_by_bit(tmp_path, dout, held, errors):
    figures, log = run(tmp_path, dout=dout, held=held)
    assert figures["asleep_errors"] == errors, log[-2000:]


def test_each_event_counts_once(tmp_path):
    figures, _ = run(tmp_path, glitches=[(3, 50)], rwl=[(7, 30)], wwl=[(12, 60)], sae=70)
    assert figures["asleep_errors"] == 4


@pytest.mark.parametrize("event", [{"rwl": [(0, 30)]}, {"wwl": [(15, 30)]}, {"sae": 30}, {"glitches": [(9, 30)]}])
def test_one_event(tmp_path, event):
    figures, _ = run(tmp_path, **event)
    assert figures["asleep_errors"] == 1


def test_events_outside_the_windows_do_not_count(tmp_path):
    figures, _ = run(tmp_path, glitches=[(3, 105)], rwl=[(7, 102)], sae=101)
    assert figures["asleep_errors"] == 0


def test_gap_at_the_wake_up(tmp_path):
    figures, _ = run(tmp_path, vref=VDD - 0.004)
    assert figures["vref_gap_mv"] == pytest.approx(4, abs=0.01)


# NOT ASLEEP, MISSING OR STOPPED
def test_reference_below_vdd_fails(tmp_path):
    figures, log = run(tmp_path, vref=VDD - 0.05)
    assert not figures
    assert "below VDD" in log


def test_missing_dout_fails(tmp_path):
    figures, log = run(tmp_path, omit=7)
    assert not figures
    assert "Error" in log


def test_short_run_fails(tmp_path):
    figures, log = run(tmp_path, stop=80)
    assert not figures
    assert "Error" in log

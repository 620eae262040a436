import re

import pytest

from stand_in import ROOT, ngspice

VDD, EDGE = 1.2, 0.1e-9
NAMES = {"decision_slack_ps", "slack_one_ps", "slack_zero_ps"}
CHECKER, INVERSE = 0xAAAA, 0x5555


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5g} {value:.4g}" for time, value in points) + ")"


def deck(reads, cut=None):
    """Stand-in macro nets for reads at cycles 0 and 1 (rising edges at 5 and 25 ns).

    Each read is (data, end, decide): SAE rises at 2 ns past the edge, SAEB falls END seconds
    after SAE, and decide[bit] = (winner, loser) gives the rise of each drive node after SAE.
    Both drive nodes rise when SAEB falls, as the comparator's drive gates do.
    """
    lines = ["decision check on known waveforms", "VDD vdd 0 %g" % VDD]
    sae, saeb = [(0, 0)], [(0, VDD)]
    drives = {(bit, side): [(0, 0)] for bit in range(16) for side in "pm"}
    for cycle, (data, end, decide) in enumerate(reads):
        sense = 5e-9 + 20e-9 * cycle + 2e-9
        sae += [(sense - EDGE / 2, 0), (sense + EDGE / 2, VDD), (sense + 8e-9, VDD), (sense + 8e-9 + EDGE, 0)]
        saeb += [(sense + end - EDGE / 2, VDD), (sense + end + EDGE / 2, 0), (sense + 8e-9, 0), (sense + 8e-9 + EDGE, VDD)]
        for bit in range(16):
            winner, loser = decide.get(bit, (0.2e-9, 10))
            one = data >> bit & 1
            for side, delay in (("p", winner if one else loser), ("m", loser if one else winner)):
                rise = sense + min(delay, end)
                drives[(bit, side)] += [(rise - EDGE / 2, 0), (rise + EDGE / 2, VDD), (sense + 8e-9, VDD),
                                        (sense + 8e-9 + EDGE, 0)]
    lines.append(".subckt comparator_stand_in p m")
    lines.append("R1 drive_p p 1")
    lines.append("R2 drive_m m 1")
    lines.append(".ends")
    lines.append(".subckt stand_in vdd")
    for bit in range(16):
        lines.append(f"XSA{bit} p{bit} m{bit} comparator_stand_in")
    lines.append("VSAE sae 0 " + pwl(sae))
    lines.append("VSAEB saeb 0 " + pwl(saeb))
    for (bit, side), points in sorted(drives.items()):
        lines.append(f"VD{side}{bit} {side}{bit} 0 " + pwl(points))
    lines.append(".ends")
    lines.append("XM vdd stand_in")
    datas = " ".join(str(read[0]) for read in reads)
    check = (ROOT / "benches" / "decision_check.inc").read_text()
    lines += [".control", "tran 10p 45n", "compose reads values 0 1", "compose addrs values 0 5",
              f"compose datas values {datas}", check, ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    if cut:
        assert cut in text
        text = text.replace(cut, cut + "_cut")
    return text


def run(tmp_path, reads, cut=None):
    out = ngspice(tmp_path, deck(reads, cut), "check.sp", timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out.stdout) if name in NAMES}
    return figures, out.stdout + out.stderr


# KNOWN ANSWERS
@pytest.mark.parametrize("order", [0, 1])
def test_last_decision_of_each_value(tmp_path, order):
    # A 1 on bit 5 decides 0.5 ns after SAE, a 0 on bit 9 0.62 ns after SAE, SAEB falls at 0.8 ns.
    first = (CHECKER, 0.8e-9, {5: (0.5e-9, 10)})
    second = (INVERSE, 0.8e-9, {9: (0.62e-9, 10)})
    reads = [first, second] if order == 0 else [second, first]
    figures, log = run(tmp_path, reads)
    assert set(figures) == NAMES, log[-2000:]
    assert figures["slack_one_ps"] == pytest.approx(300, abs=5)
    assert figures["slack_zero_ps"] == pytest.approx(180, abs=5)
    assert figures["decision_slack_ps"] == pytest.approx(180, abs=5)


@pytest.mark.parametrize("order", [0, 1])
def test_shorter_window_of_two_reads(tmp_path, order):
    reads = [(CHECKER, 1.0e-9, {}), (INVERSE, 0.5e-9, {})]
    figures, log = run(tmp_path, reads if order == 0 else reads[::-1])
    assert figures["decision_slack_ps"] == pytest.approx(300, abs=5), log[-2000:]


def test_losing_node_is_not_a_decision(tmp_path):
    # Bit 2 reads 0, so drive_p loses. Its early rise must not stand for the decision.
    reads = [(CHECKER, 0.8e-9, {2: (0.7e-9, 0.1e-9)}), (INVERSE, 0.8e-9, {})]
    figures, log = run(tmp_path, reads)
    assert figures["slack_zero_ps"] == pytest.approx(100, abs=5), log[-2000:]


def test_no_decision_before_saeb_is_negative(tmp_path):
    # The winner of bit 10, a 0, would rise at 1.1 ns, so it rises with SAEB at 0.8 ns and
    # leaves no slack.
    reads = [(CHECKER, 0.8e-9, {10: (1.1e-9, 10)}), (INVERSE, 0.8e-9, {})]
    figures, log = run(tmp_path, reads)
    assert figures["slack_zero_ps"] <= 5, log[-2000:]


# MISSING INPUT
@pytest.mark.parametrize("cut", ["VSAEB saeb", "VDp7 p7", "VDm12 m12"])
def test_missing_net_fails(tmp_path, cut):
    reads = [(CHECKER, 0.8e-9, {}), (INVERSE, 0.8e-9, {})]
    figures, log = run(tmp_path, reads, cut=cut)
    assert not figures and "Error: the decision check lacks" in log


def test_saeb_that_never_falls_fails(tmp_path):
    reads = [(CHECKER, 50e-9, {}), (INVERSE, 50e-9, {})]
    figures, log = run(tmp_path, reads)
    assert not figures and "Error: the decision check lacks" in log


def test_winner_before_sae_fails(tmp_path):
    # Bit 4 of the checkerboard, a 0, has its winning drive node high 0.5 ns before SAE
    # rises, as a drive gate stuck on would. It is no decision.
    reads = [(CHECKER, 0.8e-9, {4: (-0.5e-9, 10)}), (INVERSE, 0.8e-9, {})]
    figures, log = run(tmp_path, reads)
    assert not figures and "Error: the decision check lacks" in log

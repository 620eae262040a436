import importlib.util
import re

import pytest

from stand_in import ROOT, ngspice

SPEC = importlib.util.spec_from_file_location("timing_search", ROOT / "timing" / "search.py")
search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(search)

VDD = 1.2
EDGE = 20e-12


def step(name, time, start, end):
    return f"V{name} {name} 0 pwl(0 {start} {time - EDGE / 2:.6g} {start} {time + EDGE / 2:.6g} {end})"


def glitch(name, time, peak):
    return f"V{name} {name} 0 pwl(0 0 {time:.6g} 0 {time + 0.1e-9:.6g} {peak} {time + 0.2e-9:.6g} 0)"


def stand_in(case, clk=3.2e-9, pin=3.0e-9, access=3.9e-9, glitches=(), wrong_end=None):
    """Known waveforms on every node that the check of CASE reads.

    Nodes that must end high rise at 3.5 ns (the access node at ACCESS), nodes that must end low
    stay low, and the quiet ones stay at 0 apart from GLITCHES (node, peak). wrong_end makes
    that node end on the wrong side.
    """
    high, low, quiet, edge = search.watch(case)
    pin_name = search.moving_pins(case.group)[0]
    lines = ["timing check on known waveforms", f"VDD vdd 0 {VDD}", step("clk", clk, 0, VDD),
             step(pin_name, pin, 0, VDD)]
    subcircuit = []
    for node in sorted(set(high + low + quiet) - {"clk", pin_name}):
        rises = node in high
        if node == wrong_end:
            rises = not rises
        at = access if edge and node == edge[0] else 3.5e-9
        peaks = [peak for name, peak in glitches if name == node]
        line = step(node.split(".")[-1], at, 0, VDD) if rises else (
            glitch(node.split(".")[-1], 4e-9, peaks[0]) if peaks else f"V{node.split('.')[-1]} {node.split('.')[-1]} 0 0")
        if edge and node == edge[0] and edge[1] == "fall":
            line = step(node, access, VDD, 0)
        (subcircuit if node.startswith("xctl.") else lines).append(line)
    if subcircuit:
        lines += [".subckt stand_in"] + subcircuit + [".ends", "XCTL stand_in"]
    return "\n".join(lines + [search.check(case), ".end"]) + "\n"


def figures(tmp_path, case, **waves):
    result = ngspice(tmp_path, stand_in(case, **waves), "check.sp", timeout=120)
    return search.parse_trial(result.stdout + result.stderr, search.watch(case)[3])


ADDR_SETUP = search.Case("addr", "setup", "rise")


# KNOWN WINDOWS AND ACCESS
def test_setup_window_and_access(tmp_path):
    found = figures(tmp_path, ADDR_SETUP)
    assert search.window_ns(ADDR_SETUP, found) == pytest.approx(0.2, abs=0.002)
    assert found["access_ns"] == pytest.approx(3.9, abs=0.002)
    assert found["quiet_peak"] == pytest.approx(0, abs=1e-6)
    assert search.passes(found, {"access_ns": 3.88})
    assert not search.passes(found, {"access_ns": 3.8})


def test_hold_window_sign(tmp_path):
    case = search.Case("addr", "hold", "fall")
    found = figures(tmp_path, case, clk=3.0e-9, pin=3.25e-9)
    assert search.window_ns(case, found) == pytest.approx(0.25, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_highest_glitch_in_either_order(tmp_path, first, second):
    found = figures(tmp_path, ADDR_SETUP, glitches=[("rwl0", first), ("wwl7", second)])
    assert found["quiet_peak"] == pytest.approx(0.3, abs=0.01)
    assert not search.passes(found, {"access_ns": 3.9})


def test_latch_on_the_wrong_side_fails(tmp_path):
    found = figures(tmp_path, ADDR_SETUP, wrong_end="a2")
    assert found["ends_high"] == pytest.approx(0, abs=1e-6)
    assert not search.passes(found, {"access_ns": 3.9})


def test_sleep_reads_the_latch_and_en(tmp_path):
    case = search.Case("sleep", "setup", "rise")
    assert search.passes(figures(tmp_path, case))
    assert not search.passes(figures(tmp_path, case, wrong_end="en"))


# TRIAL LOGS
LOG = ("end_ns = 6.5\nclk_ns = 3.15\npin_ns = 3.0\nsupply = 1.08\nends_high = 1.08\nends_low = 0\n"
       "quiet_peak = 0.001\naccess_ns = 3.9\n")


def test_missed_access_measure_is_no_error():
    text = "Error: measure  access_s  when(WHEN) : out of interval\n meas tran access_s when v(rwl15)=0.54 " \
           "rise=1 from=1n failed!\n" + LOG.replace("3.9", "0")
    assert search.parse_trial(text, ("rwl15", "rise"))["access_ns"] == 0


@pytest.mark.parametrize("text", [LOG.replace("quiet_peak = 0.001\n", ""), LOG.replace("3.15", "3.1.5"),
                                  LOG.replace("3.15", "nan"), LOG.replace("end_ns = 6.5", "end_ns = 5.2"),
                                  "Error: no such vector rwl15\n" + LOG, LOG.replace("clk_ns = 3.15", "clk_ns = 0")])
def test_broken_trial_fails(text):
    with pytest.raises(search.SearchError):
        search.parse_trial(text, ("rwl15", "rise"))


# BISECTION
def fake_trial(threshold, kind="setup"):
    def trial(case, offset):
        skew = offset if kind == "setup" else -offset
        return {"clk_ns": 3.0, "pin_ns": 3.0 - skew, "supply": 1.2, "ends_high": 1.2 if offset >= threshold else 0,
                "ends_low": 0, "quiet_peak": 0}
    return trial


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("threshold", [-0.213, 0.337])
def test_bisection_finds_the_window(kind, threshold):
    window, bracket = search.bisect(fake_trial(threshold, kind), search.Case("ren", kind, "rise"))
    assert bracket <= search.RESOLUTION_NS + 1e-9
    assert threshold <= window < threshold + search.RESOLUTION_NS + 1e-9


def test_search_that_never_fails_raises():
    with pytest.raises(search.SearchError, match="end of the search range"):
        search.bisect(fake_trial(-5), search.Case("ren", "setup", "rise"))


def test_late_end_that_fails_raises():
    with pytest.raises(search.SearchError, match="fails with the input"):
        search.bisect(fake_trial(5), search.Case("ren", "setup", "rise"))


# RECORD
def log_line(corner, shift):
    figures = ", ".join(f"{case.name}_ps={100 + shift + index:.1f}" for index, case in enumerate(search.CASES))
    return f"timing_search {corner}: {figures}, resolution_ps=20, trials=160, cpu_s=1200.0"


@pytest.mark.parametrize("order", [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")])
def test_record_takes_the_worst_corner(tmp_path, order):
    text = "\n".join(["Doing analysis", log_line(order[0], 50), log_line(order[1], 0)])
    found = search.parse_log(text)
    value, corner, direction = search.worst(found, "ren", "hold")
    # ren_hold_fall is case 11, the later of the two directions.
    assert (value, corner, direction) == (161.0, order[0], "fall")
    search.write_record(found, tmp_path / "record.md", "make timing-search")
    record = (tmp_path / "record.md").read_text()
    assert "| REN | 159.0 (" in record and "161.0 (" in record
    assert "40.0 CPU-min" in record


@pytest.mark.parametrize("text", [log_line("ss_hot", 0),
                                  log_line("ss_hot", 0) + "\n" + log_line("ff_hot", 0).replace("wen_hold_rise_ps", "x"),
                                  log_line("ss_hot", 0) + "\n" + log_line("ss_hot", 0),
                                  log_line("ss_hot", 0) + "\n" + log_line("ff_hot", 0).replace("=113.0", "=1x3"),
                                  log_line("ss_hot", 0) + "\n" + log_line("ff_hot", 0).replace(", ", " ")])
def test_incomplete_log_fails(text):
    with pytest.raises(ValueError):
        search.parse_log(text)

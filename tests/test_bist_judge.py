import importlib.util
import json
import subprocess
import sys

import pytest

from stand_in import ROOT

JUDGE = ROOT / "flow" / "bist" / "judge.py"
CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "bist_sta_slow.log").read_text()
FAST = (CASES / "bist_sta_fast.log").read_text()

spec = importlib.util.spec_from_file_location("bist_judge", JUDGE)
judge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(judge)


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


def write_inputs(folder, slow=SLOW, fast=FAST, drc=0, antenna=0):
    (folder / "slow.log").write_text(slow)
    (folder / "fast.log").write_text(fast)
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    (folder / "antenna.log").write_text(f"[INFO ANT-0002] Found {antenna} net violations.\n"
                                        f"antenna violations {antenna}\n")
    return [folder / name for name in ("slow.log", "fast.log", "route.json", "antenna.log")]


# SAVED REPORTS OF THE ROUTED BIST
def test_slow_report():
    found = judge.read_timing(SLOW)
    assert found["period"] == 20.0
    assert found["setup"] == pytest.approx(4.868, abs=5e-4)
    assert found["hold"] == pytest.approx(0.466, abs=5e-4)
    assert found["slack"] == found["hold"]
    assert found["violations"] == 0


def test_fast_report():
    found = judge.read_timing(FAST)
    assert found["slack"] == pytest.approx(0.196, abs=5e-4)
    assert found["setup"] > 5


@pytest.mark.parametrize("case, messages", [
    ("bist_sta_no_clock_port.log", ["port 'clock' not found", "every clock is virtual", "check_setup found"]),
    ("bist_sta_no_clock.log", ["defines no clock", "worst setup slack is 1.0000000433293989e+39, so nothing is timed",
                               "worst hold slack"]),
])
def test_missing_clock_fails(case, messages):
    # A clock port missing from the SDC leaves a virtual clock, and no clock at all a slack of 1e39.
    with pytest.raises(judge.JudgeError) as error:
        judge.read_timing((CASES / case).read_text())
    for message in messages:
        assert message in str(error.value)


# SLACK AGAINST THE PERIOD
@pytest.mark.parametrize("slack, good", [("19.5", True), ("20.5", False), ("1.0000000433293989e+39", False),
                                         ("inf", False), ("-0.25", True)])
def test_setup_slack_against_period(slack, good):
    text = changed(SLOW, "worst setup 4.868104279698938", f"worst setup {slack}")
    if good:
        assert judge.read_timing(text)["setup"] == float(slack)
    else:
        with pytest.raises(judge.JudgeError, match="slack"):
            judge.read_timing(text)


def test_hold_slack_against_period():
    text = changed(SLOW, "worst hold 0.4661318130086834", "worst hold 21.0")
    with pytest.raises(judge.JudgeError, match="hold slack 21.000"):
        judge.read_timing(text)


def test_period_from_the_report():
    text = changed(SLOW, "clock clk period 20.000000 sources 1", "clock clk period 4.000000 sources 1")
    with pytest.raises(judge.JudgeError, match="4.000 ns"):
        judge.read_timing(text)


@pytest.mark.parametrize("setup, hold, worst", [("0.3", "2.0", 0.3), ("2.0", "0.3", 0.3), ("-0.1", "0.3", -0.1)])
def test_worse_of_setup_and_hold(setup, hold, worst):
    text = changed(SLOW, "worst setup 4.868104279698938", f"worst setup {setup}")
    text = changed(text, "worst hold 0.4661318130086834", f"worst hold {hold}")
    assert judge.read_timing(text)["slack"] == worst


# CHECK_SETUP AND MESSAGES
def test_check_setup_failure_fails():
    with pytest.raises(judge.JudgeError, match="check_setup found"):
        judge.read_timing(changed(SLOW, "check_setup clean 1", "check_setup clean 0"))


@pytest.mark.parametrize("line", ["Warning: There are 3 unconstrained endpoints.",
                                  "Error: constraint.sdc line 4, unknown port.",
                                  "Warning 366: constraint.sdc line 9, port 'clock' not found."])
def test_message_fails(line):
    with pytest.raises(judge.JudgeError, match="OpenSTA said"):
        judge.read_timing(changed(SLOW, "check_setup clean 1", f"{line}\ncheck_setup clean 1"))


def test_virtual_clock_fails():
    with pytest.raises(judge.JudgeError, match="virtual"):
        judge.read_timing(changed(SLOW, "period 20.000000 sources 1", "period 20.000000 sources 0"))


# GARBLED AND TRUNCATED REPORTS
@pytest.mark.parametrize("old, new", [
    ("worst setup 4.868104279698938", "worst setup 4.8x"),
    ("worst setup 4.868104279698938", "worst setup"),
    ("worst hold 0.4661318130086834\n", ""),
    ("max fanout violations 0", "max fanout violations 0\nmax fanout violations 0"),
    ("max slew violations 0", "max slew violations -1"),
    ("check_setup clean 1", "check_setup clean yes"),
    ("clock clk period 20.000000 sources 1", "clock clk period 2x.0 sources 1"),
    ("clock clk period 20.000000 sources 1\n", ""),
    ("end of timing", "end of timin"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(judge.JudgeError):
        judge.read_timing(changed(SLOW, old, new))


@pytest.mark.parametrize("keep", [0, 0.5, 0.99])
def test_truncated_report_fails(keep):
    with pytest.raises(judge.JudgeError, match="stopped early"):
        judge.read_timing(SLOW[:int(len(SLOW) * keep)])


# FIGURES OF A WHOLE RUN
def test_figures_of_the_saved_run(tmp_path):
    assert judge.judge(*write_inputs(tmp_path)) == [
        ("slack_slow_ns", "0.466"), ("slack_fast_ns", "0.196"), ("violations", "0")]


def test_every_violation_counted(tmp_path):
    slow = changed(SLOW, "max slew violations 0", "max slew violations 1")
    slow = changed(slow, "max capacitance violations 0", "max capacitance violations 2")
    slow = changed(slow, "max fanout violations 0", "max fanout violations 4")
    fast = changed(FAST, "max slew violations 0", "max slew violations 8")
    fast = changed(fast, "max capacitance violations 0", "max capacitance violations 16")
    fast = changed(fast, "max fanout violations 0", "max fanout violations 32")
    figures = dict(judge.judge(*write_inputs(tmp_path, slow, fast, drc=64, antenna=128)))
    assert figures["violations"] == "255"


def test_corners_kept_apart(tmp_path):
    figures = dict(judge.judge(*write_inputs(tmp_path, slow=FAST, fast=SLOW)))
    assert figures["slack_slow_ns"] == "0.196"
    assert figures["slack_fast_ns"] == "0.466"


@pytest.mark.parametrize("route", ['{"detailedroute__route__drc_errors": "none"}', '{}', '{"detail', ""])
def test_bad_route_metrics_fail(tmp_path, route):
    paths = write_inputs(tmp_path)
    paths[2].write_text(route)
    with pytest.raises(judge.JudgeError, match="routing violation"):
        judge.judge(*paths)


@pytest.mark.parametrize("antenna", ["", "antenna violations\n", "antenna violations 2x\n",
                                     "antenna violations 0\nantenna violations 0\n"])
def test_bad_antenna_log_fails(tmp_path, antenna):
    paths = write_inputs(tmp_path)
    paths[3].write_text(antenna)
    with pytest.raises(judge.JudgeError, match="antenna"):
        judge.judge(*paths)


def test_command_line(tmp_path):
    paths = write_inputs(tmp_path, drc=3)
    done = subprocess.run([sys.executable, str(JUDGE), *map(str, paths)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "slack_slow_ns = 0.466\nslack_fast_ns = 0.196\nviolations = 3\n"


def test_command_line_gives_no_figure_on_failure(tmp_path):
    paths = write_inputs(tmp_path, slow=(CASES / "bist_sta_no_clock_port.log").read_text())
    done = subprocess.run([sys.executable, str(JUDGE), *map(str, paths)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("Error:")


def test_missing_log_fails(tmp_path):
    paths = write_inputs(tmp_path)
    paths[1].unlink()
    with pytest.raises(judge.JudgeError, match="cannot read"):
        judge.judge(*paths)

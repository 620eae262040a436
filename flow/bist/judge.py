#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

END_MARK = "end of timing"
CLOCK_LINE = re.compile(r"clock (\S+) period (\S+) sources (\d+)")
NUMBER = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|-?inf|-?INF)"
SINGLE_LINES = {
    "setup_clean": re.compile(r"check_setup clean ([01])"),
    "slew": re.compile(r"max slew violations (\d+)"),
    "capacitance": re.compile(r"max capacitance violations (\d+)"),
    "fanout": re.compile(r"max fanout violations (\d+)"),
    "setup": re.compile(rf"worst setup {NUMBER}"),
    "hold": re.compile(rf"worst hold {NUMBER}"),
}
SHOWN_WARNINGS = 5
UNTIMED = 1e30                               # OpenSTA's slack with no path


class JudgeError(Exception):
    pass


# ONE OPENSTA REPORT
def read_timing(text, name="the timing report"):
    """Slacks, clock period and limit violations of one report of flow/bist/run.sh.

    Every problem found is listed in the one JudgeError raised.
    """
    lines = [line.strip() for line in text.splitlines()]
    filled = [line for line in lines if line]
    if not filled or filled[-1] != END_MARK:
        raise JudgeError(f"{name} does not end with '{END_MARK}', so OpenSTA stopped early")

    problems = []

    # MESSAGES
    # Any OpenSTA warning fails: the clean run prints none, and a missing port or a
    # virtual clock in the SDC shows only as a warning.
    messages = [line for line in lines if re.match(r"(error|warning)\b", line, re.IGNORECASE)]
    for line in messages[:SHOWN_WARNINGS]:
        problems.append(f"OpenSTA said: {line}")
    if len(messages) > SHOWN_WARNINGS:
        problems.append(f"and {len(messages) - SHOWN_WARNINGS} more warnings or errors")

    # SUMMARY LINES
    found = {}
    for key, pattern in SINGLE_LINES.items():
        prefix = pattern.pattern.split(" (")[0]
        candidates = [line for line in lines if line.startswith(prefix)]
        if len(candidates) != 1:
            problems.append(f"expected one '{prefix}' line, found {len(candidates)}")
            continue
        match = pattern.fullmatch(candidates[0])
        if not match:
            problems.append(f"garbled line: {candidates[0][:120]}")
            continue
        found[key] = match.group(1)

    # CLOCKS
    clocks = []
    for line in lines:
        match = CLOCK_LINE.fullmatch(line)
        if match:
            try:
                period = float(match.group(2))
            except ValueError:
                problems.append(f"garbled clock line: {line[:120]}")
                continue
            clocks.append((match.group(1), period, int(match.group(3))))
    driven = [clock for clock in clocks if clock[2] > 0]
    if not clocks:
        problems.append("the SDC defines no clock")
    elif not driven:
        problems.append("no clock reaches a port, every clock is virtual")
    periods = [period for _, period, _ in driven]
    if any(not math.isfinite(period) or period <= 0 for period in periods):
        problems.append(f"a clock period is not a positive number: {periods}")
        periods = []

    if found.get("setup_clean") == "0":
        problems.append("check_setup found unconstrained endpoints, unclocked registers, missing "
                        "input delays, loops or clock faults")

    # SLACK
    # worst_slack gives about 1e39, or a few ns from a virtual clock's paths, when the
    # clock never reached a port. A slack above the period means an unconstrained design.
    slacks = {}
    for key in ("setup", "hold"):
        if key not in found:
            continue
        value = float(found[key])
        if not math.isfinite(value) or abs(value) >= UNTIMED:
            problems.append(f"worst {key} slack is {found[key]}, so nothing is timed")
        elif periods and value > min(periods):
            problems.append(f"worst {key} slack {value:.3f} ns exceeds the clock period of "
                            f"{min(periods):.3f} ns, so the design is not constrained")
        else:
            slacks[key] = value

    if problems:
        raise JudgeError(f"{name}: " + "; ".join(problems))
    return {
        "period": min(periods),
        "setup": slacks["setup"],
        "hold": slacks["hold"],
        "slack": min(slacks["setup"], slacks["hold"]),
        "violations": int(found["slew"]) + int(found["capacitance"]) + int(found["fanout"]),
    }


# ROUTING AND ANTENNAS
def read_route(text, name="the routing metrics"):
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise JudgeError(f"no routing violation count in {name}") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise JudgeError(f"routing violation count {value!r} in {name} is not a count")
    return value


def read_antenna(text, name="the antenna log"):
    found = re.findall(r"(?m)^antenna violations (\S+)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        raise JudgeError(f"expected one antenna count in {name}, found {found[:3]}")
    return int(found[0])


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise JudgeError(f"cannot read {path}: {error.strerror}") from None


def judge(slow_log, fast_log, route_json, antenna_log):
    slow = read_timing(read_file(slow_log), str(slow_log))
    fast = read_timing(read_file(fast_log), str(fast_log))
    drc = read_route(read_file(route_json), str(route_json))
    antenna = read_antenna(read_file(antenna_log), str(antenna_log))
    return [
        ("slack_slow_ns", f"{slow['slack']:.3f}"),
        ("slack_fast_ns", f"{fast['slack']:.3f}"),
        ("violations", str(drc + antenna + slow["violations"] + fast["violations"])),
    ]


def main(argv):
    if len(argv) != 5:
        print("usage: judge.py STA_SLOW_LOG STA_FAST_LOG ROUTE_JSON ANTENNA_LOG", file=sys.stderr)
        return 2
    try:
        figures = judge(*argv[1:])
    except JudgeError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

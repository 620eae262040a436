#!/usr/bin/env python3
"""Setup and hold of the macro's input groups by bisection on control and decoder, and their record."""
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("ss_hot", "ff_hot")
GROUPS = ("addr", "din", "ren", "wen", "sleep")
KINDS = ("setup", "hold")
DIRECTIONS = ("rise", "fall")
EDGE_NS = 3.0                 # CLK source rises here
STOP_NS = EDGE_NS + 3.5
RAMP_NS = 0.1
EARLY_NS, LATE_NS = -0.56, 2.0  # source offsets that bracket every window, 2.56 ns apart
RESOLUTION_NS = 0.02
# An access may start up to 50 ps later than with the input far from the edge. A later
# wordline shortens the bitline swing before SAE, so beyond that the input counts as late.
PUSH_OUT_NS = 0.05
LOW, HIGH = 0.2, 0.8          # of VDD


class SearchError(Exception):
    pass


# CASES
@dataclass(frozen=True)
class Case:
    group: str
    kind: str
    direction: str

    @property
    def name(self):
        return f"{self.group}_{self.kind}_{self.direction}"

    @property
    def wanted(self):
        """The level that the latch must take: the new one for setup, the old one for hold."""
        rising = self.direction == "rise"
        return rising if self.kind == "setup" else not rising


CASES = [Case(group, kind, direction) for group in GROUPS for kind in KINDS for direction in DIRECTIONS]


def levels(group, high):
    """Pin levels (0 or 1) of the whole cycle with the moving group at HIGH.

    ADDR moves between words 0 and 15 in a read, DIN between 0x0000 and 0xFFFF in a write of
    word 0, REN between a read and no access, WEN between a write and no access, and SLEEP
    between a write and sleep.
    """
    value = int(high)
    pins = {"ren": 0, "wen": 0, "sleep": 0, **{f"addr{bit}": 0 for bit in range(4)},
            **{f"din{bit}": 0 for bit in range(16)}}
    if group == "addr":
        pins["ren"] = 1
        pins.update({f"addr{bit}": value for bit in range(4)})
    elif group == "din":
        pins["wen"] = 1
        pins.update({f"din{bit}": value for bit in range(16)})
    elif group == "ren":
        pins["ren"] = value
    elif group == "wen":
        pins["wen"] = value
    else:
        pins["wen"] = 1
        pins["sleep"] = value
    return pins


def moving_pins(group):
    if group == "addr":
        return [f"addr{bit}" for bit in range(4)]
    if group == "din":
        return [f"din{bit}" for bit in range(16)]
    return [group]


def watch(case):
    """Nodes that must end high, nodes that must end low, nodes that must stay low, and the access edge.

    The access edge is (node, 'rise' or 'fall'), or None when the wanted cycle makes no access.
    """
    high, low, quiet = [], [], []
    wanted = case.wanted
    lines = [f"rwl{j}" for j in range(16)] + [f"wwl{j}" for j in range(16)]
    access = None
    if case.group == "addr":
        word = 15 if wanted else 0
        (high if wanted else low).extend(f"a{bit}" for bit in range(4))
        target = f"rwl{word}"
    elif case.group == "din":
        (high if wanted else low).extend(f"d{bit}" for bit in range(16))
        pulled, held = ("wblb", "wbl") if wanted else ("wbl", "wblb")
        low.extend(f"{pulled}{bit}" for bit in range(16))
        high.extend(f"{held}{bit}" for bit in range(16))
        target = "wwl0"
        access = (f"{pulled}0", "fall")
    elif case.group == "ren":
        (high if wanted else low).append("xctl.renl")
        target = "rwl0" if wanted else None
    elif case.group == "wen":
        (high if wanted else low).append("xctl.wenl")
        target = "wwl0" if wanted else None
    else:
        (high if wanted else low).append("xctl.sleepl")
        (low if wanted else high).append("en")
        target = None if wanted else "wwl0"
    if target:
        high.append(target)
        access = access or (target, "rise")
    quiet = [line for line in lines if line != target]
    return high, low, quiet, access


# TRIAL DECK
def source(name, start, end, switch_ns):
    if start == end:
        return f"V{name} {name}_s 0 {{vdd*{start}}}"
    return (f"V{name} {name}_s 0 pwl(0 {{vdd*{start}}} {switch_ns:.4f}n {{vdd*{start}}} "
            f"{switch_ns + RAMP_NS:.4f}n {{vdd*{end}}})")


def circuit(case, offset_ns):
    """Control and decoder with the loads they see in the macro, and the trial's stimulus.

    The moving group's source switches offset_ns before the CLK source rises (setup) or after
    it (hold), from the wrong level to the wanted one (setup) or the other way (hold).
    """
    before, after = levels(case.group, not case.wanted), levels(case.group, case.wanted)
    if case.kind == "hold":
        before, after = after, before
    switch = EDGE_NS - offset_ns if case.kind == "setup" else EDGE_NS + offset_ns
    lines = ["* SUPPLY", "VDD vdd 0 {vdd}", "", "* STIMULUS",
             f"VCK ck_s 0 pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + RAMP_NS:.4f}n {{vdd}})"]
    lines += [source(pin, before[pin], after[pin], switch) for pin in before]
    lines += ["VTEST test 0 0", "", "* INPUT BUFFERS", "XBCK clk ck_s vdd 0 sg13g2_buf_2"]
    lines += [f"XB{pin} {pin} {pin}_s vdd 0 {'sg13g2_buf_1' if pin.startswith('din') else 'sg13g2_buf_2'}"
              for pin in before]
    addr = " ".join(f"addr{bit}" for bit in range(4))
    din = " ".join(f"din{bit}" for bit in range(16))
    latched = " ".join(f"a{bit}" for bit in range(4)) + " " + " ".join(f"d{bit}" for bit in range(16))
    rwl = " ".join(f"rwl{j}" for j in range(16))
    wwl = " ".join(f"wwl{j}" for j in range(16))
    lines += ["", "* CONTROL AND DECODER",
              f"XCTL clk ren wen sleep test {addr} {din}\n+ {latched} re we wde pre_n saei en vdd 0 limnand_control",
              f"XDEC a0 a1 a2 a3 re we {rwl}\n+ {wwl} vdd 0 limnand_decoder",
              "", "* LOADS",
              "* Wordlines as the decoder bench loads them. EN carries the DAC's always-on gates (72 fF,",
              "* by charge at ss_hot), the trim mux's inverter and its wire. Nothing judged here follows",
              "* SAEI or PRE_N, so the sense timer and the precharge row are left out, and the write",
              "* drivers with their extracted bitline loads stand only in the DIN cases.",
              "CEN en 0 80f", "CWDE wde 0 6f"]
    lines += [f"CR{j} rwl{j} 0 20f\nCW{j} wwl{j} 0 20f" for j in range(16)]
    if case.group == "din":
        lines += [f"XWD{bit} d{bit} wde wbl{bit} wblb{bit} vdd 0 limnand_write_driver\n"
                  f"CWBL{bit} wbl{bit} 0 17.8f\nCWBLB{bit} wblb{bit} 0 13f" for bit in range(16)]
    return "\n".join(lines)


def check(case):
    """The .control block: run the transient and print the trial's figures.

    clk_ns and pin_ns are the CLK and first moving pin's half-VDD crossings at the control's
    pins, ends_high the lowest end level of the nodes that must end high, ends_low the highest
    of those that must end low, quiet_peak the highest level of the nodes that must stay low,
    and access_ns the half-VDD crossing of the access edge.
    """
    high, low, quiet, access = watch(case)
    pin = moving_pins(case.group)[0]
    nodes = sorted(set(["vdd", "clk", pin] + high + low + quiet))
    lines = [".control", "save " + " ".join(nodes), f"tran 20p {STOP_NS}n",
             "let supply = vecmax(v(vdd))", "let half = 0.5*supply",
             "let end_ns = 1e9*time[length(time) - 1]", "let last = length(time) - 1",
             "let clk_s = 0", "let pin_s = 0",
             "meas tran clk_s when v(clk)=$&half rise=1 from=1n",
             f"meas tran pin_s when v({pin})=$&half cross=1 from=0.5n",
             "let clk_ns = 1e9*clk_s", "let pin_ns = 1e9*pin_s",
             "let ends_high = supply", "let ends_low = 0", "let quiet_peak = 0"]
    for node in high:
        lines += [f"let level = v({node})[last]", "if level lt ends_high", "  let ends_high = level", "end"]
    for node in low:
        lines += [f"let level = v({node})[last]", "if level gt ends_low", "  let ends_low = level", "end"]
    lines.append("let watched = time ge 1n")
    for node in quiet:
        lines += [f"let level = vecmax(v({node})*watched)", "if level gt quiet_peak", "  let quiet_peak = level",
                  "end"]
    names = ["end_ns", "clk_ns", "pin_ns", "supply", "ends_high", "ends_low", "quiet_peak"]
    if access:
        lines += ["let access_s = 0", f"meas tran access_s when v({access[0]})=$&half {access[1]}=1 from=1n",
                  "let access_ns = 1e9*access_s"]
        names.append("access_ns")
    lines += ["print " + " ".join(names), ".endc"]
    return "\n".join(lines)


# TRIAL RESULTS
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|\bfailed!", re.I)
# A measure that finds no crossing is expected in a failing trial and leaves its preset 0.
MEASURE_MISSED = re.compile(r"^\s*(Error: measure\s|\.?meas\s.*failed!)", re.I)


def parse_trial(text, access):
    """The trial's figures from an ngspice log; a failed run, a missing or garbled figure or a short run raises."""
    for line in text.splitlines():
        if FAILED.search(line) and not MEASURE_MISSED.match(line):
            raise SearchError(f"the trial failed: {line.strip()[:160]}")
    printed = {name.lower(): value for name, value in VALUE.findall(text)}
    names = ["end_ns", "clk_ns", "pin_ns", "supply", "ends_high", "ends_low", "quiet_peak"]
    names += ["access_ns"] if access else []
    found = {}
    for name in names:
        if name not in printed:
            raise SearchError(f"the trial printed no {name}")
        try:
            found[name] = float(printed[name])
        except ValueError:
            raise SearchError(f"the trial printed {name} as {printed[name]!r}") from None
        if not math.isfinite(found[name]):
            raise SearchError(f"the trial printed {name} as {found[name]}")
    if found["end_ns"] < STOP_NS * 0.999:
        raise SearchError(f"the trial stopped at {found['end_ns']:.3f} ns, before {STOP_NS} ns")
    # A measure that finds no crossing leaves 0.
    if found["clk_ns"] < EDGE_NS or found["pin_ns"] <= 0:
        raise SearchError("the trial found no CLK or input edge")
    return found


def passes(figures, reference=None):
    """Whether the trial latched the wanted level and made exactly the wanted access in time."""
    supply = figures["supply"]
    correct = (figures["ends_high"] > HIGH * supply and figures["ends_low"] < LOW * supply
               and figures["quiet_peak"] < LOW * supply)
    if correct and "access_ns" in figures:
        late = reference["access_ns"] + PUSH_OUT_NS if reference else math.inf
        correct = figures["clk_ns"] < figures["access_ns"] <= late
    return correct


def window_ns(case, figures):
    """Setup as CLK minus the input at the pins, hold as the input minus CLK."""
    skew = figures["clk_ns"] - figures["pin_ns"]
    return skew if case.kind == "setup" else -skew


# SEARCH
class Runner:
    def __init__(self, folder, header, netlist, stdcells):
        self.folder, self.header, self.netlist, self.stdcells = folder, header, netlist, stdcells
        self.count, self.cpu = 0, 0.0

    def trial(self, case, offset_ns):
        self.count += 1
        name = f"{case.name}_{self.count:03d}"
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"Limnand input window trial {case.name} at {offset_ns:.4f} ns\n\n"
                        f".include \"{self.header}\"\n.include \"{self.netlist}\"\n.include \"{self.stdcells}\"\n"
                        f".include \"{ROOT}/benches/trim_code.inc\"\n\n{circuit(case, offset_ns)}\n\n{check(case)}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        if done.returncode != 0:
            raise SearchError(f"ngspice exited {done.returncode} on {deck.name}")
        try:
            return parse_trial(log.read_text(errors="replace"), watch(case)[3])
        except SearchError as error:
            raise SearchError(f"{deck.name}: {error}") from None


def bisect(trial, case, early=EARLY_NS, late=LATE_NS, resolution=RESOLUTION_NS):
    """The window of CASE at the last passing trial, and the final bracket in source time.

    The late end must pass and is the reference for the access time. The early end is taken
    to fail without a trial, so a search that never fails ends there and raises.
    """
    reference = trial(case, late)
    if not passes(reference):
        raise SearchError(f"{case.name} fails with the input {late} ns away from the edge")
    good, good_figures, bad = late, reference, early
    failed = False
    while good - bad > resolution + 1e-9:
        middle = 0.5 * (good + bad)
        figures = trial(case, middle)
        if passes(figures, reference):
            good, good_figures = middle, figures
        else:
            bad, failed = middle, True
    if not failed:
        raise SearchError(f"{case.name} passed down to {good:.3f} ns, the end of the search range")
    return window_ns(case, good_figures), good - bad


def stdcell_file(texts, netlist_text, folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted = {name.lower() for text in texts for name in re.findall(r"\b(sg13g2_\w+)\s*$", text, re.M)} - have
    bodies = {match[1].lower(): match[0] for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", kit.read_text())}
    if wanted - set(bodies):
        raise SearchError(f"the kit has no stdcell {', '.join(sorted(wanted - set(bodies)))}")
    path = folder / "stdcells.spice"
    path.write_text("\n".join(bodies[name] for name in sorted(wanted)) + "\n")
    return path


def bench(only=None):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise SearchError(f"the signoff environment lacks {error}") from None
    cases = [case for case in CASES if not only or case.name in only]
    texts = [circuit(case, 0.0) for case in cases]
    runner = Runner(folder, header, netlist, stdcell_file(texts, netlist.read_text(), folder))
    lines, failures = [], []
    for case in cases:
        # One case that cannot be searched does not stop the others, but fails the bench.
        try:
            window, bracket = bisect(runner.trial, case)
        except SearchError as error:
            failures.append(str(error))
            print(f"timing_search: {error}", file=sys.stderr, flush=True)
            continue
        print(f"timing_search: {case.name} {1000 * window:.1f} ps, bracket {1000 * bracket:.1f} ps",
              file=sys.stderr, flush=True)
        lines.append(f"{case.name}_ps = {1000 * window:.1f}")
    if failures:
        raise SearchError("; ".join(failures))
    lines += [f"resolution_ps = {1000 * RESOLUTION_NS:.1f}", f"trials = {runner.count}",
              f"cpu_s = {runner.cpu:.1f}"]
    return lines


# RECORD
LINE = re.compile(r"^timing_search (\w+): (.*)$")


def parse_log(text):
    """{corner: {figure: value}} from the lines that signoff sim prints, every case at both corners."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner = match[1]
        if corner in found:
            raise ValueError(f"{corner} appears twice")
        figures = {}
        for token in match[2].split(","):
            name, equals, value = token.strip().partition("=")
            if not equals:
                raise ValueError(f"garbled figure {token!r} at {corner}")
            figures[name] = float(value)
        found[corner] = figures
    for corner in CORNERS:
        if corner not in found:
            raise ValueError(f"no result at {corner}")
        missing = [case.name for case in CASES if f"{case.name}_ps" not in found[corner]]
        if missing:
            raise ValueError(f"{corner} lacks {', '.join(missing)}")
    return found


def worst(found, group, kind):
    """The largest window of a group and kind over both directions and both corners, with where it was found."""
    best = None
    for corner in CORNERS:
        for direction in DIRECTIONS:
            value = found[corner][f"{group}_{kind}_{direction}_ps"]
            if best is None or value > best[0]:
                best = (value, corner, direction)
    return best


def write_record(found, path, command):
    lines = ["# Setup and hold of the macro's inputs", "",
             f"Generated by timing/search.py from `{command}`. Each window is found by bisection of the source",
             "time on control and decoder with their macro loads, and is taken at the last passing trial, between",
             "the half-VDD crossings of the input and of CLK at the control's pins. A trial passes when the latch",
             "ends at the wanted level and the cycle makes exactly the wanted access (wordline, write driver or",
             f"EN), starting no more than {1000 * PUSH_OUT_NS:.0f} ps later than with the input far from the edge.",
             "Negative setup means the input may arrive after CLK, negative hold that it may leave before CLK.", "",
             "| Input | Window | Data | " + " | ".join(f"{corner} (ps)" for corner in CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for group in GROUPS:
        for kind in KINDS:
            for direction in DIRECTIONS:
                cells = [f"{found[corner][f'{group}_{kind}_{direction}_ps']:.1f}" for corner in CORNERS]
                lines.append(f"| {group.upper()} | {kind} | {direction} | " + " | ".join(cells) + " |")
    lines += ["", "| Input | Worst setup (ps) | Worst hold (ps) |", "|---|---|---|"]
    for group in GROUPS:
        cells = []
        for kind in KINDS:
            value, corner, direction = worst(found, group, kind)
            cells.append(f"{value:.1f} ({corner}, {direction})")
        lines.append(f"| {group.upper()} | " + " | ".join(cells) + " |")
    resolution = {found[corner].get("resolution_ps") for corner in CORNERS}
    trials = sum(found[corner].get("trials", 0) for corner in CORNERS)
    cpu = sum(found[corner].get("cpu_s", 0) for corner in CORNERS)
    lines += ["", f"Resolution: the final bracket of every search is at most {max(resolution):.0f} ps of source time.",
              f"Trials: {trials:.0f} over both corners, {cpu / 60:.1f} CPU-min of ngspice."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    try:
        if arguments[:1] == ["bench"]:
            print("\n".join(bench(set(arguments[1:]))))
            return 0
        if len(arguments) == 4 and arguments[0] == "record":
            write_record(parse_log(Path(arguments[1]).read_text()), arguments[2], arguments[3])
            return 0
        raise SearchError("usage: search.py bench [CASE ...] | search.py record LOG RECORD COMMAND")
    except (SearchError, OSError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

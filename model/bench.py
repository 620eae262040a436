#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import limnand_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent
SEEDS = range(1, 17)
COMMON_MODES = (0.5, 0.75)
CHECKERBOARD = 0xAAAA   # as the read pattern writes it: DIN bit b is 1 for odd b
INVERSE = 0x5555
READS = ((5, CHECKERBOARD), (10, INVERSE))   # the kick deck's two reads, in order
COLUMN_WORD = 5
KICK_CODES = (0, 31)    # VREF levels that bracket the transfer
SHORT_CODES = (0, 31)
SLIP_PS = 30
NOMINAL_SEARCH = (128, 9)    # mV either side, steps: 0.5 mV
SAMPLE_SEARCH = (64, 7)      # 1 mV, about the nominal trip point
WIDE_SEARCH = (512, 10)      # 1 mV, for a sample that found none within 64 mV
RIPPLE_STEP = 0.06


class BenchError(Exception):
    pass


def note(text):
    # Diagnostics share the command log with the figures, so they carry no '=' and
    # never start with 'Error'.
    print(f"model: {text}", file=sys.stderr, flush=True)


# LOGS
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small"
    r"|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file"
    r"|^Too (few|many) parameters for subcircuit|\bfailed!", re.I | re.M)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def check_log(text, name):
    found = ERROR_LINE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"deck {name} failed: {line[:160]}")


def values(text, names, name="deck"):
    """The last value printed under each name, all of them finite numbers."""
    printed = {}
    for key, value in VALUE_LINE.findall(text):
        printed[key.lower()] = value
    found = {}
    for wanted in names:
        if wanted.lower() not in printed:
            raise BenchError(f"deck {name} printed no {wanted}")
        try:
            number = float(printed[wanted.lower()].rstrip(","))
        except ValueError:
            raise BenchError(f"deck {name} printed {wanted} as {printed[wanted.lower()]!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"deck {name} printed {wanted} as {number}")
        found[wanted] = number
    return found


def check_end(found, stop_ns, name):
    """A transient that stops early leaves every later measure on its last time point."""
    if found["end_ns"] < stop_ns * 0.999:
        raise BenchError(f"deck {name} stopped at {found['end_ns']:.3f} ns, before {stop_ns:.3f} ns")


def parse_bist_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"the BIST run printed {len(lines)} lines, not one")
    match = re.fullmatch(r"bist low=(\d+) high=(\d+) code=(\d+) clipped=([01]) hole=([01]) none=([01])", lines[0])
    if not match:
        raise BenchError(f"garbled BIST line: {lines[0][:120]}")
    return dict(zip(("low", "high", "code", "clipped", "hole", "none"), map(int, match.groups())))


def read_trim_code(path):
    match = re.search(r"(?im)^\.param\s+trim_code\s*=\s*(\d+)\s*$", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} sets no trim_code")
    code = int(match[1])
    if code not in range(model.CODES):
        raise BenchError(f"trim code {code} is outside 0 to 31")
    return code


# HEADERS AND CELLS
def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed of our own.

    signoff's header holds nominal models, so the offset samples swap in the _mismatch
    section of each MOS, resistor, capacitor and HBT library and set .option seed.
    """
    lines, swapped = [], 0
    for line in text.split("\n"):
        match = re.match(r"(?i)^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match[1]}{match[3]}_mismatch"
            swapped += 1
        elif re.match(r"(?i)^\.option\b", line):
            if not re.search(r"(?i)\bseed\s*=\s*\d+", line):
                raise BenchError("the header's .option line sets no seed")
            line = re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", line)
        lines.append(line)
    if swapped != 5:
        raise BenchError(f"the header holds {swapped} of the 5 libraries that have mismatch sections")
    return "\n".join(lines)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def stdcell_file(decks, netlist, folder):
    """The kit's stdcells that the decks use and the netlist lacks, copied from the kit's SPICE."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's stdcells cannot be found")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    wanted = {name.lower() for deck in decks for name in re.findall(r"\b(sg13g2_\w+)\s*$", deck, re.M)}
    wanted -= subcircuits(netlist)
    bodies = {match[1].lower(): match[0] for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", kit.read_text())}
    missing = wanted - set(bodies)
    if missing:
        raise BenchError(f"the kit has no stdcell {', '.join(sorted(missing))}")
    path = folder / "stdcells.spice"
    path.write_text("\n".join(bodies[name] for name in sorted(wanted)) + "\n")
    return path


# NGSPICE
class Runner:
    """Runs the plain decks of model/ in the run folder, where model.inc (header, netlist,
    stdcells, the cells made from the netlist and the deck's parameters) and preset.inc
    are written before each run and kept under the run's name."""

    def __init__(self, folder, header, netlist, stdcells, cells):
        self.folder, self.header, self.netlist, self.stdcells = folder, header, netlist, stdcells
        (folder / "model_cells.inc").write_text(cells + "\n")
        self.cpu = {}
        for name in ("model.inc", "preset.inc"):
            if (DECKS / name).exists():
                raise BenchError(f"{DECKS / name} would stand in for the run's own {name}")

    def run(self, name, deck, parameters, preset="", header=None):
        lines = [f'.include "{header or self.header}"', f'.include "{self.netlist}"', f'.include "{self.stdcells}"',
                 '.include "model_cells.inc"']
        lines += [f".param {key}={value:.6g}" if isinstance(value, float) else f".param {key}={value}"
                  for key, value in parameters.items()]
        include = "\n".join(lines) + "\n"
        for path, text in ((self.folder / "model.inc", include), (self.folder / "preset.inc", preset + "\n")):
            path.write_text(text)
        (self.folder / f"{name}.inc").write_text(include + preset + "\n")
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(DECKS / f"{deck}.sp")], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited {done.returncode} on deck {name}; see {log}")
        check_log(text, name)
        return text


# CELLS FROM THE NETLIST
def cell_preset(instance, words, vdd_text="{vdd}"):
    """.ic lines that store each word in its row and 0 in every other row."""
    lines = []
    for row in range(16):
        data = words.get(row, 0)
        q = " ".join(f"v({instance}.q_r{row}_c{col})={vdd_text if data >> col & 1 else 0}" for col in range(16))
        qb = " ".join(f"v({instance}.qb_r{row}_c{col})={0 if data >> col & 1 else vdd_text}" for col in range(16))
        lines += [f".ic {q}", f".ic {qb}"]
    return "\n".join(lines)


def array_body(netlist):
    found = re.search(r"(?ims)^\.subckt\s+limnand_array\b.*?^\.ends", netlist)
    if not found:
        raise BenchError("the netlist holds no limnand_array")
    return [line.split() for line in re.sub(r"\n\+", " ", found[0]).split("\n")]


def row_load(netlist, row, data):
    """The devices and wiring of one array row as the wordline driver sees them.

    The access and read-driver devices of the row are copied from the extracted array with
    every RBL precharged, and each capacitor on the wordline is taken to ground.
    """
    found = re.search(r"(?ims)^\.subckt\s+limnand_array\b.*?^\.ends", netlist)
    if not found:
        raise BenchError("the netlist holds no limnand_array")
    lines = re.sub(r"\n\+", " ", found[0]).split("\n")
    wordline, local = f"rwl{row}", re.compile(rf"rs_r{row}_c\d+$", re.I)
    devices, capacitance = [], 0.0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("."):
            continue
        nodes = [word.lower() for word in words[1:3 if words[0][0] in "Cc" else 5]]
        if words[0][0] in "Cc" and wordline in nodes:
            capacitance += spice_number(words[3])
        elif words[0][0] in "Xx" and (wordline in nodes or any(local.match(node) for node in nodes)):
            renamed = []
            for node in nodes:
                column = re.fullmatch(rf"qb_r{row}_c(\d+)", node)
                if node == wordline:
                    renamed.append("RWL")
                elif node.startswith("rbl") or node == "vdda":
                    renamed.append("VDD")
                elif node == "vss":
                    renamed.append("VSS")
                elif column:
                    renamed.append("VSS" if data >> int(column[1]) & 1 else "VDD")
                elif local.match(node):
                    renamed.append(node)
                else:
                    raise BenchError(f"row {row} device {words[0]} reaches node {node}")
            devices.append(" ".join([words[0]] + renamed + words[5:]))
    if len(devices) != 32 or capacitance <= 0:
        raise BenchError(f"row {row} of the extracted array gave {len(devices)} devices and {capacitance:.3g} F")
    return "\n".join([".subckt limnand_model_row RWL VDD VSS", *devices, f"CWIRE RWL VSS {capacitance:.5g}", ".ends"])


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.lower())
    if not match:
        raise BenchError(f"{text} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)




def read_stacks(netlist, rows):
    """The read ports of the rows in rows (row: stored word) from the extracted array, with
    their RWL as ports and each storage gate tied as the word stores it."""
    devices, capacitance = [], 0.0
    wordlines = {f"rwl{row}": f"RWL{row}" for row in rows}
    for words in array_body(netlist):
        if not words or words[0].startswith("."):
            continue
        nodes = [word.lower() for word in words[1:3 if words[0][0] in "Cc" else 5]]
        if words[0][0] in "Cc" and set(nodes) & set(wordlines):
            capacitance += spice_number(words[3])
            continue
        if words[0][0] not in "Xx":
            continue
        local = [re.fullmatch(r"rs_r(\d+)_c\d+", node) for node in nodes]
        touched = [int(match[1]) for match in local if match] + [int(node[3:]) for node in nodes if node in wordlines]
        if not any(row in rows for row in touched):
            continue
        if any(row not in rows for row in touched):
            raise BenchError(f"device {words[0]} reaches rows outside {sorted(rows)}")
        renamed = []
        for node in nodes:
            column = re.fullmatch(r"qb_r(\d+)_c(\d+)", node)
            if node in wordlines:
                renamed.append(wordlines[node])
            elif re.fullmatch(r"rbl\d+", node):
                renamed.append(node.upper())
            elif node == "vdda":
                renamed.append("VDD")
            elif node == "vss":
                renamed.append("VSS")
            elif column:
                renamed.append("VSS" if rows[int(column[1])] >> int(column[2]) & 1 else "VDD")
            elif re.fullmatch(r"rs_r\d+_c\d+", node):
                renamed.append(node)
            else:
                raise BenchError(f"read-port device {words[0]} reaches node {node}")
        devices.append(" ".join([words[0]] + renamed + words[5:]))
    if len(devices) != 32 * len(rows) or capacitance <= 0:
        raise BenchError(f"rows {sorted(rows)} of the extracted array gave {len(devices)} devices and {capacitance:.3g} F")
    ports = " ".join([joined("RBL")] + [wordlines[f"rwl{row}"] for row in sorted(rows)])
    wires = [f"CWIRE{row} RWL{row} VSS {capacitance / len(rows):.5g}" for row in sorted(rows)]
    return "\n".join([f".subckt limnand_model_stacks {ports} VDD VSS", *devices, *wires, ".ends"])


def joined(prefix, count=16):
    return " ".join(f"{prefix}{index}" for index in range(count))


def input_stage(netlist):
    """The comparator's two input NANDs, copied from its netlist, with their outputs as ports."""
    found = re.search(r"(?ims)^\.subckt\s+limnand_comparator\b.*?^\.ends", netlist)
    if not found:
        raise BenchError("the netlist holds no limnand_comparator")
    inner = {"down_p", "stack_p", "down_m", "stack_m"}
    devices = []
    for line in re.sub(r"\n\+", " ", found[0]).split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and {words[1].lower(), words[3].lower()} & inner:
            devices.append(line.split("$")[0].split(";")[0].rstrip())
    if len(devices) != 8:
        raise BenchError(f"the comparator's input pair has {len(devices)} devices, not 8")
    return "\n".join([".subckt limnand_model_input INP INM SAE down_p down_m VDD VSS", *devices, ".ends"])



def bitline_load(netlist, skip=(), name="limnand_model_bitlines"):
    """The array as its read bitlines see it with every wordline low, less the access
    devices of the rows in skip.

    Each access device is copied from the extracted array with its gate low and its read
    driver on, as in a cell storing 0, and each capacitor on a bitline is taken to ground.
    """
    devices, capacitance = [], [0.0] * 16
    for words in array_body(netlist):
        if not words or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            for node in words[1:3]:
                column = re.fullmatch(r"rbl(\d+)", node.lower())
                if column:
                    capacitance[int(column[1])] += spice_number(words[3])
        elif words[0][0] in "Xx" and re.fullmatch(r"rwl\d+", words[2].lower()):
            if int(words[2][3:]) in skip:
                continue
            nodes = [word.lower() for word in words[1:5]]
            column = [node for node in nodes if re.fullmatch(r"rbl\d+", node)]
            if len(column) != 1:
                raise BenchError(f"access device {words[0]} reaches no single bitline")
            renamed = [node.upper() if node == column[0] else "VSS" for node in nodes]
            devices.append(" ".join([words[0]] + renamed + words[5:]))
    if len(devices) != 16 * (16 - len(skip)) or min(capacitance) <= 0:
        raise BenchError(f"the extracted array gave {len(devices)} access devices and bitline capacitance {min(capacitance):.3g} F")
    wires = [f"CRBL{column} RBL{column} VSS {value:.5g}" for column, value in enumerate(capacitance)]
    return "\n".join([f".subckt {name} {joined('RBL')} VSS", *devices, *wires, ".ends"])



def ripple_loss(found):
    """Largest loss of a read gap across the step.

    A read-1 gap RBL - VREF moves by the bitline's change less VREF's. A read-0 bitline is
    held near ground by its cell, so its gap VREF - RBL moves by VREF's change alone.
    """
    vref_change = found["vref_after"] - found["vref_before"]
    losses = [vref_change - (found[f"rbl_after_{column}"] - found[f"rbl_before_{column}"]) for column in range(16)]
    return max(max(losses), -vref_change, 0.0)


# PARTS
def sensed_lines(found, data, prefix, offset=0):
    """The read-1 and read-0 lines of one read, as lists."""
    ones = [found[f"{prefix}{offset + column}"] for column in range(16) if data >> column & 1]
    zeros = [found[f"{prefix}{offset + column}"] for column in range(16) if not data >> column & 1]
    return ones, zeros


def kick_points(found):
    """Kick for each read: the mean signed move of the read-1 lines, of the read-0 lines and
    of VREF, with the held copy's VREF as the level."""
    points = []
    for index, (_, data) in enumerate(READS, start=1):
        ones, zeros = sensed_lines(found, data, "kick", 100 * index)
        points.append(model.Kick(found[f"vref{index}"], statistics.fmean(ones), statistics.fmean(zeros),
                                 found[f"kref{index}"]))
    return points


def offset_parameters(span_steps, history, centres=None, used=COMMON_MODES):
    span, steps = span_steps
    parameters = {"span_mv": float(span), "steps": steps, "history": int(history)}
    for ratio in COMMON_MODES:
        tag = f"{round(ratio * 100):03d}"
        parameters[f"use_{tag}"] = int(ratio in used)
        parameters[f"centre_{tag}_mv"] = float((centres or {}).get(ratio, 0.0))
    return parameters


def noise_parameters(ratio, race_ns):
    """The noise sweep ends on the race bandwidth 1 / (2 race), so it starts a whole number
    of twentieths of a decade below it, at 1 kHz or just above."""
    bandwidth = 1 / (2 * race_ns * 1e-9)
    points = math.floor(20 * math.log10(bandwidth / 1e3))
    return {"ratio": ratio, "low_hz": bandwidth / 10 ** (points / 20), "high_hz": bandwidth}


def offset_names(used, history):
    names = []
    for ratio in used:
        tag = f"{round(ratio * 100):03d}"
        names += [f"trip{tag}", f"edge{tag}"] + ([f"after_one{tag}"] if history else [])
    return names


def offset_samples(runner, working, centres, headers):
    """Trip points of the mismatch samples (seed: header) at each working common mode.

    Each sample is bisected within 64 mV of the nominal trip point. One that finds none
    there is searched again within 512 mV, and one that finds none at all is a dead
    comparator, counted and not left out.
    """
    samples = {ratio: {} for ratio in working}
    dead = {ratio: 0 for ratio in working}
    for seed, header in headers.items():
        searching = list(working)
        for search in (SAMPLE_SEARCH, WIDE_SEARCH):
            name = f"offset_seed{seed}" + ("_wide" if search is WIDE_SEARCH else "")
            text = runner.run(name, "offset", offset_parameters(search, False, centres, searching), header=header)
            drawn = values(text, offset_names(searching, False), name)
            for ratio in list(searching):
                tag = f"{round(ratio * 100):03d}"
                if not drawn[f"edge{tag}"]:
                    samples[ratio][seed] = drawn[f"trip{tag}"] / 1000
                    searching.remove(ratio)
            if not searching:
                break
        for ratio in searching:
            dead[ratio] += 1
    return samples, dead


# BENCH
def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the signoff environment is incomplete ({error})") from None
    return folder, header, netlist, vdd


def deck_texts():
    texts = [path.read_text() for path in sorted(DECKS.glob("*.sp"))] + [(DECKS / "comparators.inc").read_text()]
    return texts + [(ROOT / "benches/macro_rig.inc").read_text(), (ROOT / "benches/offset_rig.inc").read_text(),
                    (ROOT / "cells/limnand_macro.spice").read_text()]


def simulate(folder, header, netlist, vdd, code, parts):
    netlist_text = netlist.read_text()
    header_text = header.read_text()
    cells = [row_load(netlist_text, COLUMN_WORD, CHECKERBOARD), read_stacks(netlist_text, dict(READS)),
             bitline_load(netlist_text), bitline_load(netlist_text, [word for word, _ in READS], "limnand_model_other_rows"),
             input_stage(netlist_text)]
    runner = Runner(folder, header, netlist, stdcell_file(deck_texts(), netlist_text, folder), "\n\n".join(cells))
    found = {}

    # SENSE INSTANT
    if parts & {"column", "kick", "noise"}:
        text = runner.run("timing", "timing", {})
        timing = values(text, ["t_s_ns", "pre_lead_ns", "race_ns", "rwl_delay_ns", "sae_delay_ns", "pre_delay_ns",
                               "end_ns"], "timing")
        check_end(timing, 8.0, "timing")
        found |= {name: timing[name + "_ns"] for name in ("t_s", "race", "pre_lead")}
        note("timing " + ", ".join(f"{name} {value:.4f}" for name, value in timing.items()))
        delays = {name: f"{timing[name + '_ns']:.4f}n" for name in ("t_s", "pre_lead", "rwl_delay", "sae_delay", "pre_delay")}

    # READ LEVELS, COMPARATORS IN RESET
    if "column" in parts:
        text = runner.run("column", "column", delays, cell_preset("xarr", {COLUMN_WORD: CHECKERBOARD}))
        column = values(text, [f"rbl{index}" for index in range(16)] + ["t_rwl_ns", "end_ns"], "column")
        check_end(column, 6.0, "column")
        ones, zeros = sensed_lines(column, CHECKERBOARD, "rbl")
        found["v1"], found["v0"] = min(ones), max(zeros)
        note(f"read levels V_1 {1000 * found['v1']:.2f} mV (of {min(ones) * 1000:.2f} to {max(ones) * 1000:.2f}), "
             f"V_0 {1000 * found['v0']:.2f} mV (of {min(zeros) * 1000:.2f} to {max(zeros) * 1000:.2f})")

    # DAC TRANSFER
    if "dac" in parts:
        text = runner.run("dac", "dac", {})
        transfer = values(text, [f"vref_code{index}" for index in range(model.CODES)], "dac")
        found["vref_dac"] = [transfer[f"vref_code{index}"] for index in range(model.CODES)]

    # KICK
    # SAE is placed from the replica delays of the timing deck. A run whose sense instants
    # land more than SLIP_PS off t_s is run again with SAE moved.
    if "kick" in parts:
        found["kicks"] = [[], []]
        names = ["t_s1_ns", "t_s2_ns", "end_ns"] + [f"{kind}{index}" for kind in ("vref", "kref") for index in (1, 2)]
        names += [f"{kind}{100 * index + column}" for kind in ("kick", "rbl") for index in (1, 2) for column in range(16)]
        for level_code in KICK_CODES:
            shift = 0.0
            for attempt in range(2):
                name = f"kick_code{level_code}" + (f"_{attempt}" if attempt else "")
                text = runner.run(name, "kick", delays | {"code": level_code, "sae_shift": f"{shift * 1000:.1f}p"})
                kicked = values(text, names, name)
                check_end(kicked, 26.0, name)
                slips = [kicked[f"t_s{index}_ns"] - found["t_s"] for index in (1, 2)]
                note(f"kick at code {level_code}: sense instant slips " + " ".join(f"{1000 * slip:.1f}" for slip in slips) + " ps")
                if max(map(abs, slips)) <= SLIP_PS / 1000:
                    break
                shift -= statistics.fmean(slips)
            else:
                raise BenchError(f"the kick deck's sense instant stays more than {SLIP_PS} ps off t_s")
            for read, point in enumerate(kick_points(kicked)):
                found["kicks"][read].append([point.level, point.one, point.zero, point.ref])
                note(f"kick at code {level_code}, read {read + 1}: VREF {1000 * point.level:.1f} mV, read-1 "
                     f"{1000 * point.one:+.2f} mV, read-0 {1000 * point.zero:+.2f} mV, VREF {1000 * point.ref:+.2f} mV")

    # TRIP POINT AND HISTORY
    if "offset" in parts:
        text = runner.run("offset_nominal", "offset", offset_parameters(NOMINAL_SEARCH, True))
        nominal = values(text, offset_names(COMMON_MODES, True), "offset_nominal")
        working = [ratio for ratio in COMMON_MODES if not nominal[f"edge{round(ratio * 100):03d}"]]
        if not working:
            raise BenchError("the comparator has no trip point within 128 mV at either common mode")
        found["working"] = working
        for ratio in working:
            tag = f"{round(ratio * 100):03d}"
            found[f"trip_{tag}"] = nominal[f"trip{tag}"] / 1000
            found[f"history_{tag}"] = (nominal[f"after_one{tag}"] - nominal[f"trip{tag}"]) / 1000

        # A common mode with no trip point is searched down to the level where the
        # comparator resolves 40 mV both ways, and the model fails every code past it.
        for ratio in COMMON_MODES:
            if ratio not in working:
                tag = f"{round(ratio * 100):03d}"
                text = runner.run(f"boundary_{tag}", "boundary",
                                  {"dead": ratio, "working": working[0], "steps": 5, "difference_mv": 40.0})
                found[f"boundary_{tag}"] = values(text, ["boundary_ratio"], "boundary")["boundary_ratio"]
                note(f"no trip point at {ratio} VDD, the comparator resolves from {found[f'boundary_{tag}']:.4f} VDD")

        # OFFSET SAMPLES
        centres = {ratio: found[f"trip_{round(ratio * 100):03d}"] * 1000 for ratio in working}
        headers = {}
        for seed in SEEDS:
            headers[seed] = folder / f"header_seed{seed}.spice"
            headers[seed].write_text(mismatch_header(header_text, seed))
        samples, dead = offset_samples(runner, working, centres, headers)
        for ratio in working:
            tag = f"{round(ratio * 100):03d}"
            measured = list(samples[ratio].values())
            found[f"dead_{tag}"] = dead[ratio]
            if len(measured) < 2:
                raise BenchError(f"only {len(measured)} of {len(SEEDS)} samples have a trip point at {ratio} VDD")
            found[f"sigma_os_{tag}"] = statistics.stdev(measured)
        note("offset samples (mV) " + "; ".join(f"{ratio}: " + " ".join(
            f"{1000 * samples[ratio][seed]:.1f}" if seed in samples[ratio] else "dead" for seed in headers)
            for ratio in working))

    # NOISE
    if "noise" in parts:
        level = found["vref_dac"][code] / vdd
        text = runner.run("noise", "noise", noise_parameters(round(level, 4), found["race"]))
        if "Using SPARSE" not in text or "Using KLU" in text:
            raise BenchError("the noise deck did not run on the SPARSE solver")
        noise = values(text, ["gain_low", "output_noise"], "noise")
        if noise["gain_low"] <= 0:
            raise BenchError("the input stage shows no gain at the sense operating point")
        found["sigma_n"] = noise["output_noise"] / noise["gain_low"]
        note(f"noise estimate from .noise: input-stage transconductance {noise['gain_low'] * 1e6:.1f} uS, "
             f"output noise current {noise['output_noise'] * 1e9:.2f} nA over the race bandwidth")

    # RIPPLE
    if "ripple" in parts:
        losses = []
        for start, step in ((-RIPPLE_STEP / 2, RIPPLE_STEP), (RIPPLE_STEP / 2, -RIPPLE_STEP)):
            name = f"ripple_{'up' if step > 0 else 'down'}"
            text = runner.run(name, "ripple", {"code": code, "start": start, "step": step})
            names = ["vref_before", "vref_after", "end_ns"]
            names += [f"rbl_{when}_{column}" for when in ("before", "after") for column in range(16)]
            measured = values(text, names, name)
            check_end(measured, 1.3, name)
            losses.append(ripple_loss(measured))
            note(f"ripple step {step * 1000:+.0f} mV: VREF moves {1000 * (measured['vref_after'] - measured['vref_before']):.2f} mV, "
                 f"worst gap loss {1000 * losses[-1]:.2f} mV")
        found["ripple"] = max(losses)

    # TRANSISTOR REFERENCE
    if "reference" in parts:
        text = runner.run("reference", "reference", {"code": code})
        reference = values(text, ["errors", "margin_mv", "end_ns"], "reference")
        check_end(reference, 115.0, "reference")
        found["margin_transistor"] = reference["margin_mv"] / 1000
        found["errors_transistor"] = reference["errors"]

    # SHORT TRANSISTOR READS
    if "short" in parts:
        preset = cell_preset("xm.xarr", {word: data for word, data in READS})
        for short_code in SHORT_CODES:
            name = f"short_code{short_code}"
            text = runner.run(name, "short", {"code": short_code}, preset)
            short = values(text, ["errors", "margin_mv", "end_ns"], name)
            check_end(short, 36.0, name)
            found[f"margin_transistor_{short_code}"] = short["margin_mv"] / 1000
            found[f"errors_transistor_{short_code}"] = short["errors"]

    for name, seconds in runner.cpu.items():
        note(f"cpu {name} {seconds:.1f} s")
    note(f"cpu total {sum(runner.cpu.values()):.1f} s")
    return found
def run_bist(mask, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/bist/run.py"), "window", f"{mask:08x}"],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if done.stderr.strip():
        note("bist run said: " + " | ".join(done.stderr.strip().splitlines())[:400].replace("=", ":"))
    if done.returncode != 0:
        raise BenchError(f"the BIST run exited {done.returncode}")
    return parse_bist_line(done.stdout)




def parameters_from(found, vdd):
    working = found["working"]

    def points(name):
        # A common mode with no trip point gives its place to the boundary found for it,
        # with the working level's value held.
        held = f"{name}_{round(working[0] * 100):03d}"
        return tuple((ratio * vdd, found[f"{name}_{round(ratio * 100):03d}"]) if ratio in working
                     else (found[f"boundary_{round(ratio * 100):03d}"] * vdd, found[held]) for ratio in COMMON_MODES)

    bounds = [found[f"boundary_{round(ratio * 100):03d}"] * vdd if ratio not in working else None for ratio in COMMON_MODES]
    dead = max(found[f"dead_{round(ratio * 100):03d}"] for ratio in working) / len(SEEDS)
    return model.Parameters(
        vdd=vdd, v0=found["v0"], v1=found["v1"], vref=found["vref_dac"], kicks=kicks_from(found),
        trip=points("trip"), history=points("history"), sigma_os=points("sigma_os"), sigma_n=found["sigma_n"],
        ripple=found["ripple"], dead=dead,
        resolves=(bounds[0] if bounds[0] is not None else -math.inf, bounds[1] if bounds[1] is not None else math.inf))


def kicks_from(found):
    return tuple(tuple(model.Kick(*point) for point in read) for read in found["kicks"])


def figures(found, vdd, code, folder):
    parameters = parameters_from(found, vdd)
    results = model.evaluate_all(parameters)
    fixed = results[code]
    mask = model.pass_mask(results)
    for result in results:
        note(f"code {result.code:2d} vref {result.vref * 1000:7.1f} mV margins {result.margin_one * 1000:6.1f} "
             f"{result.margin_zero * 1000:6.1f} mV gaps {result.gap_one * 1000:6.1f} {result.gap_zero * 1000:6.1f} mV "
             f"sigma {result.sigma * 1000:5.2f} mV log10 ber {result.log10_ber:9.2f} {'pass' if result.passes else 'FAIL'}")
    with open(folder / "codes.csv", "w") as table:
        table.write("code,vref_mv,margin_mv,gap_one_mv,gap_zero_mv,sigma_mv,ber_log10,passes\n")
        for result in results:
            table.write(f"{result.code},{result.vref * 1000:.2f},{result.margin * 1000:.2f},{result.gap_one * 1000:.2f},"
                        f"{result.gap_zero * 1000:.2f},{result.sigma * 1000:.3f},{result.log10_ber:.3f},{int(result.passes)}\n")
    returned = run_bist(mask, folder)
    failures = model.bist_failures(mask, returned)
    expected = model.expected_bist(mask)
    note(f"pass mask {mask:08x}, expected {sorted(expected.items())}, returned {sorted(returned.items())}")
    span = model.window(mask) or (-1, -1)
    steps = model.steps(found["vref_dac"])
    lines = [
        ("margin_model_mv", 1000 * fixed.margin),
        ("margin_transistor_mv", 1000 * found["margin_transistor"]),
        ("margin_error_mv", 1000 * abs(fixed.margin - found["margin_transistor"])),
        ("ber", model.format_probability(fixed.log10_ber)),
        ("ber_log10", fixed.log10_ber),
        ("code_low", span[0]),
        ("code_high", span[1]),
        ("bist_failures", failures),
        ("bist_code", returned["code"]),
        ("errors_transistor", found["errors_transistor"]),
        ("t_s_ns", found["t_s"]),
        ("race_ns", found["race"]),
        ("v0_mv", 1000 * found["v0"]),
        ("v1_mv", 1000 * found["v1"]),
        ("vref_code_mv", 1000 * found["vref_dac"][code]),
        ("margin_one_mv", 1000 * fixed.margin_one),
        ("margin_zero_mv", 1000 * fixed.margin_zero),
    ]
    for read, points in enumerate(parameters.kicks, start=1):
        kick = model.kick_at(points, fixed.vref)
        lines += [(f"kick_one_{read}_mv", 1000 * kick.one), (f"kick_zero_{read}_mv", 1000 * kick.zero),
                  (f"kick_ref_{read}_mv", 1000 * kick.ref)]
    lines += [
        ("sigma_n_mv", 1000 * found["sigma_n"]),
        ("ripple_mv", 1000 * found["ripple"]),
        ("step_error_mv", 1000 * model.step_error(found["vref_dac"])),
        ("step_min_mv", 1000 * min(steps)),
        ("step_max_mv", 1000 * max(steps)),
        ("vref_code0_mv", 1000 * found["vref_dac"][0]),
        ("vref_code31_mv", 1000 * found["vref_dac"][-1]),
    ]
    for ratio in COMMON_MODES:
        tag = f"{round(ratio * 100):03d}"
        if ratio in found["working"]:
            lines += [(f"sigma_os_{tag}_mv", 1000 * found[f"sigma_os_{tag}"]), (f"trip_{tag}_mv", 1000 * found[f"trip_{tag}"]),
                      (f"history_{tag}_mv", 1000 * found[f"history_{tag}"]), (f"samples_dead_{tag}", found[f"dead_{tag}"])]
        else:
            lines += [(f"resolves_from_{tag}", found[f"boundary_{tag}"])]
    return format_lines(lines)


def code_figures(found):
    """The model's margin at the codes of the short transistor reads, against those reads."""
    lines, errors = [], []
    kicks = kicks_from(found)
    for code in SHORT_CODES:
        predicted = min(model.read_margins(found["v0"], found["v1"], found["vref_dac"][code], kicks))
        measured = found[f"margin_transistor_{code}"]
        errors.append(abs(predicted - measured))
        lines += [(f"margin_model_code{code}_mv", 1000 * predicted), (f"margin_transistor_code{code}_mv", 1000 * measured),
                  (f"errors_transistor_code{code}", found[f"errors_transistor_{code}"])]
    return format_lines([("codes_error_mv", 1000 * max(errors))] + lines)


def dac_figures(found):
    steps = model.steps(found["vref_dac"])
    return format_lines([("step_min_mv", 1000 * min(steps)), ("step_max_mv", 1000 * max(steps)),
                         ("step_error_mv", 1000 * model.step_error(found["vref_dac"])),
                         ("vref_code0_mv", 1000 * found["vref_dac"][0]), ("vref_code31_mv", 1000 * found["vref_dac"][-1])])


def format_lines(lines):
    return [f"{name} = {value if isinstance(value, str) else format(value, '.6g')}" for name, value in lines]


# The whole model, the DAC transfer alone (a row held at one corner reads it at a fraction
# of a whole run's cost), and the margin at the ends of the transfer against short
# transistor reads.
MODES = {
    (): ({"column", "dac", "kick", "offset", "noise", "ripple", "reference"}, figures),
    ("dac",): ({"dac"}, lambda found, vdd, code, folder: dac_figures(found)),
    ("codes",): ({"column", "dac", "kick", "short"}, lambda found, vdd, code, folder: code_figures(found)),
}


def main(arguments):
    started = time.time()
    try:
        if tuple(arguments) not in MODES:
            raise BenchError(f"unknown arguments {arguments}; the parts that run alone are dac and codes")
        parts, report = MODES[tuple(arguments)]
        folder, header, netlist, vdd = environment()
        code = read_trim_code(ROOT / "benches/trim_code.inc")
        found = simulate(folder, header, netlist, vdd, code, parts)
        (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
        lines = report(found, vdd, code, folder)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    note(f"elapsed {time.time() - started:.0f} s")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

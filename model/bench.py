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
SEEDS = range(1, 17)
COMMON_MODES = (0.5, 0.75)
CHECKERBOARD = 0xAAAA   # as the read pattern writes it: DIN bit b is 1 for odd b
INVERSE = 0x5555
SENSE_WORDS = {5: CHECKERBOARD, 10: INVERSE}
REFERENCE_WORD = 5
RIPPLE_STEP = 0.06
RACE_LOW_HZ = 1e3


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
    def __init__(self, folder, header, netlist, stdcells):
        self.folder, self.header, self.netlist, self.stdcells = folder, header, netlist, stdcells
        self.cpu = {}

    def run(self, name, title, body, header=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n\n.include \"{header or self.header}\"\n.include \"{self.netlist}\"\n"
                        f".include \"{self.stdcells}\"\n\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited {done.returncode} on deck {name}; see {log}")
        check_log(text, name)
        return text


# NETLIST PIECES
def bits(code):
    return [code >> bit & 1 for bit in range(5)]


def cell_preset(instance, words, vdd_text="{vdd}"):
    """.ic lines that store each word in its row and 0 in every other row."""
    lines = []
    for row in range(16):
        data = words.get(row, 0)
        q = " ".join(f"v({instance}.q_r{row}_c{col})={vdd_text if data >> col & 1 else 0}" for col in range(16))
        qb = " ".join(f"v({instance}.qb_r{row}_c{col})={0 if data >> col & 1 else vdd_text}" for col in range(16))
        lines += [f".ic {q}", f".ic {qb}"]
    return "\n".join(lines)


def joined(prefix, count=16):
    return " ".join(f"{prefix}{index}" for index in range(count))


def array(rwl, supply="vdd"):
    """The array with every write port idle: WBL and WBLB high, WWL low."""
    return (f"XARR {' '.join([supply] * 32)} {joined('rbl')}\n+ {' '.join(['wl_off'] * 16)}\n+ {' '.join(rwl)}\n"
            f"+ {supply} 0 limnand_array\nXWLOFF wl_off {supply} {supply} 0 sg13g2_inv_1")


def comparators(supply="vdd"):
    lines = []
    for column in range(16):
        lines += [f"XSA{column} rbl{column} vref sae saeb q{column} qb{column} {supply} 0 limnand_comparator",
                  f"XDO{column} dout{column} q{column} {supply} 0 sg13g2_buf_2",
                  f"XDOB{column} spare{column} qb{column} {supply} 0 sg13g2_buf_2",
                  f"XL{column} load{column} dout{column} vdd 0 sg13g2_inv_1"]
    return "\n".join(lines)


def dac(code, supply="vdd"):
    lines = [f"VCODE{bit} code{bit}_s 0 {{{value}*vdd}}" for bit, value in enumerate(bits(code))]
    lines += [f"XCODEBUF{bit} code{bit} code{bit}_s {supply} 0 sg13g2_buf_2" for bit in range(5)]
    lines += [f"XDAC code0 code1 code2 code3 code4 {supply} vref {supply} 0 limnand_dac", "CWVREF vref 0 6f"]
    return "\n".join(lines)


def sense_enables(source, supply="vdd"):
    """SAE and SAEB made as the macro makes them from control's gated enable."""
    return "\n".join([
        source,
        f"XSAEI saei saei_s saei_s {supply} 0 sg13g2_and2_1",
        f"XTIM saei vref sae saeb {supply} 0 limnand_sense_timer",
        "CWSAE sae 0 6f",
        "CWSAEB saeb 0 6f"])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def pulse_points(rise, fall, edge=0.1, high="{vdd}"):
    return [(0, 0), (rise, 0), (rise + edge, high), (fall, high), (fall + edge, 0)]


# ROW LOAD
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


# TIMING DECK
def timing_deck(word, row_subckt):
    address = [f"VA{bit} a{bit}_s 0 {{{word >> bit & 1}*vdd}}" for bit in range(4)]
    body = f"""{row_subckt}

* SUPPLY
VDD vdd 0 {{vdd}}

* INPUTS
* Word {word} is read at the clock edge at 1 ns. The latches are transparent until then.
VCK ck_s 0 pulse(0 {{vdd}} 1n 100p 100p 9.9n 20n)
VREN ren_s 0 {{vdd}}
VWEN wen_s 0 0
VDIN din_s 0 0
VMODE mode_s 0 0
{chr(10).join(address)}
XBCK clk ck_s vdd 0 sg13g2_buf_2
XBREN ren ren_s vdd 0 sg13g2_buf_2
XBWEN wen wen_s vdd 0 sg13g2_buf_2
XBA0 addr0 a0_s vdd 0 sg13g2_buf_2
XBA1 addr1 a1_s vdd 0 sg13g2_buf_2
XBA2 addr2 a2_s vdd 0 sg13g2_buf_2
XBA3 addr3 a3_s vdd 0 sg13g2_buf_2
XBDIN din din_s vdd 0 sg13g2_buf_4
XBMODE mode_low mode_s vdd 0 sg13g2_buf_2

* CONTROL AND DECODER
XCTL clk ren wen mode_low mode_low addr0 addr1 addr2 addr3 {' '.join(['din'] * 16)}
+ a0 a1 a2 a3 {joined('d')} re we wde pre_n saei en vdd 0 limnand_control
XTIM saei vref sae saeb vdd 0 limnand_sense_timer
XDEC a0 a1 a2 a3 re we {joined('rwl')} {joined('wwl')} vdd 0 limnand_decoder
CWPRE_N pre_n 0 6f
CWSAE sae 0 6f
CWSAEB saeb 0 6f
CWWDE wde 0 6f

* ROW AND SENSE LOADS
* The read row comes from the extracted array, the precharge row and the comparators
* are whole, and the reference has the DAC's impedance.
XROW rwl{word} vdd 0 limnand_model_row
XPRE {joined('rbl')} pre_n vdd 0 limnand_precharge
VREFS vref_s 0 {{0.6*vdd}}
RREF vref_s vref 10k
CREFH vref vdd 0.4p
CREFL vref 0 0.6p
{comparators()}

* DRIVER REPLICAS
* The read-path deck drives RWL, SAE and PRE_N from sources through these gates. Their
* delays are found here, with the comparators' SAE and SAEB loads as capacitance
* (12 and 9.7 fF each), so that deck can place SAE at t_s after RWL.
VRWR rwr_s 0 pulse(0 {{vdd}} 1n 100p 100p 9.9n 20n)
XBRR rer rwr_s vdd 0 sg13g2_buf_4
XRR rwlr rer vdd vdd vdd 0 sg13g2_and3_2
XROWR rwlr vdd 0 limnand_model_row
VSAER saeir_s 0 pulse(0 {{vdd}} 1n 100p 100p 9.9n 20n)
XSAEIR saeir saeir_s saeir_s vdd 0 sg13g2_and2_1
XTIMR saeir vref saer saebr vdd 0 limnand_sense_timer
CSAER saer 0 204f
CSAEBR saebr 0 161f
VPRER prer_s 0 pulse(0 {{vdd}} 1n 100p 100p 9.9n 20n)
XBPR pre_nr prer_s vdd 0 sg13g2_buf_8
XPRER {' '.join(['vdd'] * 16)} pre_nr vdd 0 limnand_precharge
CWPRER pre_nr 0 6f

.control
save rwl{word} sae saeb pre_n vdd rwlr saer pre_nr rwr_s
tran 0.1n 8n
let half = 0.5 * vecmax(v(vdd))
meas tran t_rwl when v(rwl{word})=$&half rise=1
meas tran t_pre when v(pre_n)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_saeb when v(saeb)=$&half fall=1
meas tran t_source when v(rwr_s)=$&half rise=1
meas tran t_rwl_replica when v(rwlr)=$&half rise=1
meas tran t_sae_replica when v(saer)=$&half rise=1
meas tran t_pre_replica when v(pre_nr)=$&half rise=1
let t_s_ns = 1e9 * (t_sae - t_rwl)
let pre_lead_ns = 1e9 * (t_rwl - t_pre)
let race_ns = 1e9 * (t_saeb - t_sae)
let rwl_delay_ns = 1e9 * (t_rwl_replica - t_source)
let sae_delay_ns = 1e9 * (t_sae_replica - t_source)
let pre_delay_ns = 1e9 * (t_pre_replica - t_source)
let end_ns = 1e9 * time[length(time) - 1]
print t_s_ns pre_lead_ns race_ns rwl_delay_ns sae_delay_ns pre_delay_ns end_ns
.endc"""
    return "limnand model, sense instant from control and decoder", body, 8.0


# READ PATH DECK
def sense_deck(code, timing, sae_shift=0.0):
    """Back-to-back reads of the words in SENSE_WORDS, 20 ns apart, with SAE placed t_s after RWL."""
    t_s, pre_lead = timing["t_s_ns"], timing["pre_lead_ns"]
    rwl_delay, sae_delay, pre_delay = timing["rwl_delay_ns"], timing["sae_delay_ns"], timing["pre_delay_ns"]
    edges = {word: 1.0 + 20.0 * index for index, word in enumerate(SENSE_WORDS)}
    wordlines, precharge, enable = [], [(0, 0)], [(0, 0)]
    for word, edge in edges.items():
        wordlines += [f"VRW{word} rw{word}_s 0 {pwl(pulse_points(edge, edge + 10.0))}",
                      f"XBR{word} re{word} rw{word}_s vdd 0 sg13g2_buf_4",
                      f"XR{word} rwl{word} re{word} vdd vdd vdd 0 sg13g2_and3_2"]
        up = edge + rwl_delay - pre_lead - pre_delay
        precharge += [(up, 0), (up + 0.1, "{vdd}"), (edge + 10.6, "{vdd}"), (edge + 10.7, 0)]
        rise = edge + rwl_delay + t_s - sae_delay + sae_shift
        enable += [(rise, 0), (rise + 0.1, "{vdd}"), (edge + 10.0, "{vdd}"), (edge + 10.1, 0)]
    rwl = [f"rwl{row}" if row in SENSE_WORDS else "wl_off" for row in range(16)]
    stop = max(edges.values()) + rwl_delay + t_s + 0.6
    measures = []
    for word, edge in edges.items():
        measures += [f"meas tran t_rwl{word} when v(rwl{word})=$&half rise=1 from={edge - 0.5:.4f}n",
                     f"meas tran t_sense{word} when v(sae)=$&half rise=1 from={edge:.4f}n",
                     f"meas tran vref{word} find v(vref) at=t_sense{word}"]
        measures += [f"meas tran rbl{word}_{column} find v(rbl{column}) at=t_sense{word}" for column in range(16)]
        measures += [f"let t_s{word}_ns = 1e9 * (t_sense{word} - t_rwl{word})",
                     f"print t_s{word}_ns vref{word}",
                     "print " + " ".join(f"rbl{word}_{column}" for column in range(16))]
    body = f"""* SUPPLY
VDD vdd 0 {{vdd}}

* REFERENCE AT CODE {code}
{dac(code)}

* PRECHARGE
VPRE pre_s 0 {pwl(precharge)}
XBP pre_n pre_s vdd 0 sg13g2_buf_8
CWPRE_N pre_n 0 6f

* WORDLINES
* Each read row has the decoder's and3_2 behind a buf_4 as RE has, and the other rows
* are held low.
{chr(10).join(wordlines)}

* SENSE ENABLES
{sense_enables(f"VSAE saei_s 0 {pwl(enable)}")}

* ARRAY, PRECHARGE ROW AND COMPARATORS
{array(rwl)}
XPRE {joined('rbl')} pre_n vdd 0 limnand_precharge
{comparators()}
{cell_preset('xarr', SENSE_WORDS)}

.control
save vdd vref sae {' '.join(f'rwl{word}' for word in edges)} {joined('rbl')}
tran 0.5n {stop:.4f}n
let half = 0.5 * vecmax(v(vdd))
{chr(10).join(measures)}
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
.endc"""
    return f"limnand model, read path at code {code}", body, stop


def read_path(values_found, words):
    """V_0, V_1 and VREF at the sense instants.

    Each read's bitlines are taken against that read's own VREF, so V_0 and V_1 are
    referred to the mean VREF of the reads and their gaps are exactly the reads' gaps.
    """
    vrefs = [values_found[f"vref{word}"] for word in words]
    reference = statistics.fmean(vrefs)
    gap_one = gap_zero = math.inf
    for word, data in words.items():
        vref = values_found[f"vref{word}"]
        for column in range(16):
            line = values_found[f"rbl{word}_{column}"]
            if data >> column & 1:
                gap_one = min(gap_one, line - vref)
            else:
                gap_zero = min(gap_zero, vref - line)
    return reference - gap_zero, reference + gap_one, reference


# DAC DECK
def dac_deck():
    code_loop = "\n".join([
        "let code = 0",
        "while code < 32",
        "  let bit = 0",
        "  while bit < 5",
        "    let level = supply_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))",
        "    set name = \"$&bit\"",
        "    alter vcode$name dc = $&level",
        "    let bit = bit + 1",
        "  end",
        "  op",
        "  let level_now = v(vref)",
        "  echo vref_code$&code = $&level_now",
        "  destroy all",
        "  let code = code + 1",
        "end"])
    body = f"""* SUPPLY
VDD vdd 0 {{vdd}}
.csparam supply_level={{vdd}}

* CODE INPUTS AND DAC
{dac(0)}

* VREF LOAD
* Sixteen comparators in reset with their bitlines precharged.
VSAE sae_s 0 0
XSAEBUF sae sae_s vdd 0 sg13g2_buf_2
XSAEBBUF saeb vdd vdd 0 sg13g2_buf_2
{chr(10).join(f"XCMP{column} vdd vref sae saeb q{column} qb{column} vdd 0 limnand_comparator" for column in range(16))}

.control
* The transfer is each code's operating point, the level that the transient DAC bench
* reads once VREF has settled.
{code_loop}
.endc"""
    return "limnand model, DAC transfer over all 32 codes", body


# OFFSET DECK
OFFSET_CIRCUIT = """* SUPPLY
VDD vdd 0 {vdd}
.csparam supply_level={vdd}

* SENSE ENABLES
VCLK clk 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
XSAEIN saei clk vdd 0 sg13g2_buf_2
XTIMER saei inm sae saeb vdd 0 limnand_sense_timer
CSAE sae 0 180f
CSAEB saeb 0 145f

* BITLINE INPUT
* INP is the reference level plus the difference under test, through the keeper's 20k,
* with the junctions of 16 read-port drains and the bitline wire.
VINPREF inp_ref 0 DC 0.6
VINP inp_level inp_ref DC 0
VPRESET inp_source inp_level PWL(0 -0.15 2.4n -0.15 2.5n 0)
RINP inp_source inp 20k
XDRAINS inp 0 0 0 sg13_lv_nmos w=8u l=0.13u
CINP inp 0 5.2f

* REFERENCE INPUT
VINM inm_source 0 DC 0.6
RINM inm_source inm 10k
CREFH inm vdd 0.5p
CREFL inm 0 0.5p

* COMPARATOR AND LOADS
XDUT inp inm sae saeb q qb vdd 0 limnand_comparator
XQLOAD q_load q vdd 0 sg13g2_buf_2
XQBLOAD qb_load qb vdd 0 sg13g2_buf_2"""

COMMON_MODE = """let level_ref = {ratio} * supply_level
alter vinm dc = $&level_ref
alter crefh = {upper}p
alter crefl = {ratio}p
alter @vpreset[pwl] = [ 0 {preset} 2.4n {preset} 2.5n 0 ]
alter vinpref dc = $&level_ref"""

DECISION = """alter vinp dc = $&middle
tran 50p 13n 0 35p
if time[length(time) - 1] lt 12.9n
  set stopped = 1
end
let decision = v(q)[length(v(q)) - 1]"""


def offset_control(cases):
    return f""".control
set noaskquit
set stopped = 0
save v(q)
{''.join(cases)}

if $stopped = 1
  echo Error: a transient run stopped before its end
end
.endc"""


def offset_deck(passes, span_mv, steps_count, centres_mv=None):
    """The comparator of benches/offset.sp, bisected at each common mode in passes,
    within span_mv of the centre given for that common mode.

    A search that ends at the edge of its range found no trip point, and prints edge = 1.
    """
    cases = []
    for ratio, after in passes:
        centre = (centres_mv or {}).get(ratio, 0.0) / 1000
        tag = f"{round(ratio * 100):03d}_{after}"
        preset = "-0.15" if after == "zero" else "0.15"
        decision = DECISION.replace("\n", "\n  ")
        cases.append(f"""
* COMMON MODE {ratio}, AFTER A READ-{'0' if after == 'zero' else '1'}
{COMMON_MODE.format(ratio=ratio, upper=1 - ratio, preset=preset)}
set low = {centre - span_mv / 1000:.6f}
set high = {centre + span_mv / 1000:.6f}
let step = 0
while step lt {steps_count}
  let middle = ($low + $high) / 2
  {decision}
  if decision gt supply_level / 2
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end
let offset_{tag}_mv = 1000 * ($low + $high) / 2
let edge_{tag} = abs(offset_{tag}_mv - {1000 * centre:.4f}) gt {span_mv - span_mv / 2 ** (steps_count - 1)}
print offset_{tag}_mv edge_{tag}""")
    return "limnand model, comparator offset by bisection", f"{OFFSET_CIRCUIT}\n\n{offset_control(cases)}"


def boundary_deck(dead, working, steps_count, difference_mv=40):
    """Bisect the common mode between a level where the comparator found no trip point and
    one where it did. A level works when a read-0 and a read-1 difference_mv either side
    of the reference are both resolved."""
    decision = DECISION.replace("\n", "\n  ")
    case = f"""
* COMMON-MODE SEARCH
set dead = {dead}
set working = {working}
let step = 0
while step lt {steps_count}
  let ratio = ($dead + $working) / 2
  let level_ref = ratio * supply_level
  let upper = (1 - ratio) * 1e-12
  let lower = ratio * 1e-12
  alter vinm dc = $&level_ref
  alter crefh = $&upper
  alter crefl = $&lower
  alter vinpref dc = $&level_ref
  let middle = {difference_mv / 1000}
  {decision}
  set first = "$&decision"
  destroy all
  let middle = {-difference_mv / 1000}
  {decision}
  set second = "$&decision"
  destroy all
  if ($first gt supply_level / 2) & ($second lt supply_level / 2)
    set working = "$&ratio"
  else
    set dead = "$&ratio"
  end
  let step = step + 1
end
let boundary_ratio = $working
print boundary_ratio"""
    return "limnand model, common-mode limit of the comparator", f"{OFFSET_CIRCUIT}\n\n{offset_control([case])}"


# NOISE DECK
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


def noise_deck(stage, ratio, race_ns):
    bandwidth = 1 / (2 * race_ns * 1e-9)
    body = f"""{stage}

* ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* comparator's noise is estimated from .noise at one point of the race.

* KLU breaks .noise, so this deck overrides the header's solver.
.option sparse

* SENSE OPERATING POINT
* SAE is high and both inputs sit at the reference level. Each NAND output is held at
* half VDD, where the drive gates switch, through a noiseless 1 ohm, so the voltage across
* it is the output current of the race in ohms.
VDD vdd 0 {{vdd}}
VSAE sae 0 {{vdd}}
VINP inp 0 DC {{{ratio}*vdd}} AC 1
VINM inm 0 DC {{{ratio}*vdd}}
XSTAGE inp inm sae down_p down_m vdd 0 limnand_model_input
VHOLD hold 0 {{0.5*vdd}}
RSENSEP down_p hold 1 noisy=0
RSENSEM down_m hold 1 noisy=0

.control
ac lin 1 {RACE_LOW_HZ:g} {RACE_LOW_HZ:g}
let gain_low = abs(v(down_p) - v(down_m))
print gain_low
noise v(down_p, down_m) vinp dec 20 {RACE_LOW_HZ:g} {bandwidth:.6g}
setplot noise2
let output_noise = onoise_total
print output_noise
.endc"""
    return "limnand model, comparator input-stage noise", body, bandwidth


# RIPPLE DECK
def bitline_load(netlist):
    """The array as its read bitlines see it with every wordline low.

    Each access device is copied from the extracted array with its gate low and its read
    driver on, as in a cell storing 0, and each capacitor on a bitline is taken to ground.
    """
    found = re.search(r"(?ims)^\.subckt\s+limnand_array\b.*?^\.ends", netlist)
    if not found:
        raise BenchError("the netlist holds no limnand_array")
    devices, capacitance = [], [0.0] * 16
    for line in re.sub(r"\n\+", " ", found[0]).split("\n"):
        words = line.split()
        if not words or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            for node in words[1:3]:
                column = re.fullmatch(r"rbl(\d+)", node.lower())
                if column:
                    capacitance[int(column[1])] += spice_number(words[3])
        elif words[0][0] in "Xx" and re.fullmatch(r"rwl\d+", words[2].lower()):
            nodes = [word.lower() for word in words[1:5]]
            column = [node for node in nodes if re.fullmatch(r"rbl\d+", node)]
            if len(column) != 1:
                raise BenchError(f"access device {words[0]} reaches no single bitline")
            renamed = [node.upper() if node == column[0] else "VSS" for node in nodes]
            devices.append(" ".join([words[0]] + renamed + words[5:]))
    if len(devices) != 256 or min(capacitance) <= 0:
        raise BenchError(f"the extracted array gave {len(devices)} access devices and bitline capacitance {min(capacitance):.3g} F")
    wires = [f"CRBL{column} RBL{column} VSS {value:.5g}" for column, value in enumerate(capacitance)]
    return "\n".join([f".subckt limnand_model_bitlines {joined('RBL')} VSS", *devices, *wires, ".ends"])


def ripple_deck(code, bitlines, start_level, step):
    """The reference and the precharged bitlines, held by their keepers, while the macro
    rail steps by step volts in 1 ns."""
    supply = [(0, f"{{vdd+{start_level}}}"), (0.2, f"{{vdd+{start_level}}}"),
              (1.2, f"{{vdd+{start_level + step}}}")]
    body = f"""{bitlines}

* SUPPLIES
* The macro rail steps, and the bench's sources stay on vdd.
VDDM vddm 0 {pwl(supply)}
VDD vdd 0 {{vdd}}

* REFERENCE AT CODE {code}
{dac(code, 'vddm')}

* PRECHARGE OFF AND COMPARATORS IN RESET
* Precharge has ended before the step, as it has by the sense instant, so the bitlines
* hang on their keepers. The array's bitline side is taken from the extraction.
VPRE pre_s 0 {{vdd}}
XBP pre_n pre_s vddm 0 sg13g2_buf_8
CWPRE_N pre_n 0 6f
VSAE sae_s 0 0
XSAE sae sae_s vddm 0 sg13g2_buf_8
XSAEB saeb vddm vddm 0 sg13g2_buf_8
XBITS {joined('rbl')} 0 limnand_model_bitlines
XPRE {joined('rbl')} pre_n vddm 0 limnand_precharge
{comparators('vddm')}

.control
save vref {joined('rbl')}
tran 0.1n 1.3n
meas tran vref_before find v(vref) at=0.2n
meas tran vref_after find v(vref) at=1.3n
{chr(10).join(f"meas tran rbl_before_{column} find v(rbl{column}) at=0.2n" for column in range(16))}
{chr(10).join(f"meas tran rbl_after_{column} find v(rbl{column}) at=1.3n" for column in range(16))}
print vref_before vref_after
print {' '.join(f'rbl_before_{column}' for column in range(16))}
print {' '.join(f'rbl_after_{column}' for column in range(16))}
let end_ns = 1e9 * time[length(time) - 1]
print end_ns
.endc"""
    return "limnand model, reference and bitlines under a supply step", body, 1.3


def ripple_loss(found):
    """Largest loss of a read gap across the step.

    A read-1 gap RBL - VREF moves by the bitline's change less VREF's. A read-0 bitline is
    held near ground by its cell, so its gap VREF - RBL moves by VREF's change alone.
    """
    vref_change = found["vref_after"] - found["vref_before"]
    losses = [vref_change - (found[f"rbl_after_{column}"] - found[f"rbl_before_{column}"]) for column in range(16)]
    return max(max(losses), -vref_change, 0.0)


# TRANSISTOR REFERENCE DECK
def reference_deck():
    word = REFERENCE_WORD
    address = [f"VA{bit} a{bit}_s 0 {{{word >> bit & 1}*vdd}}" for bit in range(4)]
    # Cycles: write the checkerboard, read it twice, write the inverse, read it twice.
    data = []
    for source in range(4):
        level = "{vdd}" if source % 2 else "0"
        other = "0" if source % 2 else "{vdd}"
        data.append(f"VD{source} d{source}_s 0 pwl(0 {level} 46n {level} 46.1n {other})")
    body = f"""* SUPPLIES
VDDM vddm 0 {{vdd}}
VDDA vdda 0 {{vdd}}
VDDB vdd 0 {{vdd}}
.param tr=100p

* STIMULUS
* Word {word}. Cycle 0 writes the checkerboard, cycles 1 and 2 read it back to back, cycle 3
* writes the inverse and cycles 4 and 5 read it. Inputs move 1 ns after each rising edge.
VCK ck_s 0 pulse(0 {{vdd}} 5n {{tr}} {{tr}} {{10n-tr}} 20n)
VWEN wen_s 0 pwl(0 {{vdd}} 6n {{vdd}} 6.1n 0 46n 0 46.1n {{vdd}} 66n {{vdd}} 66.1n 0)
VSLEEP sleep_s 0 0
VREN ren_s 0 pwl(0 0 6n 0 6.1n {{vdd}} 46n {{vdd}} 46.1n 0 66n 0 66.1n {{vdd}})
{chr(10).join(address)}
{chr(10).join(data)}

.include "{ROOT}/benches/macro_rig.inc"

* PRESET
* Every cell starts at 0 so the operating point does not sit on metastable cells.
{cell_preset('xm.xarr', {})}

.control
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7 xm.rbl8 xm.rbl9
+ xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15 xm.vref xm.sae xm.rwl{word} clk
tran 0.5n 115n
let end_ns = 1e9 * time[length(time) - 1]
compose reads values 1 2 4 5
compose addrs values {word} {word} {word} {word}
compose datas values {CHECKERBOARD} {CHECKERBOARD} {INVERSE} {INVERSE}
.include "{ROOT}/benches/read_check.inc"
print end_ns
.endc"""
    return "limnand model, transistor reference of back-to-back reads", body, 115.0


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


def simulate(folder, header, netlist, vdd, code, only=None):
    netlist_text = netlist.read_text()
    header_text = header.read_text()
    row = row_load(netlist_text, REFERENCE_WORD, CHECKERBOARD)
    timing_title, timing_body, timing_stop = timing_deck(REFERENCE_WORD, row)
    guess = {"t_s_ns": 2.0, "pre_lead_ns": 0.2, "rwl_delay_ns": 0.1, "sae_delay_ns": 0.1, "pre_delay_ns": 0.1}
    texts = [timing_body, sense_deck(code, guess)[1], dac_deck()[1], offset_deck([(0.5, "zero")], 128, 9)[1],
             noise_deck('', 0.5, 1.0)[1], ripple_deck(code, '', 0, 0.06)[1], reference_deck()[1],
             (ROOT / "benches/macro_rig.inc").read_text(), (ROOT / "cells/limnand_macro.spice").read_text()]
    runner = Runner(folder, header, netlist, stdcell_file(texts, netlist_text, folder))
    found = {}

    def wanted(part):
        return only is None or part in only

    # SENSE INSTANT
    text = runner.run("timing", timing_title, timing_body)
    timing = values(text, ["t_s_ns", "pre_lead_ns", "race_ns", "rwl_delay_ns", "sae_delay_ns", "pre_delay_ns",
                           "end_ns"], "timing")
    check_end(timing, timing_stop, "timing")
    found |= {name: timing[name + "_ns"] for name in ("t_s", "race", "pre_lead")}
    note("timing " + ", ".join(f"{name} {value:.4f}" for name, value in timing.items()))

    # READ PATH
    if wanted("sense"):
        # SAE is placed from the replica delays of the timing deck. A read whose sense
        # instant lands more than 20 ps off t_s is run again with SAE moved.
        shift = 0.0
        for attempt in range(2):
            title, body, stop = sense_deck(code, timing, shift)
            text = runner.run(f"sense{attempt}", title, body)
            names = ["end_ns"] + [f"t_s{word}_ns" for word in SENSE_WORDS] + [f"vref{word}" for word in SENSE_WORDS]
            names += [f"rbl{word}_{column}" for word in SENSE_WORDS for column in range(16)]
            sensed = values(text, names, "sense")
            check_end(sensed, stop, "sense")
            slips = [sensed[f"t_s{word}_ns"] - timing["t_s_ns"] for word in SENSE_WORDS]
            note("sense instant slips " + " ".join(f"{1000 * slip:.1f}" for slip in slips) + " ps")
            if max(map(abs, slips)) <= 0.02:
                break
            shift -= statistics.fmean(slips)
        else:
            raise BenchError("the read path's sense instant stays more than 20 ps off t_s")
        found["v0"], found["v1"], found["vref_fixed"] = read_path(sensed, SENSE_WORDS)
        note(f"read path V_0 {found['v0']:.4f} V, V_1 {found['v1']:.4f} V, VREF {found['vref_fixed']:.4f} V")

    # DAC TRANSFER
    if wanted("dac"):
        title, body = dac_deck()
        text = runner.run("dac", title, body)
        transfer = values(text, [f"vref_code{code_index}" for code_index in range(model.CODES)], "dac")
        found["vref_dac"] = [transfer[f"vref_code{code_index}"] for code_index in range(model.CODES)]

    # OFFSET
    if wanted("offset"):
        passes = [(ratio, after) for ratio in COMMON_MODES for after in ("zero", "one")]
        title, body = offset_deck(passes, 128, 9)
        text = runner.run("offset_nominal", title, body)
        names = [f"{kind}_{round(r * 100):03d}_{after}{unit}" for r, after in passes
                 for kind, unit in (("offset", "_mv"), ("edge", ""))]
        nominal = values(text, names, "offset_nominal")
        working = [ratio for ratio in COMMON_MODES
                   if not any(nominal[f"edge_{round(ratio * 100):03d}_{after}"] for after in ("zero", "one"))]
        if not working:
            raise BenchError("the comparator has no trip point within 128 mV at either common mode")
        found["working"] = working
        for ratio in working:
            tag = f"{round(ratio * 100):03d}"
            found[f"kick_{tag}"] = nominal[f"offset_{tag}_zero_mv"] / 1000
            found[f"history_{tag}"] = (nominal[f"offset_{tag}_one_mv"] - nominal[f"offset_{tag}_zero_mv"]) / 1000

        # A common mode with no trip point is searched down to the level where the
        # comparator resolves 40 mV both ways, and the model fails every code past it.
        for ratio in COMMON_MODES:
            if ratio not in working:
                title, body = boundary_deck(ratio, working[0], 5)
                text = runner.run(f"boundary_{round(ratio * 100):03d}", title, body)
                found[f"boundary_{round(ratio * 100):03d}"] = values(text, ["boundary_ratio"], "boundary")["boundary_ratio"]
                note(f"no trip point at {ratio} VDD, the comparator resolves from "
                     f"{found[f'boundary_{round(ratio * 100):03d}']:.4f} VDD")

        # The samples are bisected in 8 steps within 128 mV of the nominal trip point. A
        # sample with no trip point there is counted and left out of sigma.
        centres = {ratio: nominal[f"offset_{round(ratio * 100):03d}_zero_mv"] for ratio in working}
        title, body = offset_deck([(ratio, "zero") for ratio in working], 128, 8, centres)
        samples = {ratio: [] for ratio in working}
        for seed in SEEDS:
            seeded = folder / f"header_seed{seed}.spice"
            seeded.write_text(mismatch_header(header_text, seed))
            text = runner.run(f"offset_seed{seed}", title, body, seeded)
            names = [f"{kind}_{round(r * 100):03d}_zero{unit}" for r in working for kind, unit in (("offset", "_mv"), ("edge", ""))]
            drawn = values(text, names, f"offset_seed{seed}")
            for ratio in working:
                tag = f"{round(ratio * 100):03d}"
                samples[ratio].append(None if drawn[f"edge_{tag}_zero"] else drawn[f"offset_{tag}_zero_mv"] / 1000)
        for ratio in working:
            tag = f"{round(ratio * 100):03d}"
            measured = [sample for sample in samples[ratio] if sample is not None]
            found[f"lost_{tag}"] = len(samples[ratio]) - len(measured)
            if len(measured) < len(SEEDS) // 2:
                raise BenchError(f"only {len(measured)} of {len(SEEDS)} samples have a trip point at {ratio} VDD")
            found[f"sigma_os_{tag}"] = statistics.stdev(measured)
        note("offset samples (mV) " + "; ".join(f"{ratio}: " + " ".join(
            "none" if sample is None else f"{1000 * sample:.1f}" for sample in samples[ratio]) for ratio in working))

    # NOISE
    if wanted("noise"):
        level = found["vref_fixed"] / vdd if "vref_fixed" in found else 0.6
        title, body, bandwidth = noise_deck(input_stage(netlist_text), round(level, 4), timing["race_ns"])
        text = runner.run("noise", title, body)
        if "Using SPARSE" not in text or "Using KLU" in text:
            raise BenchError("the noise deck did not run on the SPARSE solver")
        noise = values(text, ["gain_low", "output_noise"], "noise")
        if noise["gain_low"] <= 0:
            raise BenchError("the input stage shows no gain at the sense operating point")
        found["sigma_n"] = noise["output_noise"] / noise["gain_low"]
        note(f"noise estimate from .noise: input-stage transconductance {noise['gain_low'] * 1e6:.1f} uS, "
             f"output noise current {noise['output_noise'] * 1e9:.2f} nA over {RACE_LOW_HZ:g} Hz to {bandwidth / 1e9:.3f} GHz")

    # RIPPLE
    if wanted("ripple"):
        bitlines = bitline_load(netlist_text)
        losses = []
        for start, step in ((-RIPPLE_STEP / 2, RIPPLE_STEP), (RIPPLE_STEP / 2, -RIPPLE_STEP)):
            name = f"ripple_{'up' if step > 0 else 'down'}"
            title, body, stop = ripple_deck(code, bitlines, start, step)
            text = runner.run(name, title, body)
            names = ["vref_before", "vref_after", "end_ns"]
            names += [f"rbl_{when}_{column}" for when in ("before", "after") for column in range(16)]
            measured = values(text, names, name)
            check_end(measured, stop, name)
            losses.append(ripple_loss(measured))
            note(f"ripple step {step * 1000:+.0f} mV: VREF moves {1000 * (measured['vref_after'] - measured['vref_before']):.2f} mV, "
                 f"worst gap loss {1000 * losses[-1]:.2f} mV")
        found["ripple"] = max(losses)

    # TRANSISTOR REFERENCE
    if wanted("reference"):
        title, body, stop = reference_deck()
        text = runner.run("reference", title, body)
        reference = values(text, ["errors", "margin_mv", "end_ns"], "reference")
        check_end(reference, stop, "reference")
        found["margin_transistor"] = reference["margin_mv"] / 1000
        found["errors_transistor"] = reference["errors"]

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


def figures(found, vdd, code, folder):
    vref = [level + found["vref_fixed"] - found["vref_dac"][code] for level in found["vref_dac"]]
    working = found["working"]

    def points(name):
        # A common mode with no trip point gives its place to the boundary found for it,
        # with the working level's value held.
        held = f"{name}_{round(working[0] * 100):03d}"
        return tuple((ratio * vdd, found[f"{name}_{round(ratio * 100):03d}"]) if ratio in working
                     else (found[f"boundary_{round(ratio * 100):03d}"] * vdd, found[held]) for ratio in COMMON_MODES)

    levels = [level for level, _ in points("kick")]
    bounds = [found[f"boundary_{round(ratio * 100):03d}"] * vdd if ratio not in working else None for ratio in COMMON_MODES]
    parameters = model.Parameters(
        vdd=vdd, v0=found["v0"], v1=found["v1"], vref=vref, kick=points("kick"), history=points("history"),
        sigma_os=points("sigma_os"), sigma_n=found["sigma_n"], ripple=found["ripple"],
        resolves=(bounds[0] if bounds[0] is not None else -math.inf, bounds[1] if bounds[1] is not None else math.inf))
    note("interpolation levels " + " ".join(f"{level:.4f}" for level in levels) + " V")
    results = model.evaluate_all(parameters)
    fixed = results[code]
    mask = model.pass_mask(results)
    for result in results:
        note(f"code {result.code:2d} vref {result.vref * 1000:7.1f} mV margin {result.margin * 1000:6.1f} mV "
             f"gaps {result.gap_one * 1000:6.1f} {result.gap_zero * 1000:6.1f} mV sigma {result.sigma * 1000:5.2f} mV "
             f"log10 ber {result.log10_ber:9.2f} {'pass' if result.passes else 'FAIL'}")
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
    margin_model = fixed.margin
    lines = [
        ("margin_model_mv", 1000 * margin_model),
        ("margin_transistor_mv", 1000 * found["margin_transistor"]),
        ("margin_error_mv", 1000 * abs(margin_model - found["margin_transistor"])),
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
        ("vref_fixed_mv", 1000 * found["vref_fixed"]),
        ("vref_kick_mv", 1000 * (found["vref_fixed"] - found["vref_dac"][code])),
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
        if ratio in working:
            lines += [(f"sigma_os_{tag}_mv", 1000 * found[f"sigma_os_{tag}"]), (f"kick_{tag}_mv", 1000 * found[f"kick_{tag}"]),
                      (f"history_{tag}_mv", 1000 * found[f"history_{tag}"]), (f"samples_lost_{tag}", found[f"lost_{tag}"])]
        else:
            lines += [(f"resolves_from_{tag}", found[f"boundary_{tag}"])]
    return [f"{name} = {value if isinstance(value, str) else format(value, '.6g')}" for name, value in lines]


def dac_figures(found):
    steps = model.steps(found["vref_dac"])
    lines = [("step_min_mv", 1000 * min(steps)), ("step_max_mv", 1000 * max(steps)),
             ("step_error_mv", 1000 * model.step_error(found["vref_dac"])),
             ("vref_code0_mv", 1000 * found["vref_dac"][0]), ("vref_code31_mv", 1000 * found["vref_dac"][-1])]
    return [f"{name} = {format(value, '.6g')}" for name, value in lines]


def main(arguments):
    started = time.time()
    try:
        if arguments not in ([], ["dac"]):
            raise BenchError(f"unknown arguments {arguments}; the only part that runs alone is dac")
        folder, header, netlist, vdd = environment()
        code = read_trim_code(ROOT / "benches/trim_code.inc")
        # The DAC part alone is the model's transfer V_ref(k) without the rest, which a
        # row held at one corner reads at a fraction of a whole run's cost.
        found = simulate(folder, header, netlist, vdd, code, {"dac"} if arguments else None)
        (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
        lines = dac_figures(found) if arguments else figures(found, vdd, code, folder)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    note(f"elapsed {time.time() - started:.0f} s")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

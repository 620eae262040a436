import importlib.util
import re
import shutil
import subprocess

import pytest

from stand_in import ROOT

MODEL = ROOT / "benches" / "bist" / "limnand_macro_model.sv"
BENCH = ROOT / "tests" / "cases" / "macro_model_data_tb.sv"
RTL = ROOT / "rtl" / "limnand_bist.sv"
RUNNER = ROOT / "benches" / "bist" / "run.py"
WINDOW = 0x007FFE00                          # codes 9 to 22
READ = re.compile(r"read code (\d+) word (\d+) wrote ([0-9a-f]{4}) got ([0-9a-fx]{4})")

spec = importlib.util.spec_from_file_location("bist_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def simulate(tmp_path, mask, *plusargs):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "macro_model_data_tb", "-o", str(compiled), str(MODEL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(compiled), f"+mask={mask:08x}", *plusargs], capture_output=True,
                         text=True, check=True).stdout
    assert "end of run" in out
    return out


def read_map(tmp_path, mask):
    reads = {}
    for code, word, wrote, got in READ.findall(simulate(tmp_path, mask)):
        reads[int(code), int(word), int(wrote, 16)] = got
    assert len(reads) == 32 * 16 * 4
    return reads


def checkerboard(word, inverse):
    return 0x5555 if (word % 2) ^ inverse else 0xAAAA


def failing_codes(reads, inverse_too=True):
    halves = (0, 1) if inverse_too else (0,)
    return {code for code in range(32) for word in range(16) for half in halves
            if reads[code, word, checkerboard(word, half)] != f"{checkerboard(word, half):04x}"}


@pytest.fixture(scope="module")
def window_reads(tmp_path_factory):
    return read_map(tmp_path_factory.mktemp("window"), WINDOW)


# KNOWN READS, WINDOW 9 TO 22
@pytest.mark.parametrize("code, word, wrote, got", [
    (5, 3, 0xFFFF, "ffdf"),                  # low side, column 5 reads 0
    (5, 3, 0x0000, "0000"),
    (25, 3, 0x0000, "0200"),                 # high side, column 9 reads 1
    (25, 3, 0xFFFF, "ffff"),
    (8, 6, 0x5555, "5545"),                  # next to the window, only word 6 bit 4
    (8, 6, 0xAAAA, "aaaa"),
    (8, 7, 0xFFFF, "ffff"),
    (23, 9, 0xAAAA, "aaba"),                 # next to the window, only word 9 bit 4
    (23, 9, 0x5555, "5555"),
    (23, 8, 0x0000, "0000"),
    (15, 6, 0x5555, "5555"),
    (22, 9, 0xAAAA, "aaaa"),
])
def test_known_read(window_reads, code, word, wrote, got):
    assert window_reads[code, word, wrote] == got


def test_low_side_loses_only_ones(window_reads):
    for (code, word, wrote), got in window_reads.items():
        if code < 9:
            assert int(got, 16) & ~wrote == 0, (code, word, wrote, got)


def test_high_side_loses_only_zeros(window_reads):
    for (code, word, wrote), got in window_reads.items():
        if code > 22:
            assert wrote & ~int(got, 16) == 0, (code, word, wrote, got)


# FAILING CODES
@pytest.mark.parametrize("mask", [WINDOW, 0x03FFBFE0, 0x00000000, 0xFFFFFFFF, 0x80000000, 0x00000001])
def test_fails_exactly_outside_the_mask(tmp_path, mask):
    reads = read_map(tmp_path, mask)
    outside = {code for code in range(32) if not mask >> code & 1}
    assert failing_codes(reads) == outside
    passing = [key for key in reads if mask >> key[0] & 1]
    assert all(reads[key] == f"{key[2]:04x}" for key in passing)


@pytest.mark.parametrize("mask, exposed", [
    (WINDOW, {8, 23}),
    (0x03FFBFE0, {4, 14, 26}),               # 5 to 25 without 14
    (0x80000000, {30}),
])
def test_inverse_alone_exposes_the_codes_next_to_the_window(tmp_path, mask, exposed):
    reads = read_map(tmp_path, mask)
    outside = {code for code in range(32) if not mask >> code & 1}
    assert outside - failing_codes(reads, inverse_too=False) == exposed


def test_constant_data_sees_one_side(window_reads):
    zeros = {code for code in range(32) if any(window_reads[code, word, 0] != "0000" for word in range(16))}
    ones = {code for code in range(32) if any(window_reads[code, word, 0xFFFF] != "ffff" for word in range(16))}
    assert zeros == set(range(23, 32))
    assert ones == set(range(0, 9))


# PATTERN RECORD
def test_coverage_counts_a_skipped_word(tmp_path):
    out = simulate(tmp_path, WINDOW, "+sweep")
    assert re.search(r"(?m)^coverage skipped 16 misses 0$", out), out
    assert re.search(r"(?m)^coverage skipped 5 misses 64$", out), out


def test_window_run_fails_a_bist_that_skips_a_word(tmp_path):
    text = RTL.read_text()
    original = "  assign accessing = running && !waiting;\n"
    assert original in text
    skipping = tmp_path / "limnand_bist.sv"
    skipping.write_text(text.replace(original, "  assign accessing = running && !waiting && count[3:0] != 4'd5;\n"))
    here = RUNNER.parent
    sources = [skipping, here / "limnand_macro_model.sv", here / "bist_rig.sv", here / "tb_window.sv"]
    out = run.run_sources(sources, "tb_window", tmp_path, [f"+mask={WINDOW:08x}"])
    assert "low=9 high=22 code=15" in out
    assert "coverage=64 " in out
    with pytest.raises(run.BenchError, match="coverage|checkerboard"):
        run.parse_window(out)

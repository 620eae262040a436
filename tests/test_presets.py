import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_presets  # noqa: E402
from stand_in import ngspice  # noqa: E402


def stored_words(text):
    """Word of each row from the q_r{row}_c{column} lines of a preset, checked against qb."""
    levels = {(kind, int(row), int(column)): value
              for kind, row, column, value in re.findall(r"v\(xm\.xarr\.(q|qb)_r(\d+)_c(\d+)\)=(\S+)", text)}
    assert len(levels) == 512
    words = []
    for row in range(16):
        word = 0
        for column in range(16):
            high = levels[("q", row, column)] == "{vdd}"
            assert levels[("qb", row, column)] == ("0" if high else "{vdd}")
            word |= high << column
        words.append(word)
    return words


def read_list(tmp_path, word_half):
    """Addresses and expected words of one words run, from the deck's own lines run in ngspice."""
    deck = (ROOT / "benches" / "words.sp").read_text()
    lines = deck[deck.index("compose reads"):deck.index(".include read_check.inc")]
    params = "\n".join(line for line in deck.splitlines() if line.startswith((".param word_half", ".csparam")))
    text = "\n".join(["words list", params, f".param word_half={word_half}", "V1 a 0 1", "R1 a 0 1k",
                      ".control", "op", lines, "print reads addrs datas", ".endc", ".end"])
    out = ngspice(tmp_path, text)
    rows = re.findall(r"(?m)^(\d+)\t(\S+)\t(\S+)\t(\S+)\t$", out.stdout)
    assert [int(row[0]) for row in rows] == list(range(8)), out.stdout[-2000:]
    return {name: [int(float(row[column])) for row in rows] for column, name in enumerate(("reads", "addrs", "datas"), 1)}


# COMMITTED FILES
@pytest.mark.parametrize("name, make", [("ripple_preset.inc", gen_presets.ripple), ("words_preset.inc", gen_presets.words),
                                        ("precharge_preset.inc", gen_presets.precharge)])
def test_committed_preset_is_generated(name, make):
    assert (ROOT / "benches" / name).read_text() == make()


# WORDS BENCH
def test_words_cover_every_address_with_distinct_words(tmp_path):
    halves = [read_list(tmp_path, word_half) for word_half in (0, 1)]
    assert [half["addrs"] for half in halves] == [list(range(8)), list(range(8, 16))]
    assert all(half["reads"] == list(range(8, 16)) for half in halves)
    expected = [word for half in halves for word in half["datas"]]
    assert expected == [0x1111 * (15 - address) for address in range(16)]


def test_words_preset_is_complement_of_written_words(tmp_path):
    # Every write must flip every cell of its word.
    stored = stored_words((ROOT / "benches" / "words_preset.inc").read_text())
    for word_half in (0, 1):
        half = read_list(tmp_path, word_half)
        for address, word in zip(half["addrs"], half["datas"]):
            assert stored[address] == 0xFFFF ^ word


def test_stored_words_reads_known_rows():
    stored = stored_words(gen_presets.ripple())
    assert stored[0] == stored[10] == 0xAAAA and stored[5] == stored[15] == 0x5555


def test_stored_words_refuses_missing_cell():
    text = gen_presets.words().replace("v(xm.xarr.q_r7_c3)=", "v(xm.xarr.q_r7_cx)=")
    with pytest.raises(AssertionError):
        stored_words(text)

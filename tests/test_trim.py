import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import record  # noqa: E402


def sweep_text(passing, order=None):
    codes = list(order if order is not None else range(32))
    return "\n".join(f"trim tt trim_code={code}.0: errors={0 if code in passing else 3} margin_mv={50.0 if code in passing else -20.0}"
                     for code in codes)


# DECKS AGAINST THE COMMITTED RECORD
def test_decks_use_code_mid():
    summary = record.read_record(ROOT / "trim" / "record.csv")
    assert record.trim_code(ROOT / "benches" / "trim_code.inc") == summary["code_mid"]


# WINDOW
@pytest.mark.parametrize("low, high, mid", [(1, 31, 16), (0, 31, 15), (31, 31, 31), (0, 0, 0), (4, 9, 6)])
def test_window_known_answers(low, high, mid):
    results = record.parse_sweep(sweep_text(range(low, high + 1)))
    assert record.window(results) == {"code_low": low, "code_high": high, "code_mid": mid}


def test_window_independent_of_order():
    order = list(range(32))
    random.Random(7).shuffle(order)
    forward = record.window(record.parse_sweep(sweep_text(range(3, 20))))
    shuffled = record.window(record.parse_sweep(sweep_text(range(3, 20), order)))
    backward = record.window(record.parse_sweep(sweep_text(range(3, 20), reversed(range(32)))))
    assert forward == shuffled == backward == {"code_low": 3, "code_high": 19, "code_mid": 11}


def test_no_passing_code_fails():
    with pytest.raises(ValueError):
        record.window(record.parse_sweep(sweep_text([])))


# BAD INPUT
def test_missing_code_fails():
    text = "\n".join(line for line in sweep_text(range(32)).splitlines() if "trim_code=7.0" not in line)
    with pytest.raises(ValueError):
        record.parse_sweep(text)


def test_failed_run_fails():
    text = sweep_text(range(32)).replace("trim_code=5.0: errors=0 margin_mv=50.0", "trim_code=5.0: ngspice: timestep too small")
    with pytest.raises(ValueError):
        record.parse_sweep(text)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.read_record(tmp_path / "record.csv")


def test_garbled_record_fails(tmp_path):
    good = tmp_path / "good.csv"
    record.write_record(record.parse_sweep(sweep_text(range(2, 30))), good)
    assert record.read_record(good)["code_mid"] == 15

    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(good.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(ValueError):
        record.read_record(cut)

    edited = tmp_path / "edited.csv"
    edited.write_text(good.read_text().replace("code_mid,15", "code_mid,16"))
    with pytest.raises(ValueError):
        record.read_record(edited)

    noise = tmp_path / "noise.csv"
    noise.write_text(good.read_text().replace("7,0,50.0", "7;0;50.0"))
    with pytest.raises(ValueError):
        record.read_record(noise)


def test_garbled_code_include_fails(tmp_path):
    include = tmp_path / "trim_code.inc"
    include.write_text(".param trim_code=16\n.param trim_code=17\n")
    with pytest.raises(ValueError):
        record.trim_code(include)


def test_no_deck_sets_its_own_code():
    own = [path.name for path in (ROOT / "benches").glob("*") if path.name != "trim_code.inc"
           and path.is_file() and ".param trim_code" in path.read_text()]
    assert own == []
    users = [path.name for path in (ROOT / "benches").glob("*.sp") if "trim_code" in path.read_text()]
    assert all("trim_code.inc" in (ROOT / "benches" / name).read_text() for name in users)

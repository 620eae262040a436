import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "bist" / "run.py"

spec = importlib.util.spec_from_file_location("bist_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

GOOD_WINDOW = ("window low=9 high=22 code=15 clipped=0 hole=0 none=0 done=1 cycles=2305 "
               "hold=0 unsettled=0 coverage=0 takeover=1")


def runner(*args, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(RUNNER), *args], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


# FIGURE LINES
def test_figure_read():
    assert run.parse_figure("inside ok\nfailures = 0\nend of run\n", "failures") == 0


@pytest.mark.parametrize("text", [
    "inside ok\nend of run\n",
    "failures = \nend of run\n",
    "failures = x\nend of run\n",
    "failures = 2 of 10\nend of run\n",
    "failures=2\nend of run\n",
    "failures = 0\nfailures = 0\nend of run\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(run.BenchError):
        run.parse_figure(text, "failures")


def test_unfinished_output_fails():
    with pytest.raises(run.BenchError):
        run.parse_figure("inside ok\nfailures = 0\n", "failures")


def test_error_line_fails():
    with pytest.raises(run.BenchError):
        run.parse_figure("ERROR: something broke\nfailures = 0\nend of run\n", "failures")


# WINDOW LINES
def test_window_line_read():
    assert run.parse_window(GOOD_WINDOW + "\nend of run\n") == \
        "bist low=9 high=22 code=15 clipped=0 hole=0 none=0"


@pytest.mark.parametrize("change", [
    ("code=15", "code=x"),
    ("done=1", "done=0"),
    ("cycles=2305", "cycles=2600"),
    ("hold=0", "hold=3"),
    ("unsettled=0", "unsettled=1"),
    ("coverage=0", "coverage=2"),
    (" coverage=0", ""),
    ("takeover=1", "takeover=0"),
    (" none=0", ""),
])
def test_bad_window_line_fails(change):
    with pytest.raises(run.BenchError):
        run.parse_window(GOOD_WINDOW.replace(*change) + "\nend of run\n")


@pytest.mark.parametrize("mask", ["", "xyz", "1ffffffff"])
def test_bad_mask_fails(mask):
    with pytest.raises(run.BenchError):
        run.parse_mask(mask)


# SIMULATIONS THAT GO WRONG
def test_failed_compile(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(run.BenchError):
        run.run_sources([source], "broken", tmp_path)


def test_unfinished_run(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n  initial begin\n    $display(\"failures = 0\");\n"
                      "    $finish;\n    $display(\"end of run\");\n  end\nendmodule\n")
    text = run.run_sources([source], "stops", tmp_path)
    with pytest.raises(run.BenchError):
        run.parse_figure(text, "failures")


def test_bad_mask_exits_nonzero(tmp_path):
    result = runner("window", "12g4", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# KNOWN MASKS
@pytest.mark.parametrize("mask, line", [
    ("007ffe00", "bist low=9 high=22 code=15 clipped=0 hole=0 none=0"),
    ("fffffffe", "bist low=1 high=31 code=16 clipped=1 hole=0 none=0"),
    ("03ffbfe0", "bist low=5 high=25 code=15 clipped=0 hole=1 none=0"),
    ("00000000", "bist low=0 high=0 code=0 clipped=0 hole=0 none=1"),
])
def test_known_mask(tmp_path, mask, line):
    result = runner("window", mask, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == line + "\n"

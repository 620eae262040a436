import re
import shutil
import subprocess

import pytest

from stand_in import ROOT

MODEL = ROOT / "benches" / "bist" / "limnand_macro_model.sv"
BENCH = ROOT / "tests" / "cases" / "macro_model_sleep_tb.sv"


def failures(tmp_path, model_text=None):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    model = MODEL
    if model_text is not None:
        model = tmp_path / "model.sv"
        model.write_text(model_text)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "macro_model_sleep_tb", "-o", str(compiled), str(model), str(BENCH)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True).stdout
    assert "end of run" in out
    return int(re.search(r"(?m)^failures = (\d+)$", out)[1]), out


def test_model_ignores_accesses_while_asleep(tmp_path):
    count, out = failures(tmp_path)
    assert count == 0, out


def test_bench_sees_a_model_that_never_sleeps(tmp_path):
    text = MODEL.read_text()
    assert "assign enabled = TEST || !SLEEP;" in text
    count, _ = failures(tmp_path, text.replace("assign enabled = TEST || !SLEEP;", "assign enabled = 1'b1;"))
    assert count > 0


def test_bench_sees_a_model_that_ignores_test(tmp_path):
    text = MODEL.read_text().replace("assign enabled = TEST || !SLEEP;", "assign enabled = !SLEEP;")
    count, _ = failures(tmp_path, text)
    assert count > 0

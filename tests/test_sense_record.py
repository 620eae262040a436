import importlib.util
import statistics

import pytest

from stand_in import ROOT

# Loaded under its own name, because the trim and crossings scripts are also record.py.
SPEC = importlib.util.spec_from_file_location("sense_record", ROOT / "sense" / "record.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)


def write_sample(folder, ratio, seed, offset, after_one=None, text=None):
    run = folder / f"tt_vcm_ratio_{ratio}_sample_{seed}"
    run.mkdir(parents=True)
    after_one = offset + 0.5 if after_one is None else after_one
    if text is None:
        text = (f"offset_mv = {offset:.10e}\nrepeat_mv = 0.0000000000e+00\n"
                f"offset_after_one_mv = {after_one:.10e}\nhistory_mv = {after_one - offset:.10e}\n")
    (run / "run.log").write_text("Doing analysis at TEMP = 27.000000\n" + text)


# OFFSET
def test_known_sigma_and_mean(tmp_path):
    values = [-3.0, 1.0, 5.0, -7.0, 4.0]
    for seed, value in enumerate(values, 1):
        write_sample(tmp_path, "0.75", seed, value)
        write_sample(tmp_path, "0.5", seed, value / 2)
    found = record.read_offsets(tmp_path)
    high = record.summary(found["0.75"])
    assert high["sigma"] == pytest.approx(statistics.stdev(values))
    assert high["mean"] == pytest.approx(0.0)
    assert (high["low"], high["high"]) == (-7.0, 5.0)
    assert high["history_mean"] == pytest.approx(0.5)
    assert record.summary(found["0.5"])["sigma"] == pytest.approx(statistics.stdev(values) / 2)
    assert record.write_offsets(found, tmp_path / "seeds.md", tmp_path / "seeds.csv")
    table = (tmp_path / "seeds.md").read_text()
    assert "| 0.75 | 5 | none | 0.00 | 5.00 | 1.77 |" in table


def test_sample_without_figures_is_listed(tmp_path):
    for seed, value in enumerate([1.0, 2.0, 4.0], 1):
        write_sample(tmp_path, "0.5", seed, value)
    write_sample(tmp_path, "0.5", 4, 0.0, text="Error: the search of pass 1 reached the end of its range\n")
    found = record.read_offsets(tmp_path)
    assert record.summary(found["0.5"])["failed"] == [4]
    assert not record.write_offsets(found, tmp_path / "seeds.md", tmp_path / "seeds.csv")
    assert "0.5,4,failed" in (tmp_path / "seeds.csv").read_text()


def test_garbled_figure_is_a_failed_sample(tmp_path):
    write_sample(tmp_path, "0.5", 1, 1.0)
    write_sample(tmp_path, "0.5", 2, 2.0)
    write_sample(tmp_path, "0.5", 3, 0.0, text="offset_mv = -3.2\nrepeat_mv = 0\n")
    assert record.summary(record.read_offsets(tmp_path)["0.5"])["failed"] == [3]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        record.read_offsets(tmp_path)


def test_foreign_folder_fails(tmp_path):
    write_sample(tmp_path, "0.5", 1, 1.0)
    (tmp_path / "ss_hot_vcm_ratio_0.5_sample_2").mkdir()
    (tmp_path / "ss_hot_vcm_ratio_0.5_sample_2" / "run.log").write_text("offset_mv = 1\n")
    with pytest.raises(ValueError):
        record.read_offsets(tmp_path)


# SWEEP
def sweep_text(skip=None, errors=None, garble=None):
    lines = []
    for corner in record.CORNERS:
        for code in record.CODES:
            if (corner, code) == skip:
                continue
            count = (errors or {}).get((corner, code), 0)
            vref = 1.2 * (0.82 - 0.011 * code)
            line = f"sense_range {corner} sweep_code={code}: vdd_v=1.2 errors={count} case4_code={code} case4_vref_v={vref:.4f}"
            if (corner, code) == garble:
                line = f"sense_range {corner} sweep_code={code}: vdd_v=1.2"
            lines.append(line)
    return "\n".join(lines)


def test_sweep_known_levels(tmp_path):
    found = record.parse_sweep(sweep_text())
    assert found[("sf_cold", 31)] == (0, pytest.approx(1.2 * (0.82 - 0.011 * 31), abs=1e-4))
    assert record.write_sweep(found, tmp_path / "sweep.md")


def test_sweep_errors_are_counted(tmp_path):
    found = record.parse_sweep(sweep_text(errors={("ss_hot", 31): 16, ("tt", 0): 2}))
    assert not record.write_sweep(found, tmp_path / "sweep.md")
    text = (tmp_path / "sweep.md").read_text()
    assert "16 errors" in text and "Runs with errors or without figures: 2 of 160." in text


def test_sweep_missing_run_fails():
    with pytest.raises(ValueError):
        record.parse_sweep(sweep_text(skip=("fs_hot", 12)))


def test_sweep_run_without_figures_fails(tmp_path):
    found = record.parse_sweep(sweep_text(garble=("ff_hot", 3)))
    assert found[("ff_hot", 3)] is None
    assert not record.write_sweep(found, tmp_path / "sweep.md")

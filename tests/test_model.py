import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import limnand_model as model  # noqa: E402


def linear_transfer(top=0.96, step=0.012):
    return [top - step * code for code in range(model.CODES)]


def flat_kick(one=0.0, zero=0.0, ref=0.0):
    return ((model.Kick(0.6, one, zero, ref), model.Kick(0.9, one, zero, ref)),)


def parameters(**changes):
    base = dict(vdd=1.2, v0=0.02, v1=1.2, vref=linear_transfer(), kicks=flat_kick(), trip=((0.6, 0.0), (0.9, 0.0)),
                history=((0.6, 0.01), (0.9, 0.01)), sigma_os=((0.6, 0.01), (0.9, 0.01)), sigma_n=0.0, ripple=0.035)
    return model.Parameters(**(base | changes))


# KNOWN ANSWER AT FF_HOT
# Code 15 at ff_hot, at the sense instants of a CI run: with the comparators in reset the
# read-1 RBL is 1324.6 mV, the read-0 RBL -4.8 mV and VREF 824.4 mV, and firing them moves
# these by +20.0, +21.3 and +10.8 mV. The whole macro's margin was 510.2 mV.
FF_HOT = dict(v1=1.3246, v0=-0.0048, kick=(0.0200, 0.0213, 0.0108))


def ff_hot_parameters(one=1, zero=1, ref=1):
    transfer = linear_transfer(top=0.8244 + 15 * 0.012)
    assert transfer[15] == pytest.approx(0.8244)
    one_kick, zero_kick, ref_kick = FF_HOT["kick"]
    kicks = ((model.Kick(0.8244, one * one_kick, zero * zero_kick, ref * ref_kick),),)
    return parameters(v0=FF_HOT["v0"], v1=FF_HOT["v1"], vref=transfer, kicks=kicks)


def ff_hot_figures_hold(result):
    return 0.509 <= result.margin <= 0.510 and result.margin_zero == pytest.approx(0.8187, abs=5e-4)


def test_ff_hot_known_answer():
    result = model.evaluate(ff_hot_parameters(), 15)
    assert ff_hot_figures_hold(result)
    assert result.margin_one == pytest.approx(0.5094, abs=1e-6)
    assert result.margin_zero == pytest.approx(0.8187, abs=1e-6)


@pytest.mark.parametrize("flipped", [dict(one=-1), dict(zero=-1), dict(ref=-1)])
def test_ff_hot_known_answer_fails_with_a_kick_flipped(flipped):
    assert not ff_hot_figures_hold(model.evaluate(ff_hot_parameters(**flipped), 15))


def test_kick_is_taken_at_the_code_level():
    # One read's kicks at 0.6 and 0.9 V, VREF 0.72 V at code 20: read-1 +14, read-0 +8,
    # VREF -2 mV. A second read costs the read-0 side 3 mV more.
    first = (model.Kick(0.9, 0.020, 0.020, 0.010), model.Kick(0.6, 0.010, 0.0, -0.010))
    second = (model.Kick(0.6, 0.014, 0.011, -0.002),)
    one, zero = model.read_margins(0.02, 1.20, 0.72, (first, second))
    assert one == pytest.approx(1.20 + 0.014 - 0.72 + 0.002)
    assert zero == pytest.approx(0.72 - 0.002 - 0.02 - 0.011)


# MARGIN
@pytest.mark.parametrize("vref, expected", [(0.70, 0.50), (0.90, 0.30), (0.30, 0.28)])
def test_margin_takes_the_smaller_gap(vref, expected):
    assert model.margin(0.02, 1.20, vref) == pytest.approx(expected, abs=1e-12)


# TAIL PROBABILITY
@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (1.0, 0.158655253931), (3.0, 1.34989803163e-3),
                                         (6.0, 9.86587645038e-10), (-1.0, 1 - 0.158655253931)])
def test_q_at_known_points(x, expected):
    assert model.q_function(x) == pytest.approx(expected, rel=1e-9)
    assert model.log10_q(x) == pytest.approx(math.log10(expected), abs=1e-9)


@pytest.mark.parametrize("x, expected", [(10.0, -23.1180534055), (40.0, -349.437006459), (60.0, -783.907429164)])
def test_log10_q_past_underflow(x, expected):
    assert model.log10_q(x) == pytest.approx(expected, abs=1e-6)


def test_log10_q_is_continuous_where_the_series_takes_over():
    below, above = model.log10_q(30 - 1e-7), model.log10_q(30 + 1e-7)
    assert below == pytest.approx(above, abs=1e-5)
    assert below > above


def test_probability_is_written_out_past_underflow():
    assert model.format_probability(-349.437006459) == "3.656e-350"
    assert model.format_probability(-2.86969903593) == "1.350e-3"
    assert float(model.format_probability(math.log10(9.86587645038e-10))) == pytest.approx(9.866e-10)


# INTERPOLATION IN VREF
@pytest.mark.parametrize("points", [((0.6, 2.0), (0.9, 8.0)), ((0.9, 8.0), (0.6, 2.0))])
@pytest.mark.parametrize("level, expected", [(0.75, 5.0), (0.65, 3.0), (0.3, 2.0), (1.1, 8.0)])
def test_interpolation_rising(points, level, expected):
    assert model.interpolate(level, points) == pytest.approx(expected)


@pytest.mark.parametrize("level, expected", [(0.7, 6.0), (0.85, 3.0), (0.5, 8.0), (0.95, 2.0)])
def test_interpolation_falling(level, expected):
    assert model.interpolate(level, ((0.6, 8.0), (0.9, 2.0))) == pytest.approx(expected)


def test_interpolation_refuses_two_values_at_one_level():
    with pytest.raises(ValueError):
        model.interpolate(0.7, ((0.6, 1.0), (0.6, 2.0)))
    assert model.interpolate(0.7, ((0.6, 1.5), (0.6, 1.5))) == 1.5
    with pytest.raises(ValueError):
        model.interpolate(0.7, ())


@pytest.mark.parametrize("level, expected", [(0.5, 4.0), (0.7, 4.0), (0.8, 2.5), (0.95, 1.5)])
def test_interpolation_through_three_points_and_one(level, expected):
    assert model.interpolate(level, ((0.9, 1.0), (0.7, 4.0), (1.0, 2.0))) == pytest.approx(expected)
    assert model.interpolate(level, ((0.7, 4.0),)) == 4.0


# DAC STEP ERROR
def test_step_error_of_one_wide_step():
    # Thirty 10 mV steps and one of 40 mV: the mean step is 340/31 mV.
    vref, level = [], 1.0
    for code in range(model.CODES):
        vref.append(level)
        level -= 0.040 if code == 5 else 0.010
    assert model.step_error(vref) == pytest.approx((0.040 - 0.340 / 31) / 2, abs=1e-12)
    assert min(model.steps(vref)) == pytest.approx(0.010)


def test_step_error_of_a_linear_transfer_is_zero():
    assert model.step_error(linear_transfer()) == pytest.approx(0, abs=1e-12)


# ERROR RATE
def test_error_rate_at_one_code():
    # Code 20: VREF 0.72 V. The kicks leave the read-1 side at 1.2 + 0.01 - 0.72 - 0.005 and
    # the read-0 side at 0.72 + 0.005 - 0.02 - 0.03. Both gaps lose 10 mV of history and 35
    # of ripple, and a trip point of -6 mV moves 6 mV from the read-1 gap to the read-0 gap.
    # Sigma is hypot(10, 3) mV.
    result = model.evaluate(parameters(sigma_n=0.003, kicks=flat_kick(0.01, 0.03, 0.005),
                                       trip=((0.6, -0.006), (0.9, -0.006))), 20)
    assert result.vref == pytest.approx(0.72)
    assert result.margin == pytest.approx(0.485)
    assert result.gap_one == pytest.approx(0.485 + 0.006 - 0.045)
    assert result.gap_zero == pytest.approx(0.675 - 0.006 - 0.045)
    assert result.sigma == pytest.approx(math.hypot(0.010, 0.003))
    assert result.log10_ber == pytest.approx(model.log10_q(0.446 / math.hypot(0.010, 0.003)))


@pytest.mark.parametrize("v0, v1, side, narrow", [(0.02, 0.84, "one", 0.12), (0.52, 1.20, "zero", 0.20)])
def test_worse_side_is_taken(v0, v1, side, narrow):
    # VREF at code 20 is 0.72 V, and the other gap is 480 mV or more.
    result = model.evaluate(parameters(v0=v0, v1=v1, ripple=0.0, history=((0.6, 0.0), (0.9, 0.0))), 20)
    gaps = {"one": result.gap_one, "zero": result.gap_zero}
    assert gaps[side] == pytest.approx(narrow)
    assert min(gaps.values()) == gaps[side]
    assert result.margin == pytest.approx(narrow)
    assert result.log10_ber == pytest.approx(model.log10_q(narrow / 0.010))


def test_history_sign_does_not_help():
    # A history of +10 mV costs as much as one of -10 mV.
    down = model.evaluate(parameters(history=((0.6, -0.01), (0.9, -0.01))), 20)
    up = model.evaluate(parameters(), 20)
    assert up.gap_one == pytest.approx(down.gap_one)
    assert up.gap_zero == pytest.approx(down.gap_zero)


@pytest.mark.parametrize("dead, expected", [(0.0, None), (1 / 16, math.log10(0.5 / 16)), (0.25, math.log10(0.125))])
def test_dead_samples_count_as_failing_comparators(dead, expected):
    # The gaps alone give an error rate far below the dead share's.
    result = model.evaluate(parameters(dead=dead), 20)
    alone = model.evaluate(parameters(), 20)
    if expected is None:
        assert result.log10_ber == alone.log10_ber
    else:
        assert alone.log10_ber < -20
        assert result.log10_ber == pytest.approx(expected, abs=1e-9)


def test_dead_share_must_be_a_fraction():
    with pytest.raises(ValueError):
        parameters(dead=1.5)


# FAILING CODES AND WINDOW
@pytest.mark.parametrize("log10_ber, passes", [(-3.0, False), (-3.02, True), (-9.0, True), (-1.0, False)])
def test_failing_code_rule(log10_ber, passes):
    # 512 reads at a bit-error rate of 10^-3.0103 give 0.5 expected errors.
    result = model.CodeResult(0, 0.7, 0.4, 0.4, 0.4, 0.4, 0.01, log10_ber)
    assert result.passes is passes


def test_window_from_evaluation():
    # VREF 0.96 V at code 0 falls 12 mV a code, and a gap must pass 30.97 mV (sigma
    # 10 mV). Read-1 gap 0.94 - VREF - 75 mV fails at codes 0 to 10, read-0 gap
    # VREF - 0.52 - 75 mV from code 28 up, with 30 mV of kick on each side.
    results = model.evaluate_all(parameters(v0=0.52, v1=0.94, kicks=flat_kick(-0.03, 0.03)))
    mask = model.pass_mask(results)
    assert model.window(mask) == (11, 27)
    assert model.expected_bist(mask) == {"low": 11, "high": 27, "code": 19, "clipped": 0, "hole": 0, "none": 0}


@pytest.mark.parametrize("mask, expected", [
    (0xFFFFFFFE, {"low": 1, "high": 31, "code": 16, "clipped": 1, "hole": 0, "none": 0}),
    (0x00000001, {"low": 0, "high": 0, "code": 0, "clipped": 1, "hole": 0, "none": 0}),
    (0x000FF0F0, {"low": 4, "high": 19, "code": 11, "clipped": 0, "hole": 1, "none": 0}),
    (0x00000000, {"none": 1}),
])
def test_expected_bist(mask, expected):
    assert model.expected_bist(mask) == expected


def test_bist_failures():
    mask = 0x000FF0F0
    right = {"low": 4, "high": 19, "code": 11, "clipped": 0, "hole": 1, "none": 0}
    assert model.bist_failures(mask, right) == 1  # code 11 lies in the hole
    assert model.bist_failures(0x000FFFF0, right | {"hole": 0}) == 0
    assert model.bist_failures(0x000FFFF0, right | {"hole": 0, "low": 5}) == 1
    assert model.bist_failures(0x000FFFF0, right | {"hole": 0, "code": 3}) == 2
    assert model.bist_failures(0, {"low": 0, "high": 0, "code": 0, "clipped": 0, "hole": 0, "none": 1}) == 0
    assert model.bist_failures(0, {"low": 0, "high": 0, "code": 0, "clipped": 0, "hole": 0, "none": 0}) == 1


@pytest.mark.parametrize("resolves, window", [((0.63, math.inf), (11, 27)), ((0.65, 0.80), (14, 25)),
                                              ((-math.inf, 0.70), (22, 27))])
def test_codes_past_the_comparator_range_fail(resolves, window):
    # VREF is 0.804 V at code 13, 0.792 V at 14, 0.708 V at 21, 0.696 V at 22, 0.660 V
    # at 25 and 0.648 V at 26. The gaps alone pass codes 11 to 27.
    results = model.evaluate_all(parameters(v0=0.52, v1=0.94, kicks=flat_kick(-0.03, 0.03), resolves=resolves))
    assert model.window(model.pass_mask(results)) == window
    outside = [result for result in results if not resolves[0] <= result.vref <= resolves[1]]
    assert outside and all(result.log10_ber == pytest.approx(math.log10(0.5)) for result in outside)


def test_transfer_must_have_every_code():
    with pytest.raises(ValueError):
        parameters(vref=linear_transfer()[:31])


# LOG PARSING
TIMING = ["t_s_ns", "pre_lead_ns", "race_ns", "end_ns"]


def read_case(name):
    return (CASES / name).read_text()


def test_good_log():
    text = read_case("model_timing.log")
    bench.check_log(text, "timing")
    found = bench.values(text, TIMING, "timing")
    assert found["t_s_ns"] == pytest.approx(1.703341)
    bench.check_end(found, 8.0, "timing")


@pytest.mark.parametrize("case", ["model_timing_missing.log", "model_timing_garbled.log"])
def test_missing_or_garbled_figure_fails(case):
    text = read_case(case)
    with pytest.raises(bench.BenchError):
        bench.check_log(text, "timing")
        bench.values(text, TIMING, "timing")


@pytest.mark.parametrize("case", ["model_timing_failed_measure.log", "model_timing_stopped.log"])
def test_error_in_log_fails(case):
    with pytest.raises(bench.BenchError):
        bench.check_log(read_case(case), "timing")


def test_short_run_fails():
    found = bench.values(read_case("model_timing_short.log"), TIMING, "timing")
    with pytest.raises(bench.BenchError):
        bench.check_end(found, 8.0, "timing")


@pytest.mark.parametrize("text", ["bist low=4 high=19 code=11 clipped=0 hole=1 none=0",
                                  "  bist low=4 high=19 code=11 clipped=0 hole=1 none=0\n"])
def test_bist_line(text):
    assert bench.parse_bist_line(text) == {"low": 4, "high": 19, "code": 11, "clipped": 0, "hole": 1, "none": 0}


@pytest.mark.parametrize("text", ["", "bist low=4 high=19 code=11 clipped=0 hole=1",
                                  "bist low=4 high=19 code=11 clipped=0 hole=2 none=0",
                                  "bist low=4 high=19 code=11 clipped=0 hole=1 none=0\nbist low=4"])
def test_garbled_bist_line_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_bist_line(text)


# MEASUREMENTS FROM DECK VALUES
def test_kick_points_average_each_kind_of_line():
    # Read 1 is the checkerboard (odd columns read 1), read 2 the inverse.
    found = {"vref1": 0.82, "kref1": 0.011, "vref2": 0.83, "kref2": -0.004}
    for column in range(16):
        found[f"kick{100 + column}"] = 0.020 + 0.001 * column if column % 2 else -0.005
        found[f"kick{200 + column}"] = 0.003 if column % 2 else 0.030
    first, second = bench.kick_points(found)
    assert (first.level, first.one, first.zero, first.ref) == pytest.approx((0.82, 0.028, -0.005, 0.011))
    assert (second.level, second.one, second.zero, second.ref) == pytest.approx((0.83, 0.030, 0.003, -0.004))


@pytest.mark.parametrize("vref_change, line_change, loss", [(0.035, 0.021, 0.014), (-0.035, -0.010, 0.035),
                                                            (0.010, 0.030, 0.0)])
def test_ripple_loss(vref_change, line_change, loss):
    found = {"vref_before": 0.70, "vref_after": 0.70 + vref_change}
    for column in range(16):
        found[f"rbl_before_{column}"] = 1.17
        found[f"rbl_after_{column}"] = 1.17 + line_change + (0.002 if column == 7 else 0.0)
    assert bench.ripple_loss(found) == pytest.approx(loss, abs=1e-12)


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-3 klu
.temp 27
.param vdd=1.2"""


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=7 method=gear reltol=1e-3 klu" in text


@pytest.mark.parametrize("cut", [".lib /kit/models/cornerCAP.lib cap_typ\n", "seed=1 "])
def test_mismatch_header_incomplete_fails(cut):
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(HEADER.replace(cut, ""), 3)


def test_trim_code(tmp_path):
    assert bench.read_trim_code(ROOT / "benches" / "trim_code.inc") in range(32)
    (tmp_path / "bad.inc").write_text(".param trim_code=40\n")
    with pytest.raises(bench.BenchError):
        bench.read_trim_code(tmp_path / "bad.inc")


# DAC PART ALONE
def test_dac_figures_of_a_known_transfer():
    transfer = linear_transfer()
    transfer[16] = transfer[15] + 0.004
    lines = dict(line.split(" = ") for line in bench.dac_figures({"vref_dac": transfer}))
    assert float(lines["step_min_mv"]) == pytest.approx(-4.0, abs=1e-6)
    assert float(lines["step_max_mv"]) == pytest.approx(28.0, abs=1e-6)
    assert float(lines["vref_code0_mv"]) == pytest.approx(960.0, abs=1e-6)


def test_unknown_part_fails(capsys):
    assert bench.main(["offset"]) == 1
    assert "unknown arguments" in capsys.readouterr().err


# MARGIN AT THE ENDS OF THE TRANSFER
def codes_found(ref_sign=1):
    # tt figures of a CI run: kicks at codes 0 and 31 for two reads, and the short reads'
    # margins of 229.0 and 571.5 mV.
    transfer = linear_transfer(top=0.9806, step=(0.9806 - 0.5796) / 31)
    kicks = [[[0.9806, 0.0145, 0.0110, ref_sign * 0.0094], [0.5796, 0.0145, 0.0110, ref_sign * 0.0113]],
             [[0.9806, 0.0150, 0.0109, ref_sign * 0.0108], [0.5796, 0.0151, 0.0110, ref_sign * 0.0120]]]
    return {"v0": 0.00574, "v1": 1.20455, "vref_dac": transfer, "kicks": kicks, "margin_transistor_0": 0.2290,
            "margin_transistor_31": 0.5715, "errors_transistor_0": 0, "errors_transistor_31": 0}


def test_code_figures_against_short_reads():
    # Code 0: 1204.55 + 14.97 - 980.6 - 10.8 = 228.1 mV on the second read. Code 31:
    # 579.6 + 11.3 - 5.74 - 11.0 = 574.1 mV on the first.
    lines = dict(line.split(" = ") for line in bench.code_figures(codes_found()))
    assert float(lines["margin_model_code0_mv"]) == pytest.approx(228.12, abs=0.05)
    assert float(lines["margin_model_code31_mv"]) == pytest.approx(574.16, abs=0.05)
    assert float(lines["codes_error_mv"]) == pytest.approx(2.66, abs=0.05)


def test_code_figures_fail_with_the_reference_kick_flipped():
    lines = dict(line.split(" = ") for line in bench.code_figures(codes_found(ref_sign=-1)))
    assert float(lines["codes_error_mv"]) > 15

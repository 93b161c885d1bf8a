# ==============================================================================
# test_trim_procedure.py    Trim codes from planted trim curves
# ==============================================================================

import os

import pytest

from trim import procedure
from trim.procedure import Reading, TrimError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def answers_from(name):
    """measure(gain, code) answered from a sweep record, as a tester would."""
    sweep = procedure.read_sweep(case(name))
    calls = []

    def measure(gain, code):
        calls.append((gain, code))
        return sweep[gain][code]
    return measure, calls


# ------------------------------------------------------------------------------
# Design equation
# ------------------------------------------------------------------------------

def test_nominal_steps_follow_the_design_equation():
    expected = {1: 0.00877, 2: 0.01169, 4: 0.01403, 8: 0.01559, 16: 0.01651}
    for gain, step in expected.items():
        assert procedure.NOMINAL_STEP_PCT[gain] == pytest.approx(step, abs=5e-6)


# ------------------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------------------

def test_gain_error_of_known_readings():
    first, second = Reading(0.05, 16 * 1.002 * 0.05 + 0.01), Reading(-0.05, -16 * 1.002 * 0.05 + 0.01)
    assert procedure.gain_error_pct(16, first, second) == pytest.approx(0.2, abs=1e-9)
    assert procedure.gain_error_pct(8, first, second) == pytest.approx(100.4, abs=1e-9)


@pytest.mark.parametrize("gain, expected", [(4, 0.1), (8, 0.1)])
def test_unequal_levels_in_both_orders(gain, expected):
    sweep = procedure.read_sweep(case("trim_unequal.txt"))
    first, second = sweep[gain][0]
    assert abs(first.input_v) != abs(second.input_v)
    forward = procedure.gain_error_pct(gain, first, second)
    backward = procedure.gain_error_pct(gain, second, first)
    assert forward == pytest.approx(expected, abs=1e-9)
    assert backward == pytest.approx(expected, abs=1e-9)


def test_inverted_output_fails():
    sweep = procedure.read_sweep(case("trim_inverted.txt"))
    with pytest.raises(TrimError, match="does not follow"):
        procedure.gain_error_pct(16, *sweep[16][0])


def test_same_sign_inputs_fail():
    sweep = procedure.read_sweep(case("trim_same_sign.txt"))
    with pytest.raises(TrimError, match="opposite sign"):
        procedure.gain_error_pct(16, *sweep[16][0])


@pytest.mark.parametrize("reading", [None, (0.05, 0.8), Reading(0.05, None),
                                     Reading(float("inf"), 0.8), Reading(True, 0.8)])
def test_garbled_reading_fails(reading):
    with pytest.raises(TrimError):
        procedure.gain_error_pct(16, reading, Reading(-0.05, -0.8))


def test_unknown_gain_fails():
    with pytest.raises(TrimError, match="not one of"):
        procedure.gain_error_pct(3, Reading(0.05, 0.8), Reading(-0.05, -0.8))


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def test_planted_curves_give_known_codes():
    measure, calls = answers_from("trim_planted.txt")
    trims = {gain: procedure.trim_gain(gain, lambda code, gain=gain: measure(gain, code))
             for gain in (1, 16)}

    assert trims[16].untrimmed_pct == pytest.approx(-0.2, abs=1e-9)
    assert (trims[16].wanted, trims[16].first_code, trims[16].code) == (12, 12, 12)
    assert trims[16].first_pct == pytest.approx(-0.002, abs=1e-9)
    assert trims[16].step_pct == pytest.approx(0.0165, abs=1e-9)

    assert trims[1].untrimmed_pct == pytest.approx(0.1, abs=1e-9)
    assert (trims[1].wanted, trims[1].code) == (-11, -11)
    assert trims[1].first_pct == pytest.approx(0.0032, abs=1e-9)
    assert not trims[1].clipped and not trims[16].clipped

    # Two measurements a gain, code 0 first
    assert calls == [(1, 0), (1, -11), (16, 0), (16, 12)]


def test_uneven_steps_are_corrected_by_one_code():
    measure, _ = answers_from("trim_nonuniform.txt")
    trim = procedure.trim_gain(16, lambda code: measure(16, code))

    # The nominal step points at 18 (+0.024 %), the second measurement moves it to 17
    assert (trim.wanted, trim.first_code) == (18, 18)
    assert trim.first_pct == pytest.approx(0.024, abs=1e-9)
    assert trim.code == 17
    assert trim.expected_pct == pytest.approx(0.024 - procedure.NOMINAL_STEP_PCT[16], abs=1e-9)
    assert not trim.clipped


def test_codes_beyond_the_range_clip_and_are_reported():
    measure, _ = answers_from("trim_clipped.txt")
    low = procedure.trim_gain(1, lambda code: measure(1, code))
    high = procedure.trim_gain(2, lambda code: measure(2, code))
    assert (low.wanted, low.first_code, low.code, low.clipped) == (46, 31, 31, True)
    assert (high.wanted, high.first_code, high.code, high.clipped) == (-43, -32, -32, True)


def test_code_brought_back_into_range_is_not_clipped():
    measure, _ = answers_from("trim_clipped.txt")
    trim = procedure.trim_gain(16, lambda code: measure(16, code))
    assert (trim.wanted, trim.first_code, trim.code, trim.clipped) == (33, 31, 30, False)


def test_trim_part_covers_every_gain():
    planted = procedure.read_sweep(case("trim_planted.txt"))

    def measure(gain, code):
        # gains 2 to 8 read gain 1's curve scaled, so each has a known untrimmed error
        if gain == 16:
            return planted[16][code]
        return [Reading(r.input_v / gain, r.output_v) for r in planted[1][code]]

    trims = procedure.trim_part(measure)
    assert sorted(trims) == [1, 2, 4, 8, 16]
    assert trims[16].code == 12
    for gain in (2, 4, 8):
        assert trims[gain].untrimmed_pct == pytest.approx(0.1, abs=1e-9)


def test_missing_measurement_fails():
    measure, _ = answers_from("trim_code0_only.txt")
    with pytest.raises(TrimError, match="gain 16, code 12: no measurement"):
        procedure.trim_gain(16, lambda code: measure(16, code))


@pytest.mark.parametrize("answer", [None, [Reading(0.05, 0.8)], "0.05 0.8 -0.05 -0.8"])
def test_garbled_measurement_fails(answer):
    with pytest.raises(TrimError, match="expected two readings"):
        procedure.trim_gain(16, lambda code: answer)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([-0.03, 0.02], -0.03), ([0.02, -0.03], -0.03),
    ([0.04, -0.01], 0.04), ([-0.01, 0.04], 0.04),
    ([0.03, -0.03], 0.03), ([-0.03, 0.03], 0.03),
])
def test_worst_signed_in_both_orders(values, worst):
    assert procedure.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [0.01, float("nan")], [0.01, None]])
def test_worst_signed_refuses_bad_values(values):
    with pytest.raises(TrimError):
        procedure.worst_signed(values)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_step_ratios_of_a_uniform_curve():
    sweep = procedure.read_sweep(case("trim_planted.txt"))
    ratios = procedure.step_ratios(sweep, 16)
    assert len(ratios) == 63
    assert min(ratios) == pytest.approx(0.0165 / procedure.NOMINAL_STEP_PCT[16], abs=1e-6)
    assert max(ratios) == pytest.approx(min(ratios), abs=1e-6)


def test_step_ratios_of_uneven_steps():
    sweep = procedure.read_sweep(case("trim_nonuniform.txt"))
    ratios = procedure.step_ratios(sweep, 16)
    step = procedure.NOMINAL_STEP_PCT[16]
    assert min(ratios) == pytest.approx(0.012 / step, abs=1e-6)
    assert max(ratios) == pytest.approx(0.024 / step, abs=1e-6)

    # code -32 is even, so the first step is the small one
    assert ratios[0] == pytest.approx(0.012 / step, abs=1e-6)


def test_non_monotonic_step_gives_a_negative_ratio():
    sweep = procedure.read_sweep(case("trim_nonmonotonic.txt"))
    ratios = procedure.step_ratios(sweep, 8)
    step = procedure.NOMINAL_STEP_PCT[8]
    assert min(ratios) == pytest.approx(-0.0156 / step, abs=1e-6)
    assert ratios.index(min(ratios)) == 31
    assert max(ratios) == pytest.approx(0.0156 / step, abs=1e-6)


def test_incomplete_sweep_fails():
    sweep = procedure.read_sweep(case("trim_code0_only.txt"))
    with pytest.raises(TrimError, match="63 codes missing"):
        procedure.step_ratios(sweep, 16)
    with pytest.raises(TrimError, match="64 codes missing"):
        procedure.step_ratios(sweep, 8)


def test_sweep_record_round_trip(tmp_path):
    sweep = procedure.read_sweep(case("trim_nonuniform.txt"))
    path = tmp_path / "sweep.txt"
    procedure.write_sweep(path, sweep)
    assert procedure.step_ratios(procedure.read_sweep(path), 16) == \
        pytest.approx(procedure.step_ratios(sweep, 16), abs=1e-9)


# ------------------------------------------------------------------------------
# Records that must be refused
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "can't read"),
    ("trim_empty.txt", "no readings"),
    ("trim_garbled_text.txt", "not a number"),
    ("trim_missing_column.txt", "3 fields"),
    ("trim_nan.txt", "not a finite number"),
    ("trim_third_reading.txt", "third reading"),
    ("trim_one_reading.txt", "one reading"),
    ("trim_bad_gain.txt", "not one of"),
    ("trim_bad_code.txt", "outside"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(TrimError, match=message):
        procedure.read_sweep(case(name))

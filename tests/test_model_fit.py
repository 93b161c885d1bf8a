# ==============================================================================
# test_model_fit.py    Model parameters from transistor records
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks, fit
from variation import noise

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_columns_are_read_without_their_scales():
    scale, (magnitude, phase) = fit.read_columns(CASES / "model_loop_two_pole.dat", 2)
    assert scale[0] == pytest.approx(1.0)
    assert magnitude[0] == pytest.approx(9999.875, rel=1e-6)
    assert phase[0] < 0


def test_garbled_record_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_columns(CASES / "model_loop_garbled.dat", 2)


def test_record_with_other_scales_fails():
    with pytest.raises(fit.FitError, match="scale column"):
        fit.read_columns(CASES / "model_loop_scales.dat", 2)


def test_missing_record_and_wrong_width_fail():
    with pytest.raises(fit.FitError, match="can't read"):
        fit.read_columns(CASES / "model_no_such_record.dat", 2)
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_columns(CASES / "model_loop_two_pole.dat", 3)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_two_pole_loop_gives_its_poles():
    # A0 = 1e5, p1 = 200 Hz, p2 = 40 MHz, beta = 0.1
    frequency, (magnitude, phase) = fit.read_columns(CASES / "model_loop_two_pole.dat", 2)
    result = fit.loop_parameters(frequency, magnitude, phase, 0.1)
    assert result["dc_gain_db"] == pytest.approx(100.0, abs=0.01)
    assert result["gbw_hz"] == pytest.approx(20e6, rel=0.01)
    assert result["second_pole_hz"] == pytest.approx(40e6, rel=0.03)


def test_feedback_factor_scales_the_gain():
    frequency, (magnitude, phase) = fit.read_columns(CASES / "model_loop_two_pole.dat", 2)
    result = fit.loop_parameters(frequency, magnitude, phase, 0.05)
    assert result["dc_gain_db"] == pytest.approx(100.0 + 20 * math.log10(2), abs=0.01)
    assert result["gbw_hz"] == pytest.approx(40e6, rel=0.01)


def test_positive_feedback_loop_fails():
    frequency, (magnitude, phase) = fit.read_columns(CASES / "model_loop_positive.dat", 2)
    with pytest.raises(fit.FitError, match="not a negative feedback loop"):
        fit.loop_parameters(frequency, magnitude, phase, 0.1)


def test_loop_that_never_crosses_fails():
    frequency, (magnitude, phase) = fit.read_columns(CASES / "model_loop_two_pole.dat", 2)
    with pytest.raises(fit.FitError, match="never falls through 1"):
        fit.loop_parameters(frequency, magnitude * 1e6, phase, 0.1)


def test_feedback_factor_of_the_string():
    # Gain 8: 4 kOhm and 50 Ohm against 36.05 kOhm
    assert bench.feedback_factor(36e3, 8) == pytest.approx(4050 / 36050)
    assert bench.feedback_factor(36e3, 16) < bench.feedback_factor(36e3, 8)


# ------------------------------------------------------------------------------
# Closed-loop DC
# ------------------------------------------------------------------------------

def test_dc_sweep_gives_gain_and_string():
    sweep, (vod, vid, drop, current) = fit.read_columns(CASES / "model_dc_gain8.dat", 4)
    result = fit.dc_parameters(sweep, vod, vid, drop, current, 8)
    assert result["closed_gain"] == pytest.approx(7.9)
    assert result["dc_gain_sweep_db"] == pytest.approx(20 * math.log10(5e4))
    assert result["string_ohm"] == pytest.approx(36e3)


def test_dc_sweep_with_inverted_ota_fails():
    sweep, (vod, vid, drop, current) = fit.read_columns(CASES / "model_dc_gain8.dat", 4)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.dc_parameters(sweep, vod, -vid, drop, current, 8)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_amplifier_noise_keeps_ota_devices_only():
    frequency, density = fit.amplifier_noise(noise.read_raw(CASES / "noise_two_devices.txt"))
    assert list(frequency) == [1e3, 1e4]
    assert density == pytest.approx([4.0e-6, 3.0e-6])


def test_noise_fit_finds_white_corner_and_exponent():
    frequency = 10 ** np.arange(0, 6.01, 0.1)
    for white, corner, exponent in ((15e-9, 2e4, 1.1), (8e-9, 300.0, 0.9)):
        density = white * np.sqrt(1 + (corner / frequency) ** exponent)
        result = fit.noise_parameters(frequency, density)
        assert result["noise_white_nv"] == pytest.approx(white * 1e9, rel=1e-3)
        assert result["flicker_corner_hz"] == pytest.approx(corner, rel=1e-2)
        assert result["flicker_exponent"] == pytest.approx(exponent)


def test_noise_fit_with_too_few_points_fails():
    with pytest.raises(fit.FitError, match="noise points"):
        fit.noise_parameters([1e3, 1e4], [1e-8, 1e-8])


def test_noise_referred_through_the_loop():
    # T = 1 at 0 deg doubles the referred noise, T large leaves density * beta
    loop_frequency = np.array([1.0, 10.0, 100.0])
    referred = fit.refer_to_input([1.0, 100.0], [1.0, 1.0], 0.1, loop_frequency,
                                  np.array([1e6, 1e3, 1.0]), np.zeros(3))
    assert referred == pytest.approx([0.1, 0.2], rel=1e-5)
    with pytest.raises(fit.FitError, match="outside the loop-gain record"):
        fit.refer_to_input([1e3], [1.0], 0.1, loop_frequency, np.ones(3), np.zeros(3))


# ------------------------------------------------------------------------------
# Output nonlinearity and decks
# ------------------------------------------------------------------------------

def test_cubic_scales_with_hd3():
    assert fit.scale_cubic(0.01, -90.0, -96.0206) == pytest.approx(0.005, rel=1e-4)
    assert fit.scale_cubic(0.01, -96.0206, -90.0) == pytest.approx(0.02, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.scale_cubic(0.0, -90.0, -96.0)
    with pytest.raises(fit.FitError):
        fit.scale_cubic(0.01, float("nan"), -96.0)


def test_trim_pins_follow_the_twos_complement_code():
    assert decks.trim_pins(5, 1.2) == ["vtrim0 trim0 0 1.2", "vtrim1 trim1 0 0", "vtrim2 trim2 0 1.2",
                                       "vtrim3 trim3 0 0", "vtrim4 trim4 0 0", "vtrim5 trim5 0 0"]
    assert [line.split()[-1] for line in decks.trim_pins(-1, 1.2)] == ["1.2"] * 6
    assert [line.split()[-1] for line in decks.trim_pins(-32, 1.2)] == ["0"] * 5 + ["1.2"]
    with pytest.raises(ValueError):
        decks.trim_pins(32, 1.2)


def test_model_card_carries_the_trim_of_the_design_equation():
    card = decks.model_card({"string_ohm": 36e3})
    assert "trim_alpha=0.0623" in card and "trim_ohm=400000" in card


def test_gain_pins_follow_the_code():
    assert decks.gain_pins(8, 1.2) == ["vgain0 gain0 0 1.2", "vgain1 gain1 0 1.2",
                                       "vgain2 gain2 0 0"]
    assert decks.gain_pins(16, 1.2)[2] == "vgain2 gain2 0 1.2"
    with pytest.raises(ValueError):
        decks.gain_pins(3, 1.2)


def test_input_peak_makes_up_the_source_drop():
    # 2 Vpp at gain 8: 62.5 mV a side, 1.25 % more for 50 Ohm into 4 kOhm
    assert decks.input_peak(8, 2.0) == pytest.approx(0.0625 * 1.0125)

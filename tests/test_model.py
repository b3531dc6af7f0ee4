import math
import re
from pathlib import Path

import pytest

from kokvane import model
from kokvane.model import ModelError, Resonance

ROOT = Path(__file__).resolve().parent.parent


def tanks_from_capacitance(base_i, base_q, unit_i, unit_q, round_q=1.0):
    """Tanks whose bank units add UNIT_I to tank I and take UNIT_Q from tank Q per code step, in
    arbitrary capacitance units with a coil of 1, so f = 1 / sqrt(C) in GHz. The round unit adds
    ROUND_Q code steps to tank Q and nothing to tank I."""
    def resonance(c_i, c_q):
        return Resonance(c_i**-0.5, c_q**-0.5)

    bits = tuple(resonance(base_i + unit_i * 2**bit, base_q - unit_q * 2**bit) for bit in range(model.MIXED_BITS, model.BITS))
    mixed = resonance(base_i + 7 * unit_i, base_q - 7 * unit_q + unit_q * round_q)
    return model.Tanks(resonance(base_i, base_q), bits, mixed)


# TANKS

def test_detune_sign():
    assert Resonance(4.9, 5.0).detune == pytest.approx(-0.1 / 4.95)
    assert Resonance(5.0, 4.9).detune == pytest.approx(0.1 / 4.95)


@pytest.mark.parametrize("code", [0, 1, 23, 32, 41, 63])
def test_units_add_as_capacitance(code):
    tanks = tanks_from_capacitance(0.040, 0.041, 1e-5, 2e-5, round_q=1.0)
    resonance = tanks.resonance(code)
    assert resonance.f_i_ghz == pytest.approx((0.040 + 1e-5 * code) ** -0.5, rel=1e-12)
    assert resonance.f_q_ghz == pytest.approx((0.041 - 2e-5 * code) ** -0.5, rel=1e-12)


def test_round_unit_goes_on_tank_q():
    # a round unit of one code step, as drawn
    tanks = tanks_from_capacitance(0.040, 0.040, 1e-5, 1e-5, round_q=1.0)
    assert tanks.resonance(10, True).f_i_ghz == pytest.approx(tanks.resonance(10).f_i_ghz, rel=1e-12)
    assert tanks.resonance(10, True).f_q_ghz == pytest.approx((0.040 - 1e-4 + 1e-5) ** -0.5, rel=1e-12)


def test_code_outside_range_fails():
    tanks = tanks_from_capacitance(0.04, 0.04, 1e-5, 1e-5)
    with pytest.raises(ModelError):
        tanks.resonance(64)
    with pytest.raises(ModelError):
        tanks.resonance(-1)


@pytest.mark.parametrize("bad", [0.0, -5.0, math.nan, "5.0", None])
def test_garbled_resonance_fails(bad):
    with pytest.raises(ModelError):
        Resonance(bad, 5.0)


def test_missing_bit_fails():
    tanks = tanks_from_capacitance(0.04, 0.04, 1e-5, 1e-5)
    with pytest.raises(ModelError):
        model.Tanks(tanks.base, tanks.bits[:2], tanks.mixed)


def test_mixed_row_split_by_unit_count():
    # the mixed row reads 7 units on tank I and 8 on tank Q; bit 1 is two of them
    tanks = tanks_from_capacitance(0.040, 0.040, 1e-5, 1e-5, round_q=1.0)
    assert tanks.resonance(2).f_i_ghz == pytest.approx((0.040 + 2e-5) ** -0.5, rel=1e-12)
    assert tanks.resonance(2).f_q_ghz == pytest.approx((0.040 - 2e-5) ** -0.5, rel=1e-12)
    assert tanks.resonance(0, True).f_q_ghz == pytest.approx((0.040 + 1e-5) ** -0.5, rel=1e-12)


# CORE

def test_core_lines():
    # phi = 800 d - 1.2 at the tanks; the pins add 0.3 and 0.5 degree of skew in the two runs
    detuned_i = model.CoreRun(detune=-0.004, tank_err_deg=800 * -0.004 - 1.2, out_err_deg=800 * -0.004 - 1.2 + 0.3, unseen_deg=-0.1)
    detuned_q = model.CoreRun(detune=0.002, tank_err_deg=800 * 0.002 - 1.2, out_err_deg=800 * 0.002 - 1.2 + 0.5, unseen_deg=0.3)
    core = model.Core.from_runs(detuned_i, detuned_q)
    assert core.tanks.slope_deg == pytest.approx(800)
    assert core.tanks.offset_deg == pytest.approx(-1.2)
    # skew 0.3 at d = -0.004 and 0.5 at 0.002: slope 33.3 degrees per unit d
    assert core.pins.slope_deg == pytest.approx(800 + 0.2 / 0.006)
    assert core.pins.at(0.0) - core.tanks.at(0.0) == pytest.approx(0.3 + 0.2 * 4 / 6)
    assert core.unseen.at(-0.004) == pytest.approx(-0.1)
    assert core.unseen.at(0.002) == pytest.approx(0.3)


def test_line_through_two_points_either_order():
    forward = model.Line.through(-1.0, 3.0, 2.0, -3.0)
    backward = model.Line.through(2.0, -3.0, -1.0, 3.0)
    assert (forward.slope_deg, forward.offset_deg) == pytest.approx((-2.0, 1.0))
    assert (backward.slope_deg, backward.offset_deg) == pytest.approx((-2.0, 1.0))
    assert forward.at(0.5) == pytest.approx(0.0)


def test_core_runs_swapped_fail():
    detuned_i = model.CoreRun(-0.004, -4.4, -4.1, 0.0)
    detuned_q = model.CoreRun(0.002, 0.4, 0.9, 0.0)
    with pytest.raises(ModelError, match="must lower d"):
        model.Core.from_runs(detuned_q, detuned_i)


def test_core_wrong_sign_fails():
    with pytest.raises(ModelError, match="lower the phase error"):
        model.Core.from_runs(model.CoreRun(-0.004, 2.0, 2.0, 0.0), model.CoreRun(0.002, -1.0, -1.0, 0.0))


def test_core_run_garbled_fails():
    with pytest.raises(ModelError):
        model.CoreRun(math.inf, 1.0, 1.0, 0.0)


def test_coupling_ratio():
    # K of 1 radian per unit of d with a loaded Q of 4 is m = 2
    flat = model.Line(0.0, 0.0)
    core = model.Core(tanks=model.Line(math.degrees(1.0), 0.0), pins=flat, unseen=flat)
    assert core.coupling_ratio(4.0) == pytest.approx(2.0)


# DETECTOR AND COMPARATOR

def test_detector_output():
    assert model.Detector(gain_mv_deg=6.0, offset_mv=-1.5).output_mv(-0.5) == pytest.approx(-4.5)


@pytest.mark.parametrize("gain", [0.0, -6.0, math.nan])
def test_detector_gain_must_be_positive(gain):
    with pytest.raises(ModelError):
        model.Detector(gain_mv_deg=gain, offset_mv=0.0)


def test_comparator_garbled_fails():
    with pytest.raises(ModelError):
        model.Comparator(math.nan)


# SEARCH

def threshold(quadrature):
    """comp of an ideal loop whose quadrature lies at QUADRATURE codes"""
    return lambda code: code > quadrature


@pytest.mark.parametrize("quadrature, expected", [(23.4, 23), (23.6, 23), (40.0, 40), (1.2, 1), (61.7, 61)])
def test_search_ends_at_or_below_quadrature(quadrature, expected):
    result = model.search(threshold(quadrature))
    assert (result.code, result.done, result.attempts) == (expected, True, 1)
    assert result.clocks == model.N_START + model.BITS * (model.N_SETTLE + 2)
    assert result.time_us == pytest.approx(0.76)


@pytest.mark.parametrize("quadrature, rail", [(-3.0, 0), (70.0, 63)])
def test_search_past_the_range_halts(quadrature, rail):
    result = model.search(threshold(quadrature))
    assert (result.code, result.done, result.attempts) == (rail, False, 2)
    assert result.clocks == 2 * (model.N_START + model.BITS * (model.N_SETTLE + 2))


def test_search_reads_each_bit_once():
    asked = []
    model.search(lambda code: asked.append(code) or code > 20.5)
    assert asked == [32, 16, 24, 20, 22, 21]


def test_parameters_match_the_logic():
    text = (ROOT / "rtl/sar_cal.sv").read_text()
    assert int(re.search(r"N_START\s*=\s*(\d+)", text)[1]) == model.N_START
    assert int(re.search(r"N_SETTLE\s*=\s*(\d+)", text)[1]) == model.N_SETTLE
    assert re.search(r"MID_CODE\s*=\s*6'd(\d+)", text)[1] == str(model.MID_CODE)


# THE WHOLE PATH

def loop(offset_mv=0.0, trip_mv=0.0, skew_deg=0.0, unseen_deg=0.0, phi0_deg=0.0):
    # equal tanks at code 31.5 without round; 800 degrees per unit of d
    unit = 1e-5
    tanks = tanks_from_capacitance(0.040 - 31.5 * unit, 0.040 + 31.5 * unit, unit, unit, round_q=1.0)
    core = model.Core(tanks=model.Line(800.0, phi0_deg), pins=model.Line(800.0, phi0_deg + skew_deg), unseen=model.Line(0.0, unseen_deg))
    return model.Model(tanks, core, model.Detector(6.0, offset_mv), model.Comparator(trip_mv))


def test_step_and_sign():
    ideal = loop()
    # a code step moves d by about -2 unit / (2 C) = -2.5e-4, so 0.2 degree
    assert ideal.slope_deg() == pytest.approx(-0.2, rel=0.01)
    assert ideal.pin_error_deg(0) > 0 > ideal.pin_error_deg(63)
    assert ideal.pin_error_deg(31) > 0 > ideal.pin_error_deg(32)


def test_ideal_loop_ends_within_half_a_step():
    outcome = model.calibrate(loop())
    assert outcome.calibration.code in (31, 32)
    assert outcome.err_after_abs_deg <= 0.11
    assert outcome.err_before_abs_deg == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("offset_mv, trip_mv", [(3.0, 0.0), (0.0, -3.0), (-3.0, 0.0), (0.0, 3.0)])
def test_offsets_move_the_result_by_their_phase(offset_mv, trip_mv):
    # 3 mV at 6 mV per degree is half a degree, so the search stops 2.5 steps off
    outcome = model.calibrate(loop(offset_mv=offset_mv, trip_mv=trip_mv))
    expected = -(offset_mv - trip_mv) / 6.0
    assert outcome.err_after_deg == pytest.approx(expected, abs=0.11)


@pytest.mark.parametrize("unseen", [0.4, -0.4])
def test_unseen_shift_stays_after_trim(unseen):
    outcome = model.calibrate(loop(unseen_deg=unseen))
    assert outcome.err_after_deg == pytest.approx(unseen, abs=0.11)


@pytest.mark.parametrize("skew", [2.0, -2.0])
def test_skew_is_trimmed_out(skew):
    before = model.calibrate(loop(skew_deg=skew))
    assert before.err_before_deg == pytest.approx(skew - 0.1, abs=0.02)
    assert before.err_after_abs_deg <= 0.11


def test_error_beyond_the_range_halts():
    outcome = model.calibrate(loop(phi0_deg=9.0))
    assert not outcome.calibration.done
    assert outcome.calibration.code == 63
    assert outcome.err_after_deg == pytest.approx(9.0 - 0.2 * 31.5, abs=0.05)


# MAGNITUDES

def test_negative_errors_print_as_magnitudes():
    outcome = model.calibrate(loop(offset_mv=6.0))
    assert outcome.err_after_deg < 0
    assert outcome.err_after_abs_deg == pytest.approx(-outcome.err_after_deg)
    assert model.calibrate(loop(phi0_deg=-2.0)).err_before_abs_deg == pytest.approx(2.1, abs=0.02)


@pytest.mark.parametrize("model_slope, transistor_slope, expected", [(-0.15, -0.30, 50.0), (-0.60, -0.30, 100.0), (-0.33, -0.30, 10.0), (-0.27, -0.30, 10.0)])
def test_slope_error_is_a_magnitude(model_slope, transistor_slope, expected):
    from kokvane import modelcheck
    assert modelcheck.slope_error_pct(model_slope, transistor_slope) == pytest.approx(expected)


def test_slope_error_without_transistor_slope_fails():
    from kokvane import cal, modelcheck
    with pytest.raises(cal.ReadingError):
        modelcheck.slope_error_pct(-0.3, 0.0)

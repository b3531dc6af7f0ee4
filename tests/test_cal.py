import math

import numpy as np
import pytest

from kokvane import band, cal, model, settle
from test_phase import ngspice_times, write_wrdata

CORE_NAMES = ["v(tank_ip)", "v(tank_in)", "v(tank_qp)", "v(tank_qn)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
DETECTOR_NAMES = ["v(xdut.det_p)", "v(xdut.det_n)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]


def tank_log(states=cal.TANK_STATES, extra="", index=1, shift_hz=0.0):
    lines = ["some ngspice chatter", "f_i = 5.0e9"]
    for state in states:
        lines.append(f"cal_tank {index} {state} {5.0e9 + 1e6 * state + shift_hz:.6E} {4.99e9 - 1e6 * state + shift_hz:.6E}")
    return "\n".join(lines) + "\n" + extra


# LOG LINES

def test_tank_lines_read():
    resonances = cal.tank_resonances(tank_log())
    assert set(resonances) == set(cal.TANK_STATES)
    assert resonances[16].f_i_ghz == pytest.approx(5.016)
    assert resonances[16].f_q_ghz == pytest.approx(4.974)
    tanks = cal.tanks(resonances)
    assert tanks.bits == (resonances[8], resonances[16], resonances[32])
    assert tanks.mixed == resonances[cal.MIXED_STATE]


def test_missing_tank_state_fails():
    with pytest.raises(cal.ReadingError, match="200"):
        cal.tank_resonances(tank_log([state for state in cal.TANK_STATES if state != 200]))


def test_garbled_tank_line_fails():
    with pytest.raises(cal.ReadingError, match="garbled"):
        cal.tank_resonances(tank_log(extra="cal_tank 1 4 5.0E+09 nan-ish\n"))
    with pytest.raises(cal.ReadingError, match="garbled"):
        cal.tank_resonances(tank_log(extra="cal_tank 4 5.0E+09 5.0E+09\n"))


def test_tank_state_read_twice_fails():
    with pytest.raises(cal.ReadingError, match="twice"):
        cal.tank_resonances(tank_log(extra="cal_tank 1 8 5.0E+09 5.0E+09\n"))


def test_negative_resonance_fails():
    with pytest.raises(cal.ReadingError):
        cal.tank_resonances(tank_log().replace("cal_tank 1 8 ", "cal_tank 1 8 -"))


@pytest.mark.parametrize("first, second", [(0.0, 40e6), (40e6, 0.0)])
def test_tank_lines_kept_apart_by_level(first, second):
    log = tank_log(index=1, shift_hz=first) + tank_log(index=2, shift_hz=second)
    assert cal.tank_resonances(log, 1)[0].f_i_ghz == pytest.approx(5.0 + first * 1e-9)
    assert cal.tank_resonances(log, 2)[0].f_i_ghz == pytest.approx(5.0 + second * 1e-9)
    with pytest.raises(cal.ReadingError, match="level 3"):
        cal.tank_resonances(log, 3)


def test_levels_read_in_order():
    assert cal.levels_read("x\ncal_level 1 0.2843\ny\ncal_level 2 0.4512\n") == [0.2843, 0.4512]
    assert cal.levels_read("nothing here\n") == []
    with pytest.raises(cal.ReadingError, match="out-of-order"):
        cal.levels_read("cal_level 2 0.45\ncal_level 1 0.28\n")
    with pytest.raises(cal.ReadingError, match="garbled"):
        cal.levels_read("cal_level 1 vtune\n")


def test_block_deck_lists_the_levels(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cal.inc").write_text('.include cal_rig.inc\n')
    deck = cal.block_deck(tmp_path, (0.2843, 0.45))
    assert deck.startswith(".param tune_v=0.2843\n.control\nset cal_levels = ( 0.2843 0.4500 )\n.endc\n")
    assert f'.include "{tmp_path / "benches" / "cal_rig.inc"}"' in deck
    with pytest.raises(cal.ReadingError, match="at least one"):
        cal.block_deck(tmp_path, ())


def test_core_frequency_by_level():
    log = "cal_core_hz 1 4.78123E+09\ncal_core_hz 2 5.00512E+09\n"
    assert cal.core_frequency_ghz(log, 1) == pytest.approx(4.78123)
    assert cal.core_frequency_ghz(log, 2) == pytest.approx(5.00512)
    with pytest.raises(cal.ReadingError, match="level 3"):
        cal.core_frequency_ghz(log, 3)
    with pytest.raises(cal.ReadingError, match="2 times"):
        cal.core_frequency_ghz(log + "cal_core_hz 2 5.0E+09\n", 2)


@pytest.mark.parametrize("low_hz, high_hz, stale", [("4.79E+09", "4.96E+09", None), ("4.74E+09", "4.99E+09", "4.8 GHz"),
                                                    ("4.79E+09", "5.05E+09", "5.0 GHz")])
def test_check_band(low_hz, high_hz, stale):
    edges = (band.Edge(4.8, 0.28, 4.8), band.Edge(5.0, 0.45, 5.0))
    log = f"cal_core_hz 1 {low_hz}\ncal_core_hz 2 {high_hz}\n"
    if stale is None:
        assert cal.check_band(log, edges)
    else:
        with pytest.raises(cal.ReadingError, match=stale):
            cal.check_band(log, edges)


def test_logged_value():
    assert cal.logged_value("x\ncal_trip_mv -0.4375\n", "cal_trip_mv") == pytest.approx(-0.4375)
    with pytest.raises(cal.ReadingError, match="0 times"):
        cal.logged_value("x\n", "cal_trip_mv")
    with pytest.raises(cal.ReadingError, match="not a number"):
        cal.logged_value("cal_trip_mv abc\n", "cal_trip_mv")


# CORE RUN

def core_file(path, tank_lag, pin_lag, pin_offset_q=0.0, stop=4.5e-9, freq=5.1e9):
    time = np.append(ngspice_times(stop), stop)
    angle = 2 * math.pi * freq * time
    columns = []
    for lag, common, amplitude, offset in ((tank_lag, 1.5, 0.7, 0.0), (pin_lag, 0.9, 0.5, pin_offset_q)):
        v_i = amplitude * np.sin(angle)
        v_q = amplitude * np.sin(angle - math.radians(lag)) + offset
        columns += [common + v_i / 2, common - v_i / 2, common + v_q / 2, common - v_q / 2]
    return write_wrdata(path, time, columns, CORE_NAMES)


@pytest.mark.parametrize("tank_lag, pin_lag", [(93.0, 91.5), (88.5, 89.7)])
def test_core_run_known_phases(tmp_path, tank_lag, pin_lag):
    run = cal.core_run(core_file(tmp_path / "core.txt", tank_lag, pin_lag), detune=-0.003)
    assert run.detune == -0.003
    assert run.tank_err_deg == pytest.approx(tank_lag - 90, abs=0.03)
    assert run.out_err_deg == pytest.approx(pin_lag - 90, abs=0.03)
    assert run.unseen_deg == pytest.approx(0.0, abs=0.03)


def test_core_run_offset_is_unseen(tmp_path):
    # 4.36 mV on a 0.5 V sine moves its rising crossing asin(4.36 / 500), half a degree, early
    run = cal.core_run(core_file(tmp_path / "core.txt", 90.0, 90.0, pin_offset_q=4.36e-3), detune=0.0)
    assert run.unseen_deg == pytest.approx(-0.5, abs=0.03)


@pytest.mark.parametrize("tank_lag", [30.0, 150.0])
def test_core_run_wrong_locking_fails(tmp_path, tank_lag):
    with pytest.raises(cal.ReadingError, match="sequence"):
        cal.core_run(core_file(tmp_path / "core.txt", tank_lag, 90.0), detune=0.0)


def test_core_run_truncated_fails(tmp_path):
    with pytest.raises(cal.ReadingError, match="ends at"):
        cal.core_run(core_file(tmp_path / "core.txt", 90.0, 90.0, stop=4e-9), detune=0.0)


def test_core_run_missing_node_fails(tmp_path):
    path = core_file(tmp_path / "core.txt", 90.0, 90.0)
    path.write_text(path.read_text().replace("v(out_qp)", "v(out_xx)", 1))
    with pytest.raises(cal.ReadingError, match="out_qp"):
        cal.core_run(path, detune=0.0)


# DETECTOR

def two_pole(time, steps, slow=6e-9, fast=0.6e-9):
    """det_p - det_n of a two-pole low-pass whose input steps to each (start, level) in turn"""
    output = np.zeros_like(time)
    previous = 0.0
    for start, level in steps:
        elapsed = np.clip(time - start, 0.0, None)
        response = 1 - (slow * np.exp(-elapsed / slow) - fast * np.exp(-elapsed / fast)) / (slow - fast)
        output += (level - previous) * np.where(time >= start, response, 0.0)
        previous = level
    return output


def detector_file(path, offset_mv, gain_mv_deg, lags=(90.0, 92.0), freq=5.2e9, stop=11e-9, ripple_mv=3.0):
    time = np.append(ngspice_times(stop), stop)
    angle = 2 * math.pi * freq * time
    lag = np.where(time < 5.6e-9, lags[0], lags[1])
    levels = [(0.2e-9, offset_mv + gain_mv_deg * (lags[0] - 90)), (5.6e-9, offset_mv + gain_mv_deg * (lags[1] - 90))]
    difference = 1e-3 * (two_pole(time, levels) + ripple_mv * np.sin(2 * angle))
    v_i = 0.45 * np.sin(angle)
    v_q = 0.45 * np.sin(angle - np.radians(lag))
    columns = [0.6 + difference / 2, 0.6 - difference / 2, 0.8 + v_i / 2, 0.8 - v_i / 2, 0.8 + v_q / 2, 0.8 - v_q / 2]
    return write_wrdata(path, time, columns, DETECTOR_NAMES)


@pytest.mark.parametrize("offset_mv, gain", [(1.3, 5.5), (-2.1, 6.4), (0.0, 4.0)])
def test_detector_known_offset_and_gain(tmp_path, offset_mv, gain):
    found = cal.detector(detector_file(tmp_path / "det.txt", offset_mv, gain))
    assert found.offset_mv == pytest.approx(offset_mv, abs=0.05)
    assert found.gain_mv_deg == pytest.approx(gain, rel=0.02)


def test_detector_lags_in_the_other_order(tmp_path):
    # the second segment below the first gives the same gain
    found = cal.detector(detector_file(tmp_path / "det.txt", 0.8, 5.0, lags=(92.0, 90.0)))
    assert found.offset_mv == pytest.approx(0.8, abs=0.05)
    assert found.gain_mv_deg == pytest.approx(5.0, rel=0.02)


def test_detector_wrong_sense_fails(tmp_path):
    with pytest.raises(cal.ReadingError, match="positive"):
        cal.detector(detector_file(tmp_path / "det.txt", 0.5, -5.0))


def test_detector_truncated_fails(tmp_path):
    with pytest.raises(cal.ReadingError, match="ends at"):
        cal.detector(detector_file(tmp_path / "det.txt", 0.5, 5.0, stop=10e-9))


def test_detector_lag_that_never_moved_fails(tmp_path):
    with pytest.raises(cal.ReadingError, match="moved by"):
        cal.detector(detector_file(tmp_path / "det.txt", 0.5, 5.0, lags=(90.0, 90.0)))


# SETTLING

def test_settled_levels_known():
    time = np.linspace(0, 14e-9, 3000)
    signal = two_pole(time, [(0.0, -3.0), (7e-9, 9.0)], slow=5e-9, fast=0.4e-9)
    levels, slow, fast = settle.settled_levels(time, signal, [(1e-9, 7e-9), (8e-9, 14e-9)])
    assert levels[0] == pytest.approx(-3.0, abs=0.03)
    assert levels[1] == pytest.approx(9.0, abs=0.03)
    assert slow == pytest.approx(5e-9, rel=0.1)


def test_settled_levels_pole_beyond_the_range_fails():
    time = np.linspace(0, 14e-9, 3000)
    signal = two_pole(time, [(0.0, -3.0), (7e-9, 9.0)], slow=300e-9, fast=0.4e-9)
    with pytest.raises(settle.SettleError, match="end of the range"):
        settle.settled_levels(time, signal, [(1e-9, 7e-9), (8e-9, 14e-9)])


def test_period_mean_removes_ripple():
    time = np.linspace(0, 4e-9, 4001)
    smooth_time, smooth = settle.period_mean(time, 1.0 + np.sin(2 * np.pi * 5e9 * time), 0.2e-9)
    assert np.max(np.abs(smooth - 1.0)) < 1e-3
    assert smooth_time[0] == pytest.approx(0.1e-9)


def test_settle_too_short_fails():
    with pytest.raises(settle.SettleError):
        settle.period_mean(np.linspace(0, 0.3e-9, 50), np.zeros(50), 0.2e-9)
    with pytest.raises(settle.SettleError):
        settle.settled_levels(np.linspace(0, 1e-9, 5), np.zeros(5), [(0.0, 1e-9)])


# THE MODEL FROM A RUN FOLDER

def test_read_models(tmp_path):
    core_file(tmp_path / "cal_core_i_1.txt", 88.0, 88.3)
    core_file(tmp_path / "cal_core_q_1.txt", 92.0, 92.5)
    core_file(tmp_path / "cal_core_i_2.txt", 87.0, 87.5)
    core_file(tmp_path / "cal_core_q_2.txt", 93.0, 93.5)
    detector_file(tmp_path / "cal_detector.txt", 1.0, 6.0)
    log = tank_log(index=1) + tank_log(index=2, shift_hz=30e6, extra="cal_trip_mv 0.25\n")
    first, second = cal.read_models(tmp_path, log, 2)
    # tank log: state 200 and 300 sit at d = 2 (f_i - f_q) / (f_i + f_q)
    d_i = 2 * (5.2 - 4.79) / 9.99
    d_q = 2 * (5.3 - 4.69) / 9.99
    assert first.core.tanks.slope_deg == pytest.approx(-4.0 / (d_i - d_q), rel=0.01)
    assert first.core.pins.slope_deg == pytest.approx(-4.2 / (d_i - d_q), rel=0.01)
    skew = first.core.pins.at(d_i) - first.core.tanks.at(d_i)
    assert skew == pytest.approx(0.3, abs=0.03)
    assert second.core.tanks.slope_deg == pytest.approx(-6.0 / (d_i - d_q), rel=0.02)
    assert second.tanks.base.f_i_ghz == pytest.approx(5.03)
    for calibrated in (first, second):
        assert calibrated.comparator.trip_mv == pytest.approx(0.25)
        assert calibrated.detector.offset_mv == pytest.approx(1.0, abs=0.05)
        assert isinstance(model.calibrate(calibrated), model.Outcome)
    with pytest.raises(cal.ReadingError, match="level 3"):
        cal.read_models(tmp_path, log, 3)


def line_model(offset_deg, slope_deg=-0.3):
    """A model whose pin error is offset_deg + slope_deg (code - 32), with the tanks' detune
    taken as linear in the code."""
    base = model.Resonance(5.0, 5.0)
    unit = 1e-4
    bits = tuple(model.Resonance(5.0 * (1 - unit * (1 << bit) / 2), 5.0 * (1 + unit * (1 << bit) / 2)) for bit in (3, 4, 5))
    mixed = model.Resonance(5.0 * (1 - unit * 7 / 2), 5.0 * (1 + unit * 8 / 2))
    tanks = model.Tanks(base=base, bits=bits, mixed=mixed)
    d_mid = tanks.detune(32)
    k = slope_deg / (tanks.detune(33) - d_mid)
    line = model.Line(k, offset_deg - k * d_mid)
    core = model.Core(tanks=line, pins=line, unseen=model.Line(0.0, 0.0))
    return model.Model(tanks, core, model.Detector(5.0, 0.0), model.Comparator(0.0))


@pytest.mark.parametrize("low_offset, high_offset", [(2.1, -0.9), (-0.9, 2.1)])
def test_calibrate_band_worst_of_edges(low_offset, high_offset):
    low, high = line_model(low_offset), line_model(high_offset)
    result = cal.calibrate_band((low, high))
    assert [outcome.calibration.code for outcome in result.outcomes] == [
        model.calibrate(low).calibration.code, model.calibrate(high).calibration.code]
    assert result.err_before_deg == pytest.approx(2.1, abs=1e-6)
    assert result.err_after_deg == pytest.approx(max(abs(o.err_after_deg) for o in result.outcomes))
    # each code held at the other edge: 3 degrees apart, less what the search took
    low_code, high_code = (outcome.calibration.code for outcome in result.outcomes)
    assert result.held_other_deg[0] == pytest.approx(high.pin_error_deg(low_code))
    assert result.held_other_deg[1] == pytest.approx(low.pin_error_deg(high_code))
    assert result.err_held_other_deg == pytest.approx(max(abs(error) for error in result.held_other_deg))
    assert result.err_held_other_deg > 2.5


def test_trip_at_the_range_end_fails():
    with pytest.raises(cal.ReadingError, match="end of the bisection"):
        cal.comparator("cal_trip_mv -2.42188\n")

import math

import pytest

from ngspice_case import SpiceFailure, figure, output, run


# I/Q SEQUENCE

@pytest.mark.parametrize("lag", [50.0, 90.0, 130.0])
def test_sequence_accepts_quadrature_band(tmp_path, lag):
    values = run("sequence.sp", tmp_path, {".param lag": f".param lag={lag}"})
    assert figure(values, "lag_deg") == pytest.approx(lag, abs=0.5)


@pytest.mark.parametrize("lag", [0.0, 40.0, 140.0, 180.0, 270.0, -45.0])
def test_sequence_rejects_outside_band(tmp_path, lag):
    # 270 is Q leading I by 90 degrees, the swapped sequence
    with pytest.raises(SpiceFailure, match="I/Q sequence wrong"):
        run("sequence.sp", tmp_path, {".param lag": f".param lag={lag}"})


def test_sequence_flat_q_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("sequence.sp", tmp_path, {"vqp tank_qp": "vqp tank_qp 0 dc 1.5", "vqn tank_qn": "vqn tank_qn 0 dc 1.5"})


def test_sequence_missing_node_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("sequence.sp", tmp_path, {"vqn tank_qn": "", "rqn tank_qn": ""})


# WORST OF A LIST

@pytest.mark.parametrize("entries, largest, smallest", [
    ("3 -1 7 2", 7.0, -1.0),
    ("7 2 3 -1", 7.0, -1.0),
    ("-1 3 2 7", 7.0, -1.0),
    ("0.25", 0.25, 0.25),
])
def test_list_extremes(tmp_path, entries, largest, smallest):
    values = run("list_extremes.sp", tmp_path, {"set values": f"set values = ( {entries} )"})
    assert figure(values, "list_max") == largest
    assert figure(values, "list_min") == smallest
    assert figure(values, "list_count") == len(entries.split())


@pytest.mark.parametrize("entries", ["", "1 two 3"])
def test_list_empty_or_garbled_fails(tmp_path, entries):
    with pytest.raises(SpiceFailure):
        run("list_extremes.sp", tmp_path, {"set values": f"set values = ( {entries} )"})


# START-UP TIME

@pytest.mark.parametrize("ramps", ["10n 4n 6n", "4n 6n 10n", "6n 10n 4n"])
def test_t90_worst_of_runs(tmp_path, ramps):
    # 90% of a 10 ns ramp is 9 ns; a 5 GHz sinewave reaches it within a period
    values = run("startup_t90.sp", tmp_path, {"foreach rise": f"foreach rise {ramps}"})
    assert figure(values, "t90_ns") == pytest.approx(9.1, abs=0.15)


def test_t90_still_growing_fails(tmp_path):
    # an 18 ns ramp still grows in the final window from 17 to 20 ns
    with pytest.raises(SpiceFailure, match="still grows"):
        run("startup_t90.sp", tmp_path, {"foreach rise": "foreach rise 4n 18n"})


def test_t90_without_growth_fails(tmp_path):
    # an envelope that never rises leaves no crossing of 90%
    with pytest.raises(SpiceFailure):
        run("startup_t90.sp", tmp_path, {"venv envelope": "venv envelope 0 dc 0"})


def test_t90_without_enable_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("startup_t90.sp", tmp_path, {"ven en": "ven en 0 dc 0"})


# DECISION

def decision(tmp_path, low, high, **extra):
    replace = {"set case_low": f"set case_low = ( {low} )", "set case_high": f"set case_high = ( {high} )"}
    return run("decision.sp", tmp_path, replace | extra)


@pytest.mark.parametrize("low, high, margin", [
    ("3m 0 0 0", "-7m 1.2 0 0", 3.0),
    ("7m 0 0 0", "-3m 1.2 0 0", 3.0),
])
def test_decision_margin_is_smaller_side(tmp_path, low, high, margin):
    values = decision(tmp_path, low, high)
    assert figure(values, "right") == 1
    assert figure(values, "margin_mv") == pytest.approx(margin, abs=0.01)
    assert figure(values, "comp_idle_ok") == 1
    assert values["det_cm_v"] == pytest.approx([0.5] * 2, abs=1e-6)


def test_decision_wrong_sign(tmp_path):
    # detector pointing away from quadrature below it, comp high there
    values = decision(tmp_path, "-3m 1.2 0 0", "-7m 1.2 0 0")
    assert figure(values, "right") == 0
    assert figure(values, "margin_mv") == pytest.approx(-3.0, abs=0.01)


def test_decision_comp_low_above_quadrature(tmp_path):
    values = decision(tmp_path, "3m 0 0 0", "-7m 0.2 0 0")
    assert figure(values, "right") == 0


@pytest.mark.parametrize("low_idle, high_idle, ok", [
    ("0", "1.15", 1),
    ("0.6", "0", 0),
    ("0", "0.6", 0),
    ("0.13", "0", 0),
    ("1.07", "1.2", 0),
])
def test_comp_idle(tmp_path, low_idle, high_idle, ok):
    values = decision(tmp_path, f"3m 0 {low_idle} {low_idle}", f"-7m 1.2 {high_idle} {high_idle}")
    assert figure(values, "comp_idle_ok") == ok
    # meas and print both write comp_idle_v, once for each run
    idle = sorted(set(values["comp_idle_v"]))
    assert idle == pytest.approx(sorted({float(low_idle), float(high_idle)}), abs=1e-3)


@pytest.mark.parametrize("early", ["0.6", "1.2"])
def test_comp_idle_early_midrail(tmp_path, early):
    # mid-rail from the operating point, or at the other rail, for 25 ns, then low until the strobe
    values = decision(tmp_path, f"3m 0 0 {early}", "-7m 1.2 0 0")
    assert figure(values, "comp_idle_ok") == 0
    assert values["comp_idle_v"] == pytest.approx([0.0] * 4, abs=1e-6)


def test_decision_missing_detector_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        decision(tmp_path, "3m 0 0 0", "-7m 1.2 0 0", **{"vdetn xdut.det_n": "", "rdetn xdut.det_n": ""})


# LOOP GAIN

@pytest.mark.parametrize("gains, picked, lowest, highest", [
    ("3.3 4.0 4.8", 4.8, 3.3, 4.8),   # 1.1 above the minimum against 1.04 below the maximum
    ("4.8 4.0 3.3", 4.8, 3.3, 4.8),
    ("3.1 4.0 4.5", 3.1, 3.1, 4.5),   # 1.03 against 1.11
    ("4.5 3.1", 3.1, 3.1, 4.5),
    ("2.0 4.0", 2.0, 2.0, 4.0),
    ("6.0 3.5", 6.0, 3.5, 6.0),
])
def test_loopgain_pick(tmp_path, gains, picked, lowest, highest):
    values = run("loopgain.sp", tmp_path, {"foreach gain": f"foreach gain {gains}"})
    assert figure(values, "gm_r") == pytest.approx(picked, rel=2e-3)
    assert figure(values, "gm_r_lowest") == pytest.approx(lowest, rel=2e-3)
    assert figure(values, "gm_r_highest") == pytest.approx(highest, rel=2e-3)


def test_loopgain_open_tank_fails(tmp_path):
    # no inductor, so the admittance's imaginary part never crosses zero
    with pytest.raises(SpiceFailure):
        run("loopgain.sp", tmp_path, {"l_tank": "l_tank tank_ip tank_in 2"})


# DETECTOR COMMON MODE

def test_common_mode_at_operating_point(tmp_path):
    values = run("common_mode.sp", tmp_path)
    assert figure(values, "common_mode_v") == pytest.approx(0.49, abs=1e-4)


def test_common_mode_missing_side_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("common_mode.sp", tmp_path, {"vcm_n cm_n": "", "rcm_n cm_n": ""})


# SUPPLY RAMP

@pytest.mark.parametrize("rise", [4, 2])
def test_supply_ramp_follows_each_source(tmp_path, rise):
    values = run("supply_ramp.sp", tmp_path, {"set rise": f"set rise = {rise}"})
    assert figure(values, "vddo_start") == pytest.approx(0.0, abs=1e-6)
    assert figure(values, "vddo_mid") == pytest.approx(0.75, abs=1e-3)
    assert figure(values, "vddo_end") == pytest.approx(1.5, abs=1e-3)
    assert figure(values, "vdd_mid") == pytest.approx(0.6, abs=1e-3)
    # 100 uA into 1 kOhm, so half of 0.1 V at mid-ramp
    assert figure(values, "ibias_mid") == pytest.approx(0.05, abs=1e-4)
    assert figure(values, "ibias_end") == pytest.approx(0.1, abs=1e-4)
    assert figure(values, "code5_mid") == pytest.approx(0.6, abs=1e-3)
    assert figure(values, "code4_end") == pytest.approx(0.0, abs=1e-6)
    assert figure(values, "round_end") == pytest.approx(1.2, abs=1e-3)


def test_supply_ramp_missing_source_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("supply_ramp.sp", tmp_path, {"v_round round": "", "r_round round": ""})


# START TIME AFTER THE RAMP

@pytest.mark.parametrize("vdd, vddo, rise, wait, en_at", [
    # vddo enters its range later (1.425/1.5 against 1.14/1.26 of the ramp): 1 + 19 + 15 ns
    (1.26, 1.5, 20, 15, 35.0e-9),
    # vdd enters later (1.14/1.2 against 1.425/1.575): 1 + 19 + 15 ns
    (1.2, 1.575, 20, 15, 35.0e-9),
    # both at their lower ends: in range only at the ramp's end, 1 + 10 + 4 ns
    (1.14, 1.425, 10, 4, 15.0e-9),
    # both high: 1 + 20*1.14/1.26 + 50 ns
    (1.26, 1.575, 20, 50, (51 + 20 * 1.14 / 1.26) * 1e-9),
])
def test_start_time_after_later_supply(tmp_path, vdd, vddo, rise, wait, en_at):
    replace = {"v_vdd vdd": f"v_vdd vdd 0 {vdd}", "v_vddo vddo": f"v_vddo vddo 0 {vddo}",
               "set rise": f"set rise = {rise}", "set wait_ns": f"set wait_ns = {wait}"}
    values = run("start_time.sp", tmp_path, replace)
    assert figure(values, "en_at") == pytest.approx(en_at, rel=1e-6)


@pytest.mark.parametrize("vdd, vddo", [(1.1, 1.5), (1.2, 1.4)])
def test_start_time_supply_below_range_fails(tmp_path, vdd, vddo):
    with pytest.raises(SpiceFailure):
        run("start_time.sp", tmp_path, {"v_vdd vdd": f"v_vdd vdd 0 {vdd}", "v_vddo vddo": f"v_vddo vddo 0 {vddo}"})


def test_start_time_missing_supply_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run("start_time.sp", tmp_path, {"v_vddo vddo": "", "r_vddo vddo": ""})


# SETTLED FREQUENCY

@pytest.mark.parametrize("early, late", [(5.0, 5.0003), (5.0003, 5.0), (5.0, 4.9996), (4.9996, 5.0)])
def test_settled_frequency_reads_second_run(tmp_path, early, late):
    values = run("settled_frequency.sp", tmp_path, {".param f_early": f".param f_early={early}e9 f_late={late}e9"})
    assert figure(values, "freq_early_ghz") == pytest.approx(early, abs=5e-6)
    assert figure(values, "freq_ghz") == pytest.approx(late, abs=5e-6)
    assert figure(values, "drift_mhz") == pytest.approx(1e3*(late - early), abs=0.01)


@pytest.mark.parametrize("early, late", [(5.0, 5.0006), (5.0006, 5.0)])
def test_settled_frequency_still_moving_fails(tmp_path, early, late):
    with pytest.raises(SpiceFailure, match="not settled"):
        run("settled_frequency.sp", tmp_path, {".param f_early": f".param f_early={early}e9 f_late={late}e9"})


def test_settled_frequency_too_few_periods_fails(tmp_path):
    # the 51st rise after 3.05 ns comes at 13.2 ns
    with pytest.raises(SpiceFailure):
        run("settled_frequency.sp", tmp_path, {"tran 0.5p": "tran 0.5p 13n 0 0.5p"})


# BAND EDGE SEARCH

def band_edge_v(target, f_low, span, knee):
    return 0.1 - knee * math.log(1 - (target - f_low) * (1 - math.exp(-1 / knee)) / span)


def band_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith(("band_point", "band_edge"))]


@pytest.mark.parametrize("f_low, span, knee", [(4.6, 0.5, 0.15), (4.75, 0.3, 0.4), (4.52, 0.49, 0.08), (4.7, 0.4, 5.0)])
def test_band_search_finds_known_edges(tmp_path, f_low, span, knee):
    text = output("band_search.sp", tmp_path, {"let f_low": f"let f_low = {f_low}", "let span": f"let span = {span}",
                                               "let knee": f"let knee = {knee}"})
    edges = [line for line in band_lines(text) if line[0] == "band_edge"]
    assert [float(line[1]) for line in edges] == [4.8, 5.0]
    for line in edges:
        target, vtune, freq = (float(value) for value in line[1:])
        assert abs(freq - target) < 0.5e-3
        # within 0.5 MHz of the target, vtune is as close as the curve's slope allows
        slope = span * math.exp(-(vtune - 0.1) / knee) / knee / (1 - math.exp(-1 / knee))
        assert vtune == pytest.approx(band_edge_v(target, f_low, span, knee), abs=0.5e-3 / slope + 1e-5)
    points = [line for line in band_lines(text) if line[0] == "band_point"]
    assert [float(line[1]) for line in points[:2]] == [0.1, 1.1]
    assert len(points) <= 2 + 2 * 12


def test_band_search_second_edge_starts_from_first_readings(tmp_path):
    # a straight line: the first falsi step lands on the 4.8 GHz edge, and the 5.0 GHz edge then needs
    # one reading more, since its bracket already holds the 4.8 GHz reading and the end at 1.1 V
    text = output("band_search.sp", tmp_path, {"let knee": "let knee = 1e6"})
    points = [line for line in band_lines(text) if line[0] == "band_point"]
    assert len(points) == 4
    assert float(points[2][1]) == pytest.approx(0.5, abs=1e-4)
    assert float(points[3][1]) == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("f_low, span", [(4.81, 0.4), (4.5, 0.45)])
def test_band_search_edge_outside_range_fails(tmp_path, f_low, span):
    with pytest.raises(SpiceFailure, match="not inside"):
        output("band_search.sp", tmp_path, {"let f_low": f"let f_low = {f_low}", "let span": f"let span = {span}"})


def test_band_search_without_a_hit_fails(tmp_path):
    # the frequency jumps from 4.79 to 4.81 GHz at 0.3 V, so no vtune is within 0.5 MHz of 4.8
    jump = "let f = 4.79 + 0.1 * ($next_v - 0.3) + ($next_v gt 0.3) * (0.02 + 0.2 * ($next_v - 0.3))"
    with pytest.raises(SpiceFailure, match="after 12 readings"):
        output("band_search.sp", tmp_path, {"let f =": jump})

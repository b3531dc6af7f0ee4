import math
import struct

import numpy as np
import pytest

from kokvane import cal, modelcheck, plots
from ngspice_case import SpiceFailure, output
from test_cal import core_file, detector_file, tank_log
from test_phase import ngspice_times, write_wrdata

TUNE_LINES = ["tune_curve 0.1 4.65", "tune_curve 0.35 4.8", "tune_curve 0.6 4.9", "tune_curve 0.85 5.05",
              "tune_curve 1.1 5.16"]


# TUNING CURVE

def test_frequency_case_deck(tmp_path):
    # each point runs at 4.5 GHz plus 1 GHz a volt, printed out of order
    vtune, freq = plots.read_tune_log(output("tune_curve.sp", tmp_path), "case")
    assert list(vtune) == pytest.approx(plots.TUNE_POINTS)
    assert list(freq) == pytest.approx([4.5 + point for point in plots.TUNE_POINTS], abs=1e-3)


def test_frequency_too_few_periods_fails(tmp_path):
    # 51 rises at 4.6 GHz from 3 ns need more than 14 ns
    with pytest.raises(SpiceFailure):
        output("tune_curve.sp", tmp_path, {"tran 1p": "  tran 1p 13n 0 1p"})


@pytest.mark.parametrize("lines", [TUNE_LINES, TUNE_LINES[::-1]])
def test_tune_lines_sorted_by_vtune(lines):
    vtune, freq = plots.read_tune_log("Circuit: chatter\n" + "\n".join(lines) + "\nlag_deg = 90.1\n")
    assert list(vtune) == pytest.approx([0.1, 0.35, 0.6, 0.85, 1.1])
    assert list(freq) == pytest.approx([4.65, 4.8, 4.9, 5.05, 5.16])


@pytest.mark.parametrize("lines, message", [
    (TUNE_LINES[:4], "missing"),
    (TUNE_LINES + ["tune_curve 0.2 4.7"], "unexpected"),
    (TUNE_LINES + ["tune_curve 0.6 4.9"], "twice"),
    (TUNE_LINES[:4] + ["tune_curve 1.1"], "garbled"),
    (TUNE_LINES[:4] + ["tune_curve 1.1 nan"], "garbled"),
    (TUNE_LINES[:4] + ["tune_curve 1.1 -5.16"], "frequency"),
    ([], "missing"),
])
def test_tune_lines_bad(lines, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_tune_log("\n".join(lines) + "\n")


def test_tuning_curves_missing_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "tune_curve" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(TUNE_LINES) + "\n")
    assert list(plots.tuning_curves(tmp_path, ("tt",))) == ["tt"]
    with pytest.raises(plots.PlotError, match="slow"):
        plots.tuning_curves(tmp_path)


# CORE SOURCE

@pytest.mark.parametrize("text, source", [
    ("* The cells of bench agree\n* qvco_core, extracted by the project\n* qvco_core\n.subckt qvco_core a b\n", "extracted core"),
    ("* qvco_core, extracted by Magic\n.subckt qvco_core a b\n", "extracted core"),
    ("* The cells of bench agree\n* coil\n.subckt coil p n ct\n.ends\n.SUBCKT qvco_core a b\n", "schematic core"),
])
def test_core_source(tmp_path, text, source):
    (tmp_path / "cells.spice").write_text(text)
    assert plots.core_source(tmp_path) == source


def test_core_source_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.core_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* coil\n.subckt coil p n ct\n.subckt qvco_core_test a\n")
    with pytest.raises(plots.PlotError, match="no qvco_core"):
        plots.core_source(tmp_path)


# START-UP ENVELOPE

PERIOD = 0.2e-9
EN_MID = 1.025e-9


def stepped_wave(amplitudes, start=0.5e-9, period=PERIOD):
    """A sinewave from start whose amplitude is held for one period at a time."""
    time = ngspice_times(start + len(amplitudes) * period + 0.1e-9)
    cycle = np.floor((time - start) / period).astype(int)
    amplitude = np.where((cycle >= 0) & (cycle < len(amplitudes)), np.array(amplitudes)[np.clip(cycle, 0, len(amplitudes) - 1)], 0.0)
    return time, amplitude * np.sin(2 * math.pi * (time - start) / period)


@pytest.mark.parametrize("amplitudes", [[0.1, 0.5, 0.3, 0.7], [0.7, 0.3, 0.5, 0.1]])
def test_cycle_peaks_known(amplitudes):
    time, signal = stepped_wave(amplitudes)
    times, peaks = plots.cycle_peaks(time, signal, 0.5e-9, PERIOD)
    assert list(peaks) == pytest.approx(amplitudes, abs=1e-3)
    assert list(times) == pytest.approx([0.5e-9 + (k + 0.25) * PERIOD for k in range(4)], abs=4e-12)


def test_cycle_peaks_bad_input_fails():
    time, signal = stepped_wave([0.2, 0.4])
    with pytest.raises(plots.PlotError, match="period"):
        plots.cycle_peaks(time, signal, 0.5e-9, 0.0)
    with pytest.raises(plots.PlotError, match="no whole period"):
        plots.cycle_peaks(time, signal, time[-1] - 0.1e-9, PERIOD)
    coarse = np.arange(0, 2e-9, 0.07e-9)
    with pytest.raises(plots.PlotError, match="samples in the cycle"):
        plots.cycle_peaks(coarse, np.sin(coarse / 1e-10), 0.0, PERIOD)


def startup_wave(envelope, stop=20e-9, freq=5e9, en_top=1.2):
    """tank_ip, tank_in and en of a start-up whose differential peak follows envelope(t - en's midpoint)."""
    time = np.append(ngspice_times(stop), stop)
    en = np.interp(time, [0, 1e-9, 1.05e-9, stop], [0, 0, en_top, en_top])
    after = np.clip(time - EN_MID, 0.0, None)
    vi = envelope(after) * np.sin(2 * math.pi * freq * after)
    return time, vi, en


def write_startup(path, envelope, **options):
    time, vi, en = startup_wave(envelope, **options)
    return write_wrdata(path, time, [1.5 + vi / 2, 1.5 - vi / 2, en], ["v(tank_ip)", "v(tank_in)", "v(en)"])


def growing(tau):
    return lambda t: 0.6 * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_startup_known_t90(tmp_path, tau):
    # 90% of the final peak at tau ln 10, and the first peak at or past it within a period
    startup = plots.read_startup(write_startup(tmp_path / "startup_wave.txt", growing(tau)))
    assert startup.enable_s == pytest.approx(EN_MID, abs=2e-12)
    assert startup.final_v == pytest.approx(0.6, rel=1e-3)
    assert tau * math.log(10) <= startup.t90_s <= tau * math.log(10) + PERIOD
    assert startup.peaks_v[0] < 0.1 * startup.final_v
    assert startup.times_s[-1] > 19.5e-9


@pytest.mark.parametrize("rising, t90_ns", [(True, 16.6 - 1.025), (False, math.log(10))])
def test_startup_final_peak_is_the_highest(tmp_path, rising, t90_ns):
    # From 15 to 19 ns the envelope runs straight from 0.5 to 0.6 V, or from 0.6 to 0.5 V, and then
    # holds, so 90% of the final peak is reached on the ramp at 16.6 ns or on the rise before it.
    knee = 15e-9 - EN_MID
    first, last = (0.5, 0.6) if rising else (0.6, 0.5)

    def envelope(t):
        ramp = np.clip((t - knee) / 4e-9, 0.0, 1.0)
        return np.where(t < knee, first * (1 - np.exp(-t / 1e-9)), first + (last - first) * ramp)

    startup = plots.read_startup(write_startup(tmp_path / "startup_wave.txt", envelope))
    assert startup.final_v == pytest.approx(0.6, abs=3e-3)
    assert 1e9 * startup.t90_s == pytest.approx(t90_ns, abs=0.25)


def test_startup_without_enable_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="en never rises"):
        plots.read_startup(write_startup(tmp_path / "startup_wave.txt", growing(1e-9), en_top=0.0))


def test_startup_without_oscillation_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="full cycles"):
        plots.read_startup(write_startup(tmp_path / "startup_wave.txt", lambda t: 0.0 * t))


def test_startup_truncated_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ends at"):
        plots.read_startup(write_startup(tmp_path / "startup_wave.txt", growing(1e-9), stop=18e-9))


def test_startup_missing_or_garbled_fails(tmp_path):
    path = write_startup(tmp_path / "startup_wave.txt", growing(1e-9))
    text = path.read_text()
    path.write_text(text.replace("v(en)", "v(enable)", 1))
    with pytest.raises(plots.PlotError, match="node en"):
        plots.read_startup(path)
    lines = text.splitlines()
    path.write_text("\n".join(lines[:500] + [lines[500][:20]] + lines[501:]) + "\n")
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_startup(path)
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_startup(tmp_path / "absent.txt")


# CALIBRATION SAMPLES

def write_samples(root, samples):
    """samples: {folder name: command.log text}"""
    for name, text in samples.items():
        folder = root / "spec" / "cal" / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return root


def command_log(before, after):
    return f"k_deg = 802.8557\ncode = 25\ndone = 1\nerr_before_deg = {before}\nerr_after_deg = {after}\nt_cal_us = 0.760\n"


def full_samples():
    samples = {}
    for corner, offset in (("tt", 0.0), ("slow", 0.01), ("fast", 0.02)):
        for number, (before, after) in enumerate([(2.1583, 0.3787), (3.0354, 0.1646), (0.5, 0.9)], start=1):
            samples[f"{corner}_sample_{number}"] = command_log(before + offset, after + offset)
    return samples


def test_cal_errors_known(tmp_path):
    errors = plots.cal_errors(write_samples(tmp_path, full_samples()))
    assert list(errors) == ["tt", "slow", "fast"]
    assert errors["tt"]["err_after_deg"] == [0.3787, 0.1646, 0.9]
    assert errors["tt"]["err_before_deg"] == [2.1583, 3.0354, 0.5]
    assert errors["fast"]["err_after_deg"] == pytest.approx([0.3987, 0.1846, 0.92])


def test_cal_errors_in_sample_order(tmp_path):
    # sample 10 sorts after sample 2 by number, not by name
    samples = {"tt_sample_10": command_log(1.0, 0.10), "tt_sample_2": command_log(2.0, 0.02), "tt_sample_1": command_log(3.0, 0.01)}
    errors = plots.cal_errors(write_samples(tmp_path, samples), ("tt",))
    assert errors["tt"]["err_after_deg"] == [0.01, 0.02, 0.10]


def test_cal_errors_ignores_other_corners_only_when_asked(tmp_path):
    samples = {"tt_sample_1": command_log(1.0, 0.1), "slow_sample_1": command_log(2.0, 0.2)}
    assert list(plots.cal_errors(write_samples(tmp_path, samples), ("tt",))) == ["tt"]
    with pytest.raises(plots.PlotError, match="no samples at fast"):
        plots.cal_errors(tmp_path)


@pytest.mark.parametrize("text, message", [
    (command_log(1.0, 0.1).replace("err_after_deg", "err_later_deg"), "err_after_deg printed 0 times"),
    (command_log(1.0, 0.1).replace("err_before_deg = 1.0\n", ""), "err_before_deg printed 0 times"),
    (command_log(1.0, 0.1) + "err_after_deg = 0.2\n", "printed 2 times"),
    (command_log(1.0, "abc"), "not a number"),
    (command_log(1.0, ""), "not a number"),
    (None, "cannot read"),
])
def test_cal_errors_bad_log_fails(tmp_path, text, message):
    samples = full_samples()
    samples["slow_sample_2"] = text
    with pytest.raises(plots.PlotError, match=message):
        plots.cal_errors(write_samples(tmp_path, samples))


def test_cal_errors_stray_folder_fails(tmp_path):
    samples = full_samples()
    samples["tt"] = command_log(1.0, 0.1)
    with pytest.raises(plots.PlotError, match="not a sample"):
        plots.cal_errors(write_samples(tmp_path, samples))
    with pytest.raises(plots.PlotError, match="no cal runs"):
        plots.cal_errors(tmp_path / "elsewhere")


def test_cal_limit_from_the_locked_rows():
    assert plots.upper_limit("cal.err_after_deg") == 1.5


@pytest.mark.parametrize("rows", [
    "",
    '[[spec]]\nname = "a"\nfigure = "cal.err_after_deg"\nmin = 0.2\n',
    '[[spec]]\nname = "a"\nfigure = "cal.err_after_deg"\nmax = 1.5\n[[spec]]\nname = "b"\nfigure = "cal.err_after_deg"\nmax = 2\n',
    '[[spec]\nname = "a"\n',
])
def test_cal_limit_missing_or_garbled_fails(tmp_path, rows):
    (tmp_path / "limits.toml").write_text(rows)
    with pytest.raises(plots.PlotError):
        plots.upper_limit("cal.err_after_deg", tmp_path / "limits.toml")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.upper_limit("cal.err_after_deg", tmp_path / "absent.toml")


# HELD CODES

@pytest.mark.parametrize("pin_lag", [91.5, 88.2])
def test_held_error_known(tmp_path, pin_lag):
    path = core_file(tmp_path / "hold_24_low.txt", tank_lag=93.0, pin_lag=pin_lag, stop=5e-9)
    assert modelcheck.held_error_deg(path) == pytest.approx(pin_lag - 90.0, abs=0.03)


def test_held_errors_by_code(tmp_path):
    core_file(tmp_path / "hold_24_low.txt", 90.0, 91.0, stop=5e-9)
    core_file(tmp_path / "hold_40_low.txt", 90.0, 86.5, stop=5e-9)
    held = plots.held_errors(tmp_path, "low")
    assert list(held) == [24, 40]
    assert held[24] == pytest.approx(1.0, abs=0.03)
    assert held[40] == pytest.approx(-3.5, abs=0.03)


def test_held_error_missing_or_short_fails(tmp_path):
    core_file(tmp_path / "hold_24_low.txt", 90.0, 91.0, stop=5e-9)
    with pytest.raises(cal.ReadingError, match="hold_40_low"):
        plots.held_errors(tmp_path, "low")
    with pytest.raises(cal.ReadingError, match="ends at"):
        modelcheck.held_error_deg(core_file(tmp_path / "hold_40_low.txt", 90.0, 91.0, stop=4e-9))


def test_agree_model_without_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cal_blocks.log"):
        plots.agree_models(tmp_path)


# WHOLE SCRIPT

CELLS = "* The cells of bench x\n* qvco_core, extracted by the project\n.subckt qvco_core a b\n"


def signoff_folder(root):
    write_samples(root, full_samples())
    for folder in (root / "spec" / "cal").iterdir():
        (folder / "cells.spice").write_text(CELLS)
    agree = root / "spec" / "agree" / "tt"
    agree.mkdir(parents=True)
    for index, label in enumerate(("low", "high"), 1):
        core_file(agree / f"cal_core_i_{index}.txt", 88.0, 88.3)
        core_file(agree / f"cal_core_q_{index}.txt", 92.0, 92.5)
        core_file(agree / f"hold_24_{label}.txt", 90.0, 91.0, stop=5e-9)
        core_file(agree / f"hold_40_{label}.txt", 90.0, 86.5 + index, stop=5e-9)
    detector_file(agree / "cal_detector.txt", 1.0, 6.0)
    (agree / "cal_blocks.log").write_text(tank_log(index=1) + tank_log(index=2, shift_hz=20e6, extra="cal_trip_mv 0.25\n"))
    (agree / "cells.spice").write_text(CELLS)
    return root


def datasheet_folder(root):
    for corner, shift in (("tt", 0.0), ("slow", -0.1), ("fast", 0.1)):
        folder = root / "tune_curve" / "spec" / "tune_curve" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(f"tune_curve {point} {4.7 + 0.4 * point + shift}" for point in plots.TUNE_POINTS))
        (folder / "cells.spice").write_text(CELLS)
    folder = root / "startup_wave" / "spec" / "startup_wave" / "slow"
    folder.mkdir(parents=True)
    write_startup(folder / "startup_wave.txt", growing(2e-9))
    (folder / "cells.spice").write_text(CELLS)
    return root


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_all_plots_written(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    status = plots.main([str(signoff_folder(tmp_path / "signoff")), str(datasheet_folder(tmp_path / "datasheet")), str(out)])
    assert status == 0
    for name in plots.PLOTS:
        assert png_size(out / f"{name}.png") == (640, 400)


def test_missing_corner_fails_with_a_message(tmp_path, capsys):
    signoff = signoff_folder(tmp_path / "signoff")
    for folder in (signoff / "spec" / "cal").glob("fast_sample_*"):
        for file in folder.iterdir():
            file.unlink()
        folder.rmdir()
    status = plots.main([str(signoff), str(tmp_path), str(tmp_path), "--only", "cal_histogram"])
    assert status == 1
    assert "cal_histogram" in capsys.readouterr().err
    assert not (tmp_path / "cal_histogram.png").exists()

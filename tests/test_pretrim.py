import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kokvane import pretrim
from kokvane.phase import PhaseError
from test_phase import ngspice_times, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["v(tank_ip)", "v(tank_in)", "v(tank_qp)", "v(tank_qn)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]


def tanks_and_outputs(path, tank_lag, out_lag, stop=20e-9, freq=5e9, names=NAMES, offset_i=0.0, offset_q=0.0):
    time = ngspice_times(stop)
    phase = 2 * math.pi * freq * time
    columns = []
    for lag, common, amplitude, offsets in ((tank_lag, 1.5, 0.3, (0.0, 0.0)), (out_lag, 0.9, 0.25, (offset_i, offset_q))):
        v_i = amplitude * np.sin(phase) + offsets[0]
        v_q = amplitude * np.sin(phase - math.radians(lag)) + offsets[1]
        columns += [common + v_i / 2, common - v_i / 2, common + v_q / 2, common - v_q / 2]
    return write_wrdata(path, time, columns, names)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "kokvane.pretrim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# KNOWN ERRORS AND SKEW, BOTH SIGNS

@pytest.mark.parametrize("tank_lag, out_lag", [(91.0, 90.4), (89.2, 90.5), (88.0, 88.0)])
def test_known_errors_and_skew(tmp_path, tank_lag, out_lag):
    figures = pretrim.measure_file(tanks_and_outputs(tmp_path / "run.txt", tank_lag, out_lag), start=5e-9)
    assert figures["tank_err_deg"] == pytest.approx(tank_lag - 90.0, abs=0.03)
    assert figures["out_err_deg"] == pytest.approx(out_lag - 90.0, abs=0.03)
    assert figures["skew_deg"] == pytest.approx(out_lag - tank_lag, abs=0.03)
    assert figures["out_err_abs_deg"] == pytest.approx(abs(out_lag - 90.0), abs=0.03)
    # pure sines at the pins leave nothing the detector misses
    assert figures["unseen_abs_deg"] == pytest.approx(0.0, abs=0.02)


# OFFSET THE DETECTOR CANNOT SEE

@pytest.mark.parametrize("offset_i, offset_q, unseen", [(2.18e-3, 0.0, 0.5), (0.0, 2.18e-3, -0.5), (4.36e-3, 2.18e-3, 0.5)])
def test_pin_offset_moves_crossings(tmp_path, offset_i, offset_q, unseen):
    # a sine of 0.25 V with 2.18 mV on it crosses asin(2.18 / 250), half a degree, early
    path = tanks_and_outputs(tmp_path / "run.txt", 90.0, 90.0, offset_i=offset_i, offset_q=offset_q)
    figures = pretrim.measure_file(path, start=5e-9)
    assert figures["unseen_deg"] == pytest.approx(unseen, abs=0.03)
    assert figures["unseen_abs_deg"] == pytest.approx(abs(unseen), abs=0.03)
    # the crossings, not the fundamentals, set the output error
    assert figures["out_err_deg"] == pytest.approx(unseen, abs=0.03)


def test_negative_error_is_reported_as_magnitude(tmp_path):
    figures = pretrim.measure_file(tanks_and_outputs(tmp_path / "run.txt", 90.0, 88.5), start=5e-9)
    assert figures["out_err_deg"] == pytest.approx(-1.5, abs=0.03)
    assert figures["out_err_abs_deg"] == pytest.approx(1.5, abs=0.03)


# FAILURES

def test_missing_tank_nodes_fail(tmp_path):
    path = tanks_and_outputs(tmp_path / "run.txt", 90.0, 90.0, names=[name.replace("tank", "core") for name in NAMES])
    with pytest.raises(PhaseError, match="tank_ip"):
        pretrim.measure_file(path, start=5e-9)


def test_swapped_output_sequence_fails(tmp_path):
    with pytest.raises(PhaseError, match="swapped"):
        pretrim.measure_file(tanks_and_outputs(tmp_path / "run.txt", 90.0, 270.0), start=5e-9)


def test_command_prints_figures_and_fails_on_garbled_file(tmp_path):
    result = run_cli(tanks_and_outputs(tmp_path / "run.txt", 90.6, 90.1), "--start", "5e-9")
    assert result.returncode == 0, result.stderr
    assert "skew_deg = -0.5" in result.stdout
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(tank_ip)\n 0 1 2\n")
    result = run_cli(garbled, "--start", "0")
    assert result.returncode != 0 and result.stdout == ""

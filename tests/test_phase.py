import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kokvane.phase import PhaseError, measure_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# SYNTHETIC WRDATA

def ngspice_times(stop, seed=7):
    # Uneven steps between 0.4 and 3 ps, as a transient with breakpoints writes them.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 3e-12, int(stop / 0.4e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_wrdata(path, time, columns, names=None):
    names = names or ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
    lines = [" time " + " ".join(names)]
    for k, t in enumerate(time):
        lines.append(" " + " ".join(f"{value:.8e}" for value in [t] + [c[k] for c in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def quadrature(path, lag_deg=90.0, freq=5e9, amp_i=0.4, amp_q=0.4, stop=20e-9, shape=np.sin, names=None, offset_i=0.0):
    time = ngspice_times(stop)
    # envelope settles well before 5 ns
    envelope = 1.0 - np.exp(-time / 0.5e-9)
    phase = 2 * math.pi * freq * time
    peak = shape(np.array([math.pi / 2]))[0]
    v_i = amp_i * envelope * shape(phase) / peak + offset_i
    v_q = amp_q * envelope * shape(phase - math.radians(lag_deg)) / peak
    columns = [0.9 + v_i / 2, 0.9 - v_i / 2, 0.9 + v_q / 2, 0.9 - v_q / 2]
    return write_wrdata(path, time, columns, names)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "kokvane.phase", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# KNOWN SKEW

@pytest.mark.parametrize("lag, expected", [(93.0, 3.0), (87.5, -2.5), (90.0, 0.0)])
def test_known_skew(tmp_path, lag, expected):
    result = measure_file(quadrature(tmp_path / "out.txt", lag_deg=lag), start=5e-9)
    assert result.phase_err_deg == pytest.approx(expected, abs=0.05)


def test_limited_waveform_keeps_phase(tmp_path):
    def limited(phase):
        return np.tanh(3 * np.sin(phase))

    result = measure_file(quadrature(tmp_path / "out.txt", lag_deg=93.0, shape=limited), start=5e-9)
    assert result.phase_err_deg == pytest.approx(3.0, abs=0.05)
    assert result.amp_i_mv == pytest.approx(400.0, rel=0.01)


def test_rising_edges_only(tmp_path):
    # An offset of a tenth of the amplitude moves the rising I crossing asin(0.1) earlier
    # and the falling one later, so a falling-edge reader gets the sign wrong.
    path = quadrature(tmp_path / "out.txt", lag_deg=90.0, amp_i=0.4, offset_i=0.04)
    result = measure_file(path, start=5e-9)
    assert result.phase_err_deg == pytest.approx(math.degrees(math.asin(0.1)), abs=0.05)
    assert result.amp_i_mv == pytest.approx(400.0, rel=0.005)


def test_ngspice_written_case():
    result = measure_file(CASES / "phase_ngspice_93.txt", start=0.0)
    assert result.phase_err_deg == pytest.approx(3.0, abs=0.05)
    assert result.freq_ghz == pytest.approx(5.0, rel=1e-3)
    assert result.amp_i_mv == pytest.approx(400.0, rel=0.005)
    assert result.amp_q_mv == pytest.approx(300.0, rel=0.005)


# FREQUENCY

@pytest.mark.parametrize("freq", [5.0e9, 4.8e9])
def test_frequency(tmp_path, freq):
    result = measure_file(quadrature(tmp_path / "out.txt", freq=freq), start=5e-9)
    assert result.freq_ghz == pytest.approx(freq / 1e9, rel=1e-3)
    assert result.cycles >= 50


# SEQUENCE

def test_inverted_q_is_swapped(tmp_path):
    path = quadrature(tmp_path / "out.txt", lag_deg=93.0)
    with pytest.raises(PhaseError, match="swapped"):
        measure_file(path, start=5e-9, nodes=("out_ip", "out_in", "out_qn", "out_qp"))


def test_q_leading_is_swapped(tmp_path):
    path = quadrature(tmp_path / "out.txt", lag_deg=-88.0)
    with pytest.raises(PhaseError, match="swapped"):
        measure_file(path, start=5e-9)


def test_i_and_q_exchanged_is_swapped(tmp_path):
    path = quadrature(tmp_path / "out.txt", lag_deg=91.0)
    with pytest.raises(PhaseError, match="swapped"):
        measure_file(path, start=5e-9, nodes=("out_qp", "out_qn", "out_ip", "out_in"))


# AMPLITUDE AND IMBALANCE

@pytest.mark.parametrize("amp_i, amp_q", [(0.40, 0.30), (0.30, 0.40)])
def test_unequal_amplitudes(tmp_path, amp_i, amp_q):
    result = measure_file(quadrature(tmp_path / "out.txt", amp_i=amp_i, amp_q=amp_q), start=5e-9)
    assert result.amp_i_mv == pytest.approx(1e3 * amp_i, rel=0.005)
    assert result.amp_q_mv == pytest.approx(1e3 * amp_q, rel=0.005)
    assert result.swing_min_mv == pytest.approx(300.0, rel=0.005)
    assert result.imbalance_db == pytest.approx(20 * math.log10(4 / 3), abs=0.01)


# BROKEN INPUT

def test_truncated_last_row(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")
    with pytest.raises(PhaseError, match="truncated"):
        measure_file(path, start=5e-9)


def test_truncated_early(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(PhaseError, match="full cycles"):
        measure_file(path, start=5e-9)


def test_header_only(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(out_ip) v(out_in) v(out_qp) v(out_qn)\n")
    with pytest.raises(PhaseError, match="data rows"):
        measure_file(path)


def test_single_row(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(out_ip) v(out_in) v(out_qp) v(out_qn)\n 0.0 0.9 0.9 0.9 0.9\n")
    with pytest.raises(PhaseError, match="too few"):
        measure_file(path)


def test_empty_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("")
    with pytest.raises(PhaseError, match="empty"):
        measure_file(path)


def test_missing_file(tmp_path):
    with pytest.raises(PhaseError, match="cannot read"):
        measure_file(tmp_path / "absent.txt")


def test_non_numeric_field(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[2] = "1.2e-0x"
    lines[500] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseError, match="non-numeric"):
        measure_file(path, start=5e-9)


def test_extra_column(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    lines[800] += " 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseError, match="fields"):
        measure_file(path, start=5e-9)


def test_time_goes_back(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    lines[900], lines[901] = lines[901], lines[900]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseError, match="time does not increase"):
        measure_file(path, start=5e-9)


def test_nan_value(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields[3] = "nan"
    lines[700] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseError, match="not finite"):
        measure_file(path, start=5e-9)


def test_no_header(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(PhaseError, match="header"):
        measure_file(path, start=5e-9)


def test_missing_node(tmp_path):
    names = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_q)"]
    path = quadrature(tmp_path / "out.txt", names=names)
    with pytest.raises(PhaseError, match="out_qn not found"):
        measure_file(path, start=5e-9)


def test_plain_node_names(tmp_path):
    names = ["out_ip", "out_in", "out_qp", "out_qn"]
    result = measure_file(quadrature(tmp_path / "out.txt", lag_deg=93.0, names=names), start=5e-9)
    assert result.phase_err_deg == pytest.approx(3.0, abs=0.05)


# CYCLE COUNT

def test_too_few_cycles(tmp_path):
    # 5 GHz from 12 ns to 20 ns is 40 cycles
    path = quadrature(tmp_path / "out.txt")
    with pytest.raises(PhaseError, match="need at least 50"):
        measure_file(path, start=12e-9)


def test_start_after_end(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    with pytest.raises(PhaseError, match="no samples"):
        measure_file(path, start=30e-9)


def test_min_cycles_is_honoured(tmp_path):
    path = quadrature(tmp_path / "out.txt")
    result = measure_file(path, start=12e-9, min_cycles=35)
    assert 35 <= result.cycles < 50


def test_no_oscillation(tmp_path):
    time = ngspice_times(20e-9)
    flat = np.full_like(time, 0.9)
    path = write_wrdata(tmp_path / "out.txt", time, [flat, flat, flat, flat])
    with pytest.raises(PhaseError, match="full cycles"):
        measure_file(path, start=5e-9)


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    path = quadrature(tmp_path / "out.txt", lag_deg=87.5, amp_i=0.35, amp_q=0.40)
    completed = run_cli(path, "--start", "5e-9")
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(figures) == ["freq_ghz", "phase_err_deg", "amp_i_mv", "amp_q_mv", "swing_min_mv", "imbalance_db"]
    assert float(figures["phase_err_deg"]) == pytest.approx(-2.5, abs=0.05)
    assert float(figures["freq_ghz"]) == pytest.approx(5.0, rel=1e-3)
    assert float(figures["swing_min_mv"]) == pytest.approx(350.0, rel=0.005)
    assert float(figures["imbalance_db"]) == pytest.approx(20 * math.log10(0.40 / 0.35), abs=0.01)


def test_cli_nodes_and_min_cycles(tmp_path):
    names = ["v(xdut.a)", "v(xdut.b)", "v(xdut.c)", "v(xdut.d)"]
    path = quadrature(tmp_path / "out.txt", lag_deg=93.0, names=names)
    completed = run_cli(path, "--start", "12e-9", "--nodes", "xdut.a", "xdut.b", "xdut.c", "xdut.d", "--min-cycles", "30")
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures["phase_err_deg"]) == pytest.approx(3.0, abs=0.05)


def test_cli_fails_on_swapped(tmp_path):
    path = quadrature(tmp_path / "out.txt", lag_deg=-90.0)
    completed = run_cli(path, "--start", "5e-9")
    assert completed.returncode != 0
    assert "swapped" in completed.stderr
    assert completed.stdout == ""


def test_cli_fails_on_missing_file(tmp_path):
    completed = run_cli(tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr

import math

import numpy as np
import pytest

from kokvane.crossing import CrossingError, measure_file

FREQ = 5e9


def write(path, time, columns, names=("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")):
    lines = [" time " + " ".join(names)]
    for k, t in enumerate(time):
        lines.append(" " + " ".join(f"{value:.9e}" for value in [t] + [c[k] for c in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def outputs(path, offset_i=0.0, offset_q=0.0, amp=0.4, third=0.0, stop=12e-9):
    # Uneven steps, as a transient writes them
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-12, 1.5e-12, int(stop / 0.3e-12)))))
    time = time[time <= stop]
    phase = 2 * math.pi * FREQ * time
    v_i = amp * np.sin(phase) + third * np.sin(3 * phase + 0.7) + offset_i
    v_q = amp * np.sin(phase - math.pi / 2) + third * np.sin(3 * (phase - math.pi / 2) + 0.7) + offset_q
    return write(path, time, [0.8 + v_i / 2, 0.8 - v_i / 2, 0.8 + v_q / 2, 0.8 - v_q / 2])


def test_offset_moves_rising_crossing_earlier(tmp_path):
    # A tenth of the amplitude puts the rising I crossing asin(0.1) = 5.74 degrees early.
    i, q = measure_file(outputs(tmp_path / "b.txt", offset_i=0.04), FREQ)
    assert i.offset_mv == pytest.approx(40.0, abs=0.2)
    assert i.amp_mv == pytest.approx(400.0, rel=0.003)
    assert i.shift_deg == pytest.approx(-5.739, abs=0.03)
    assert i.estimate_deg == pytest.approx(-5.739, abs=0.01)
    assert q.shift_deg == pytest.approx(0.0, abs=0.03)


@pytest.mark.parametrize("offset_i, offset_q", [(0.01, -0.005), (-0.005, 0.01)])
def test_difference_in_both_orders(tmp_path, offset_i, offset_q):
    i, q = measure_file(outputs(tmp_path / "b.txt", offset_i=offset_i, offset_q=offset_q), FREQ)
    expected = math.degrees(math.asin(offset_i / 0.4) - math.asin(offset_q / 0.4))
    assert q.shift_deg - i.shift_deg == pytest.approx(expected, abs=0.03)


def test_common_harmonic_cancels_between_i_and_q(tmp_path):
    i, q = measure_file(outputs(tmp_path / "b.txt", third=0.05), FREQ)
    assert abs(i.shift_deg) > 1.0
    assert q.shift_deg - i.shift_deg == pytest.approx(0.0, abs=0.03)


def test_wrong_frequency_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not match"):
        measure_file(outputs(tmp_path / "b.txt"), 2.5e9)


def test_truncated_file_fails(tmp_path):
    path = outputs(tmp_path / "b.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    with pytest.raises(CrossingError, match="truncated"):
        measure_file(path, FREQ)


def test_short_window_fails(tmp_path):
    with pytest.raises(CrossingError, match="full cycles"):
        measure_file(outputs(tmp_path / "b.txt", stop=2e-9), FREQ)


def test_missing_node_fails(tmp_path):
    path = outputs(tmp_path / "b.txt")
    with pytest.raises(CrossingError, match="not found"):
        measure_file(path, FREQ, nodes=("i_p", "i_n", "q_p", "q_n"))

import numpy as np
import pytest

from kokvane.detoffset import OffsetError, measure


def det_file(path, difference, stop=55e-9, ripple=0.0):
    time = np.linspace(0.0, stop, 2000)
    det_p = 0.5 + difference / 2 + ripple * np.sin(2 * np.pi * 10e9 * time)
    det_n = np.full_like(time, 0.5 - difference / 2)
    lines = [" time v(det_p) v(det_n)"]
    lines += [f" {t:.9e} {p:.9e} {n:.9e}" for t, p, n in zip(time, det_p, det_n)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_offset_and_gain(tmp_path):
    # 1.5 mV at quadrature and 13.5 mV two degrees off: 6 mV/deg and 0.25 degree.
    offset_mv, gain, offset_deg = measure(
        det_file(tmp_path / "a.txt", 1.5e-3, ripple=2e-3), det_file(tmp_path / "b.txt", 13.5e-3), 50.5e-9, 54.9e-9
    )
    assert offset_mv == pytest.approx(1.5, abs=0.02)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert offset_deg == pytest.approx(0.25, abs=0.005)


def test_negative_offset_keeps_sign(tmp_path):
    offset_mv, gain, offset_deg = measure(
        det_file(tmp_path / "a.txt", -2e-3), det_file(tmp_path / "b.txt", 8e-3), 50.5e-9, 54.9e-9
    )
    assert offset_mv == pytest.approx(-2.0, abs=0.01)
    assert offset_deg == pytest.approx(-0.4, abs=0.005)


def test_swapped_files_fail(tmp_path):
    with pytest.raises(OffsetError, match="must rise"):
        measure(det_file(tmp_path / "a.txt", 13.5e-3), det_file(tmp_path / "b.txt", 1.5e-3), 50.5e-9, 54.9e-9)


def test_short_run_fails(tmp_path):
    with pytest.raises(OffsetError, match="window"):
        measure(det_file(tmp_path / "a.txt", 1e-3, stop=40e-9), det_file(tmp_path / "b.txt", 9e-3), 50.5e-9, 54.9e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OffsetError, match="cannot read"):
        measure(tmp_path / "none.txt", det_file(tmp_path / "b.txt", 9e-3), 50.5e-9, 54.9e-9)

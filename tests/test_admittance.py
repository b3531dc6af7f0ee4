import numpy as np
import pytest

from kokvane.admittance import AdmittanceError, lowest_conductance, low_peak


def z_file(path, conductance, capacitance=100e-15, dip=None):
    # A parallel G and C, with an optional narrow dip of the conductance at one frequency
    frequency = np.logspace(7, np.log10(30e9), 300)
    g = np.full_like(frequency, conductance)
    if dip is not None:
        depth, at = dip
        g = g - depth * np.exp(-((np.log(frequency / at)) ** 2) / 0.01)
    impedance = 1.0 / (g + 2j * np.pi * frequency * capacitance)
    lines = [" frequency z_re z_im"]
    lines += [f" {f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_conductance(tmp_path):
    g, f, _ = lowest_conductance([z_file(tmp_path / "a.txt", 4e-3, dip=(3e-3, 1.1e9))])
    assert g == pytest.approx(1e-3, rel=0.06)
    assert f == pytest.approx(1.1e9, rel=0.05)


def test_negative_conductance_is_reported(tmp_path):
    g, _, _ = lowest_conductance([z_file(tmp_path / "a.txt", 2e-3, dip=(3e-3, 2e9))])
    assert g == pytest.approx(-1e-3, rel=0.06)


def test_worst_file_in_both_orders(tmp_path):
    good = z_file(tmp_path / "good.txt", 4e-3)
    bad = z_file(tmp_path / "bad.txt", 4e-3, dip=(3.5e-3, 3e9))
    for order in ([good, bad], [bad, good]):
        g, _, path = lowest_conductance(order)
        assert path == bad
        assert g == pytest.approx(0.5e-3, rel=0.05)


def test_low_peak(tmp_path):
    # 1/(G - dip) = 1 kOhm at 1.1 GHz, where the 100 fF is far smaller
    magnitude, at = low_peak(z_file(tmp_path / "a.txt", 4e-3, capacitance=10e-15, dip=(3e-3, 1.1e9)))
    assert at == pytest.approx(1.1e9, rel=0.05)
    assert magnitude == pytest.approx(1000.0, rel=0.05)


def test_garbled_file_fails(tmp_path):
    path = z_file(tmp_path / "a.txt", 4e-3)
    text = path.read_text().splitlines()
    text[50] = " 1.0e9 abc 2.0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(AdmittanceError, match="non-numeric"):
        lowest_conductance([path])


def test_missing_column_fails(tmp_path):
    path = z_file(tmp_path / "a.txt", 4e-3)
    path.write_text(path.read_text().replace("z_im", "y_im", 1))
    with pytest.raises(AdmittanceError, match="z_im not found"):
        lowest_conductance([path])

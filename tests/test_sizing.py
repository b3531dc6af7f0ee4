import math

import numpy as np
import pytest

from kokvane import sizing
from kokvane.sizing import SizingError


# DEVICE GEOMETRY

def test_diffusion_follows_kit_rule():
    # 10 um in four fingers of 2.5 um, z1 0.34 um and z2 0.38 um
    assert sizing.diffusion(10.0, 4) == "as=2.65p ad=1.9p ps=17.12u pd=11.52u"


def test_ic_targets_cover_range():
    single = sizing.ic_targets(1)
    quad = sizing.ic_targets(4)
    assert single[0] == pytest.approx(50e-6)
    assert single[-1] == pytest.approx(5e-3, rel=0.01)
    assert quad[-1] == pytest.approx(12.6e-3, rel=0.01)
    assert np.all(np.diff(np.log10(quad)) == pytest.approx(0.1))


# FT EXTRACTION

def single_pole(ft, beta):
    frequency = 1e7 * 10 ** (np.arange(101) / 20)
    return frequency, np.abs(beta / (1 + 1j * frequency * beta / ft))


@pytest.mark.parametrize("ft, beta", [(300e9, 800.0), (15e9, 500.0)])
def test_spot_ft_known_answer(ft, beta):
    frequency, h21 = single_pole(ft, beta)
    assert sizing.spot_ft(frequency, h21) == pytest.approx(ft, rel=0.005)


def test_spot_ft_never_crossing_fails():
    frequency, h21 = single_pole(300e9, 800.0)
    with pytest.raises(SizingError, match="cross"):
        sizing.spot_ft(frequency[:40], h21[:40])


def test_spot_ft_low_beta_fails():
    frequency, h21 = single_pole(300e9, 20.0)
    with pytest.raises(SizingError, match="cross"):
        sizing.spot_ft(frequency, h21)


# TABLE FILES

def test_csv_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    sizing.write_csv(path, [sizing.BANNER, "# corner tt"], ["nx", "ic_ma"], [[4, 0.875], [4, 1.25]])
    text = path.read_text()
    assert text.startswith(sizing.BANNER)
    table = sizing.load_csv(path)
    assert list(table["ic_ma"]) == [0.875, 1.25]


@pytest.mark.parametrize("body", ["", "# only a comment\n", "a,b\n1,2,3\n", "a,b\n1,x\n"])
def test_broken_table_fails(tmp_path, body):
    path = tmp_path / "table.csv"
    path.write_text(body)
    with pytest.raises(SizingError):
        sizing.load_csv(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.digest(tmp_path)


def test_gm_id_interpolation():
    table = {
        "l_um": np.array([0.13, 0.13, 0.13, 0.25]),
        "vgs": np.array([0.5, 0.6, 0.7, 0.5]),
        "gm_id": np.array([20.0, 12.0, 8.0, 30.0]),
        "id_per_um": np.array([1e-6, 4e-6, 16e-6, 1e-7]),
        "ft_ghz": np.array([10.0, 20.0, 30.0, 1.0]),
        "vdsat": np.array([0.1, 0.2, 0.3, 0.1]),
    }
    pick = sizing.at_gm_id(table, 0.13, 10.0)
    assert pick["vgs"] == pytest.approx(0.65)
    assert pick["ft_ghz"] == pytest.approx(25.0)
    assert pick["id_per_um"] == pytest.approx(8e-6)
    with pytest.raises(SizingError):
        sizing.at_gm_id(table, 0.13, 25.0)

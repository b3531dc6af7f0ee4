import re
from pathlib import Path

import pytest

from kokvane import lvstress

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = """
.subckt leaf a b vss
xm1 a b mid vss sg13_lv_nmos w=1u l=0.13u
xm2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
xh a b vss vss sg13_hv_nmos w=1u l=0.45u
.ends leaf
.subckt top p n vss
xone p n vss leaf
xtwo n p vss leaf
.ends top
"""


def devices(tmp_path, text=BLOCKS, nodes=("out_p", "out_n", "0")):
    (tmp_path / "blocks.sp").write_text(text)
    return lvstress.thin_oxide_devices(lvstress.read_subcircuits(tmp_path), "top", "xdut", list(nodes))


def test_finds_thin_oxide_devices_with_hierarchical_nodes(tmp_path):
    found = dict(devices(tmp_path))
    assert sorted(found) == ["xdut.xone.xm1", "xdut.xone.xm2", "xdut.xtwo.xm1", "xdut.xtwo.xm2"]
    assert found["xdut.xone.xm1"] == ["out_p", "out_n", "xdut.xone.mid", "0"]
    assert found["xdut.xtwo.xm1"] == ["out_n", "out_p", "xdut.xtwo.mid", "0"]


def test_pairs_are_distinct_and_skip_shorted_terminals(tmp_path):
    pairs = [pair for pair, _ in lvstress.terminal_pairs(devices(tmp_path))]
    assert len(pairs) == len(set(pairs))
    assert all(first != second for first, second in pairs)
    # xm2 has source and bulk both on vss, so it adds three pairs, not six
    assert ("0", "xdut.xone.mid") in pairs and ("0", "0") not in pairs


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError, match="no .subckt"):
        devices(tmp_path, BLOCKS.replace("xone p n vss leaf", "xone p n vss absent"))


def test_wrong_port_count_fails(tmp_path):
    with pytest.raises(ValueError, match="ports"):
        devices(tmp_path, nodes=("out_p", "out_n"))


def test_three_terminal_thin_oxide_device_fails(tmp_path):
    with pytest.raises(ValueError, match="terminals"):
        devices(tmp_path, BLOCKS.replace("xm2 mid b vss vss sg13_lv_nmos", "xm2 mid b vss sg13_lv_nmos"))


def test_finds_hbts(tmp_path):
    text = BLOCKS.replace("xh a b vss vss", "xq a b mid vss npn13G2 Nx=4\nxh a b vss vss")
    (tmp_path / "blocks.sp").write_text(text)
    found = dict(lvstress.hbt_devices(lvstress.read_subcircuits(tmp_path), "top", "xdut", ["out_p", "out_n", "0"]))
    assert found == {"xdut.xone.xq": ["out_p", "out_n", "xdut.xone.mid", "0"], "xdut.xtwo.xq": ["out_n", "out_p", "xdut.xtwo.mid", "0"]}


def test_committed_includes_are_current(tmp_path):
    window = lvstress.window_of(ROOT / "benches" / "lv_measure.inc")
    assert lvstress.window_of(ROOT / "benches" / "hbt_measure.inc") == window
    assert lvstress.window_of(ROOT / "benches" / "lv_peak_long.inc") == window
    lvstress.generate(ROOT, tmp_path, *window)
    for name in ("lv_save.inc", "lv_measure.inc", "hbt_measure.inc", "lv_peak_long.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_ramp_start_runs_end_with_long_window():
    """The ramp bench's start runs end where lv_peak_long.inc's window ends, and its check on en's
    time uses the same end, so no part of a run goes unread."""
    _, _, long_stop = lvstress.window_of(ROOT / "benches" / "lv_peak_long.inc")
    deck = (ROOT / "benches" / "ramp.sp").read_text()
    assert re.findall(r"^  tran 10p (\S+) 0 20p$", deck, re.M) == [long_stop]
    ends = re.findall(r"^  if en_at \+ 20e-9 > (\S+)$", deck, re.M)
    assert len(ends) == 1 and float(ends[0]) == pytest.approx(lvstress.seconds(long_stop))

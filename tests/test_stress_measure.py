import re
from pathlib import Path

import pytest

from kokvane import lvstress
from ngspice_case import ROOT, SpiceFailure, figure, run

BENCHES = ROOT / "benches"


def read_includes(folder):
    """Pairs {index: nodes} and HBTs {index: (collector, base, emitter)} as the includes define them."""
    pairs, hbts = {}, {}
    for index, first, second in re.findall(r"let lv_(\d+) = abs\((\S+) - (\S+)\)", (folder / "lv_measure.inc").read_text()):
        pairs[int(index)] = tuple(node[2:-1] for node in (first, second) if node != "0")
    text = (folder / "hbt_measure.inc").read_text()
    for index, collector, emitter in re.findall(r"let vce_(\d+) = v\((\S+)\) - v\((\S+)\)", text):
        base = re.search(rf"let vbc_{index} = v\((\S+)\) - v\({re.escape(collector)}\)", text)[1]
        hbts[int(index)] = (collector, base, emitter)
    return pairs, hbts


def saved_nodes(folder):
    return re.findall(r"v\(([^)]+)\)", (folder / "lv_save.inc").read_text())


def first_pair(pairs, node):
    return min(index for index, nodes in pairs.items() if node in nodes)


def triangle(top, at, half=0.5e-9):
    return f"pwl(0 0 {at - half:.4g} 0 {at:.4g} {top} {at + half:.4g} 0 100n 0)"


def write_sources(path, nodes, driven, missing=()):
    lines = []
    for number, node in enumerate(nodes):
        if node in missing:
            continue
        wave = driven.get(node, "dc 0")
        lines += [f"v_{number} {node} 0 {wave}", f"r_{number} {node} 0 1k"]
    path.write_text("\n".join(lines) + "\n")


def lv_case(folder, worst_last):
    """Two nodes peak in the window, 1.0 V and 0.6 V, one early and one late in the pair list,
    and a 2 V spike before the window must be ignored."""
    pairs, _ = read_includes(folder)
    start, stop = (lvstress.seconds(word) for word in lvstress.window_of(folder / "lv_measure.inc")[:2])
    firsts = {}
    for index in sorted(pairs):
        for node in pairs[index]:
            firsts.setdefault(node, index)
    early = min(firsts, key=firsts.get)
    late = max(firsts, key=firsts.get)
    outside = sorted(set(firsts) - {early, late})[0]
    worst, other = (late, early) if worst_last else (early, late)
    middle = 0.5 * (start + stop)
    driven = {worst: triangle(1.0, middle), other: triangle(0.6, middle + 2e-9), outside: triangle(2.0, 0.5 * start, 0.25 * start)}
    return driven, firsts[worst]


def hbt_case(folder, worst_last):
    """Collectors peak at 0.9 to 1.3 V at separate times with the emitters at 0 V, so each vce peaks
    at its collector's peak and each forward vbc at its base's peak."""
    _, hbts = read_includes(folder)
    order = sorted(hbts)
    tops = [1.3, 1.1, 0.9, 0.8] if not worst_last else [0.8, 0.9, 1.1, 1.3]
    driven = {}
    for number, index in enumerate(order):
        driven[hbts[index][0]] = triangle(tops[number % 4], 10e-9 + 3e-9 * number)
    vce = {index: driven_top(tops, order, index) for index in order}
    collector_top = {hbts[index][0]: tops[number % 4] for number, index in enumerate(order)}
    vbc = {index: collector_top.get(hbts[index][1], 0.0) for index in order}
    return driven, vce, vbc


def driven_top(tops, order, index):
    return tops[order.index(index) % 4]


def run_stress(tmp_path, driven, folder=BENCHES, missing=()):
    write_sources(tmp_path / "sources.inc", saved_nodes(folder), driven, missing)
    replace = {}
    if folder != BENCHES:
        replace = {".include ../../benches/lv_measure.inc": f".include {folder}/lv_measure.inc",
                   ".include ../../benches/hbt_measure.inc": f".include {folder}/hbt_measure.inc"}
    return run("stress.sp", tmp_path, replace=replace)


# THIN-OXIDE PAIRS

@pytest.mark.parametrize("worst_last", [False, True])
def test_lv_peak_over_committed_pairs(tmp_path, worst_last):
    driven, index = lv_case(BENCHES, worst_last)
    values = run_stress(tmp_path, driven)
    assert figure(values, "lv_vmax_v") == pytest.approx(1.0, abs=2e-3)
    assert figure(values, "lv_vmax_v_at") == index


def test_lv_missing_node_fails(tmp_path):
    driven, _ = lv_case(BENCHES, False)
    with pytest.raises(SpiceFailure):
        run_stress(tmp_path, driven, missing=sorted(driven)[:1])


# HBTS

@pytest.mark.parametrize("worst_last", [False, True])
def test_hbt_peaks_over_committed_devices(tmp_path, worst_last):
    driven, vce, vbc = hbt_case(BENCHES, worst_last)
    values = run_stress(tmp_path, driven)
    assert len(vce) == 4
    assert figure(values, "vce_peak_v") == pytest.approx(1.3, abs=2e-3)
    assert figure(values, "vce_peak_v_at") == max(vce, key=vce.get)
    assert figure(values, "vbc_fwd_v") == pytest.approx(max(vbc.values()), abs=2e-3)
    assert figure(values, "vbc_fwd_v_at") == max(vbc, key=vbc.get)


def test_hbt_missing_emitter_fails(tmp_path):
    driven, _, _ = hbt_case(BENCHES, False)
    _, hbts = read_includes(BENCHES)
    with pytest.raises(SpiceFailure):
        run_stress(tmp_path, driven, missing=[hbts[1][2]])


# GENERATED WINDOW

BLOCKS = """
.subckt kokvane tank_ip tank_in out_p vss
xq1 tank_ip tank_in emit vss npn13G2 Nx=4
xq2 tank_in tank_ip emit vss npn13G2 Nx=4
xm1 out_p tank_ip mid vss sg13_lv_nmos w=1u l=0.13u
xm2 mid tank_in vss vss sg13_lv_nmos w=1u l=0.13u
.ends kokvane
"""


def small_project(tmp_path):
    (tmp_path / "blocks").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    (tmp_path / "blocks" / "kokvane.sp").write_text(BLOCKS)
    (tmp_path / "benches" / "rig.inc").write_text("xdut tank_ip tank_in out_p 0 kokvane\n")
    return tmp_path


def test_window_from_arguments(tmp_path):
    project = small_project(tmp_path / "project")
    lvstress.generate(project, project / "benches", "20n", "30n")
    assert lvstress.window_of(project / "benches" / "lv_measure.inc") == ("20n", "30n", None)
    assert not (project / "benches" / "lv_peak_long.inc").exists()
    # 1.1 V inside the window on out_p, 2 V before it on mid and after it on tank_ip
    driven = {"out_p": triangle(1.1, 25e-9), "xdut.mid": triangle(2.0, 10e-9), "tank_ip": triangle(2.0, 40e-9)}
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    values = run_stress(run_folder, driven, folder=project / "benches")
    assert figure(values, "lv_vmax_v") == pytest.approx(1.1, abs=2e-3)
    assert figure(values, "vce_peak_v") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("late_worst", [True, False])
def test_long_window_reads_past_the_short_one(tmp_path, late_worst):
    """lv_peak_long.inc, after lv_measure.inc, reads the same pairs over the long window: a peak
    after the short window's stop counts, and so does the larger one inside it."""
    project = small_project(tmp_path / "project")
    lvstress.generate(project, project / "benches", "20n", "30n", "60n")
    assert lvstress.window_of(project / "benches" / "lv_peak_long.inc") == ("20n", "30n", "60n")
    late, early = (1.1, 0.9) if late_worst else (0.9, 1.1)
    # out_p peaks at 45 ns, between the two stops, and mid at 25 ns, inside both windows
    driven = {"out_p": triangle(late, 45e-9), "xdut.mid": triangle(early, 25e-9)}
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write_sources(run_folder / "sources.inc", saved_nodes(project / "benches"), driven)
    replace = {".include ../../benches/lv_measure.inc": f".include {project}/benches/lv_measure.inc",
               ".include ../../benches/hbt_measure.inc": f".include {project}/benches/lv_peak_long.inc",
               "print": "print lv_vmax_v"}
    values = run("stress.sp", run_folder, replace=replace)
    assert figure(values, "lv_vmax_v") == pytest.approx(1.1, abs=2e-3)
    # lv_measure.inc alone reads only the short window
    short_folder = tmp_path / "short"
    short_folder.mkdir()
    write_sources(short_folder / "sources.inc", saved_nodes(project / "benches"), driven)
    short = run("stress.sp", short_folder, replace={**replace, ".include ../../benches/hbt_measure.inc": ""})
    assert figure(short, "lv_vmax_v") == pytest.approx(early, abs=2e-3)


@pytest.mark.parametrize("start, stop", [("30n", "20n"), ("1x", "3n"), ("", "3n")])
def test_bad_window_fails(tmp_path, start, stop):
    project = small_project(tmp_path)
    with pytest.raises(ValueError):
        lvstress.generate(project, project / "benches", start, stop)


@pytest.mark.parametrize("long_stop", ["30n", "25n"])
def test_long_window_must_reach_past_stop(tmp_path, long_stop):
    project = small_project(tmp_path)
    with pytest.raises(ValueError):
        lvstress.generate(project, project / "benches", "20n", "30n", long_stop)


def test_main_needs_window(tmp_path):
    with pytest.raises(SystemExit):
        lvstress.main(["--root", str(small_project(tmp_path))])

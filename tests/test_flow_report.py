import re
from pathlib import Path

import pytest

from kokvane.flow_report import ReportError, figures, main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FINISH = CASES / "flow_finish.rpt"
ROUTE = CASES / "flow_route.log"
REPORT = CASES / "flow_report.log"


def edited(tmp_path, source, old, new):
    # every occurrence of old is replaced
    text = source.read_text()
    assert old in text, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def swap_paths(text, section):
    # the two paths of one report_checks section, in the other order
    head, rest = text.split(f"finish {section}\n", 1)
    body, tail = rest.split("\n\n\n\n", 1)
    rule, first, second = re.split(r"^(?=Startpoint:)", body, flags=re.MULTILINE)
    return f"{head}finish {section}\n{rule}{second.rstrip()}\n\n\n{first.rstrip()}\n\n\n\n{tail}"


def swap_power_corners(text):
    before, power = text.split("finish report_power\n", 1)
    head, slow, fast = re.split(r"^(?=Corner: )", power, flags=re.MULTILINE)
    return f"{before}finish report_power\n{head}{fast}{slow}"


# KNOWN ANSWERS

def test_known_figures():
    result = figures(FINISH, ROUTE, REPORT)
    assert result["setup"] == (pytest.approx(5.88), "slow")
    assert result["hold"] == (pytest.approx(0.13), "fast")
    assert result["power_w"]["slow"] == pytest.approx(1.80e-4)
    assert result["power_w"]["fast"] == pytest.approx(2.71e-4)
    assert result["power_corner"] == "fast"
    assert (result["drc"], result["antenna_nets"], result["antenna_pins"]) == (2, 1, 1)
    assert result["area_um2"] == pytest.approx(2751)


def test_printed_figures(capsys):
    assert main([str(FINISH), str(ROUTE), str(REPORT)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(printed["setup_slack_ns"]) == pytest.approx(5.88)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.13)
    assert int(printed["violations"]) == 3
    assert float(printed["logic_power_mw"]) == pytest.approx(0.271)
    assert float(printed["logic_current_ma"]) == pytest.approx(0.271 / 1.2, rel=1e-3)
    assert float(printed["logic_area_um2"]) == pytest.approx(2751)


def test_violated_slack_keeps_its_sign(tmp_path):
    finish = edited(tmp_path, FINISH, "0.13   slack (MET)", "-0.04   slack (VIOLATED)")
    assert figures(finish, ROUTE, REPORT)["hold"] == (pytest.approx(-0.04), "fast")


# BOTH ORDERS

@pytest.mark.parametrize("section", ["report_checks -path_delay max", "report_checks -path_delay min"])
def test_worst_path_in_either_order(tmp_path, section):
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text(swap_paths(FINISH.read_text(), section))
    first_start = FINISH.read_text().split(f"finish {section}\n", 1)[1].split("Endpoint:", 1)[0]
    assert swapped.read_text().split(f"finish {section}\n", 1)[1].split("Endpoint:", 1)[0] != first_start
    result = figures(swapped, ROUTE, REPORT)
    assert result["setup"] == (pytest.approx(5.88), "slow")
    assert result["hold"] == (pytest.approx(0.13), "fast")


def test_worst_hold_at_slow_corner(tmp_path):
    text = FINISH.read_text().replace("Path Type: min\nCorner: fast", "Path Type: min\nCorner: slow", 1)
    finish = tmp_path / "slow_hold.rpt"
    finish.write_text(text.replace("0.20   slack (MET)", "0.07   slack (MET)"))
    assert figures(finish, ROUTE, REPORT)["hold"] == (pytest.approx(0.07), "slow")


def test_power_corners_in_either_order(tmp_path):
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text(swap_power_corners(FINISH.read_text()))
    assert swapped.read_text().index("Corner: fast\nGroup") < swapped.read_text().index("Corner: slow\nGroup")
    result = figures(swapped, ROUTE, REPORT)
    assert result["power_w"] == {"slow": pytest.approx(1.80e-4), "fast": pytest.approx(2.71e-4)}
    assert result["power_corner"] == "fast"


def test_higher_power_at_slow(tmp_path):
    finish = edited(tmp_path, FINISH, "1.46e-07   1.80e-04 100.0%", "1.46e-07   3.90e-04 100.0%")
    result = figures(finish, ROUTE, REPORT)
    assert result["power_corner"] == "slow"
    assert result["power_w"]["slow"] == pytest.approx(3.90e-4)


# MISSING OR GARBLED INPUT

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        figures(tmp_path / "6_finish.rpt", ROUTE, REPORT)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("0.13   slack (MET)", "0.13   slack", "without its corner or slack"),
        ("5.88   slack (MET)", "5.88   slack (VIOLATED)", "marked VIOLATED"),
        ("Path Type: max\nCorner: slow", "Path Type: max\nCorner: typ", "corner typ"),
        ("Corner: fast\nGroup", "Group", "no power for corner fast"),
        ("Total                  1.49e-04", "Total                  n/a", "no Total line"),
        ("finish report_checks -path_delay min", "finish report_checks", "no section"),
    ],
)
def test_garbled_finish_fails(tmp_path, old, new, message):
    with pytest.raises(ReportError, match=re.escape(message)):
        figures(edited(tmp_path, FINISH, old, new), ROUTE, REPORT)


def test_empty_checks_section_fails(tmp_path):
    text = FINISH.read_text()
    start = text.index("Startpoint: enable_sync[1]$_DFF_PN0_\n            (rising edge-triggered flip-flop clocked by clk)\nEndpoint: trial")
    end = text.index("finish report_checks -path_delay max")
    finish = tmp_path / "empty.rpt"
    finish.write_text(text[:start] + "\n=====\n" + text[end:])
    with pytest.raises(ReportError, match="no hold path"):
        figures(finish, ROUTE, REPORT)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[INFO DRT-0198] Complete detail routing.", "", "did not complete"),
        ("Number of violations", "Violations", "no DRC count"),
        ("net violations.", "nets.", "no antenna net count"),
    ],
)
def test_garbled_route_log_fails(tmp_path, old, new, message):
    with pytest.raises(ReportError, match=message):
        figures(FINISH, edited(tmp_path, ROUTE, old, new), REPORT)


def test_missing_area_fails(tmp_path):
    with pytest.raises(ReportError, match="Design area"):
        figures(FINISH, ROUTE, edited(tmp_path, REPORT, "Design area 2751", "Design area unknown"))


def test_failure_exits_non_zero(tmp_path, capsys):
    assert main([str(tmp_path / "none.rpt"), str(ROUTE), str(REPORT)]) == 1
    assert "cannot read" in capsys.readouterr().err

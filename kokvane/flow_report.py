import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SUPPLY_V = 1.2

SECTION = re.compile(r"^finish (.+)$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def sections(text, path):
    found = {}
    heads = list(SECTION.finditer(text))
    for head, following in zip(heads, heads[1:] + [None]):
        end = following.start() if following else len(text)
        found[head.group(1).strip()] = text[head.end():end]
    if not found:
        raise ReportError(f"{path}: no 'finish' sections")
    return found


def section(found, name, path):
    if name not in found:
        raise ReportError(f"{path}: no section 'finish {name}'")
    return found[name]


# SLACK
def worst_slack(body, what, path):
    worst = None
    for timing_path in re.split(r"^Startpoint:", body, flags=re.MULTILINE)[1:]:
        corner = re.search(r"^Corner: (\S+)$", timing_path, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", timing_path, re.MULTILINE)
        if not corner or not slack:
            raise ReportError(f"{path}: a {what} path without its corner or slack")
        if corner.group(1) not in CORNERS:
            raise ReportError(f"{path}: {what} path at corner {corner.group(1)}, expected slow or fast")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: {what} slack {value} marked {slack.group(2)}")
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1))
    if worst is None:
        raise ReportError(f"{path}: no {what} path")
    return worst


# POWER
def corner_power(body, path):
    power = {}
    for block in re.split(r"^Corner: ", body, flags=re.MULTILINE)[1:]:
        name = block.split(None, 1)[0]
        total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", block, re.MULTILINE)
        if not total:
            raise ReportError(f"{path}: no Total line for corner {name}")
        power[name] = float(total.group(1))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"{path}: no power for corner {', '.join(missing)}")
    return power


# ROUTING
def last_count(pattern, text, what, path):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"{path}: no {what}")
    return int(counts[-1])


def route_violations(text, path):
    if "Complete detail routing." not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    drc = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, "DRC count", path)
    nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna net count", path)
    pins = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, "antenna pin count", path)
    return drc, nets, pins


# AREA
def cell_area(text, path):
    areas = re.findall(rf"^Design area ({NUMBER}) um\^2 ", text, re.MULTILINE)
    if not areas:
        raise ReportError(f"{path}: no 'Design area' line")
    return float(areas[-1])


def figures(finish_path, route_path, report_path):
    found = sections(read(finish_path), finish_path)
    setup = worst_slack(section(found, "report_checks -path_delay max", finish_path), "setup", finish_path)
    hold = worst_slack(section(found, "report_checks -path_delay min", finish_path), "hold", finish_path)
    power = corner_power(section(found, "report_power", finish_path), finish_path)
    drc, nets, pins = route_violations(read(route_path), route_path)
    area = cell_area(read(report_path), report_path)
    worst_corner = max(CORNERS, key=lambda corner: power[corner])
    return {
        "setup": setup,
        "hold": hold,
        "drc": drc,
        "antenna_nets": nets,
        "antenna_pins": pins,
        "power_w": power,
        "power_corner": worst_corner,
        "area_um2": area,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.flow_report")
    parser.add_argument("finish", help="6_finish.rpt")
    parser.add_argument("route", help="5_2_route.log")
    parser.add_argument("report", help="6_report.log")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.finish, arguments.route, arguments.report)
    except ReportError as error:
        print(f"kokvane.flow_report: {error}", file=sys.stderr)
        return 1

    power_mw = 1e3 * result["power_w"][result["power_corner"]]
    print(f"setup worst at {result['setup'][1]}, hold worst at {result['hold'][1]}")
    print(f"routed: {result['drc']} DRC, {result['antenna_nets']} antenna nets, {result['antenna_pins']} antenna pins")
    for corner in CORNERS:
        print(f"power at {corner}: {1e3 * result['power_w'][corner]:.4f} mW")
    print(f"setup_slack_ns = {result['setup'][0]:.3f}")
    print(f"hold_slack_ns = {result['hold'][0]:.3f}")
    print(f"violations = {result['drc'] + result['antenna_nets']}")
    print(f"logic_power_mw = {power_mw:.4f}")
    print(f"logic_current_ma = {power_mw / SUPPLY_V:.4f}")
    print(f"logic_area_um2 = {result['area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import itertools
import re
import sys
from pathlib import Path

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT = ("npn13g2", "npn13g2l", "npn13g2v")
KIT_DEVICES = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|cap_\w*cmim|rppd|rsil|rhigh|[np]tap1|dp?antenna|isolbox|dpwdnw|ddnwpsub")
TIME = re.compile(r"(\d+(?:\.\d*)?(?:e-?\d+)?)(f|p|n|u|m)?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the folder's .sp files."""
    subcircuits, current = {}, None
    for path in sorted(Path(folder).glob("*.sp")):
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                plain = [word.lower() for word in words if "=" not in word]
                subcircuits[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return subcircuits


def top_instance(rig_path, top):
    """The instance name and nodes of the analog top in the benches' common rig."""
    for line in logical_lines(Path(rig_path).read_text()):
        plain = [word.lower() for word in line.split() if "=" not in word]
        if plain[0].startswith("x") and plain[-1] == top:
            return plain[0], plain[1:-1]
    raise ValueError(f"{rig_path} has no instance of {top}")


def thin_oxide_devices(subcircuits, top, instance, nodes):
    """(device path, [drain, gate, source, bulk]) with ngspice's hierarchical node names."""
    return devices_of(subcircuits, top, instance, nodes, THIN_OXIDE)


def hbt_devices(subcircuits, top, instance, nodes):
    """(device path, [collector, base, emitter, substrate]) of every npn13G2."""
    return devices_of(subcircuits, top, instance, nodes, HBT)


def devices_of(subcircuits, top, instance, nodes, models):
    found = []

    def walk(name, prefix, mapping):
        if name not in subcircuits:
            raise ValueError(f"no .subckt {name} under blocks/")
        for child, child_nodes, model in subcircuits[name][1]:
            mapped = [mapping.get(node, prefix + node) for node in child_nodes]
            if model in models:
                if len(mapped) != 4:
                    raise ValueError(f"{prefix}{child} has {len(mapped)} terminals, not 4")
                found.append((prefix + child, mapped))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(mapped):
                    raise ValueError(f"{prefix}{child} gives {len(mapped)} nodes to {model}, which has {len(ports)} ports")
                walk(model, f"{prefix}{child}.", dict(zip(ports, mapped)))
            elif not KIT_DEVICES.fullmatch(model):
                raise ValueError(f"no .subckt {model} under blocks/, which {prefix}{child} uses")

    ports = subcircuits[top][0]
    if len(ports) != len(nodes):
        raise ValueError(f"{instance} gives {len(nodes)} nodes to {top}, which has {len(ports)} ports")
    walk(top, instance + ".", dict(zip(ports, nodes)))
    return found


def terminal_pairs(devices):
    pairs = {}
    for device, terminals in devices:
        for first, second in itertools.combinations(terminals, 2):
            if first != second:
                pairs.setdefault(tuple(sorted((first, second))), device)
    return sorted(pairs.items())


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def seconds(text):
    match = TIME.fullmatch(text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a time such as 1n or 32e-9")
    return float(match[1]) * SCALE[match[2]]


def command(start, stop, long_stop=None):
    longer = f" --long-stop {long_stop}" if long_stop else ""
    return f"* Written by python3 -m kokvane.lvstress --start {start} --stop {stop}{longer} (make lvstress); do not edit"


def peak_loop(kind, count, figure, start, stop):
    """ngspice lines that leave in figure the largest peak of kind_1 to kind_count, and its index."""
    return [f"meas tran stress_peak max {kind}_1 from={start} to={stop}",
            f"let {figure} = stress_peak", f"let {figure}_at = 1", "let index = 2", f"while index <= {count}",
            f"  meas tran stress_peak max {kind}_{{$&index}} from={start} to={stop}",
            f"  if stress_peak > {figure}", f"    let {figure} = stress_peak", f"    let {figure}_at = index", "  end",
            "  let index = index + 1", "end"]


def write(devices, hbts, folder, start, stop, long_stop=None):
    """Write lv_save.inc, lv_measure.inc and hbt_measure.inc into folder, and with long_stop also
    lv_peak_long.inc, which reads the thin-oxide pairs that lv_measure.inc defines over start to
    long_stop, for runs that last that long."""
    if seconds(start) >= seconds(stop):
        raise ValueError(f"the window {start} to {stop} is empty")
    if long_stop is not None and seconds(long_stop) <= seconds(stop):
        raise ValueError(f"the long window's stop {long_stop} is not beyond {stop}")
    if not devices or not hbts:
        raise ValueError(f"{len(devices)} thin-oxide devices and {len(hbts)} HBTs found; both are needed")
    header = command(start, stop, long_stop)
    pairs = terminal_pairs(devices)
    nodes = {node for pair, _ in pairs for node in pair}
    nodes |= {node for _, terminals in hbts for node in terminals[:3]}
    nodes = sorted(nodes - {"0", "gnd"})
    save = [header]
    for index in range(0, len(nodes), 6):
        save.append("save " + " ".join(voltage(node) for node in nodes[index:index + 6]))

    measure = [header, f"* {len(devices)} thin-oxide devices, {len(pairs)} distinct terminal pairs"]
    for index, ((first, second), device) in enumerate(pairs, 1):
        measure.append(f"* {device}")
        measure.append(f"let lv_{index} = abs({voltage(first)} - {voltage(second)})")
    measure += peak_loop("lv", len(pairs), "lv_vmax_v", start, stop)

    hbt = [header, f"* {len(hbts)} npn13G2 devices, collector to emitter and forward base to collector"]
    for index, (device, (collector, base, emitter, _)) in enumerate(hbts, 1):
        hbt.append(f"* {device}")
        hbt.append(f"let vce_{index} = {voltage(collector)} - {voltage(emitter)}")
        hbt.append(f"let vbc_{index} = {voltage(base)} - {voltage(collector)}")
    hbt += peak_loop("vce", len(hbts), "vce_peak_v", start, stop)
    hbt += peak_loop("vbc", len(hbts), "vbc_fwd_v", start, stop)

    files = [("lv_save.inc", save), ("lv_measure.inc", measure), ("hbt_measure.inc", hbt)]
    if long_stop is not None:
        files.append(("lv_peak_long.inc", [header, f"* after lv_measure.inc: the peak over its {len(pairs)} pairs from {start} to {long_stop}",
                                           *peak_loop("lv", len(pairs), "lv_vmax_v", start, long_stop)]))
    folder = Path(folder)
    for name, lines in files:
        (folder / name).write_text("\n".join(lines) + "\n")
    return len(devices), len(pairs), len(hbts)


def window_of(path):
    """The start, stop and long stop (None if none) that a committed include was written with."""
    first = Path(path).read_text().split("\n", 1)[0]
    match = re.fullmatch(r"\* Written by python3 -m kokvane\.lvstress --start (\S+) --stop (\S+)(?: --long-stop (\S+))? \(make lvstress\); do not edit", first)
    if not match:
        raise ValueError(f"{path}: first line is not the generator's header")
    return match[1], match[2], match[3]


def generate(root, folder, start, stop, long_stop=None):
    subcircuits = read_subcircuits(Path(root) / "blocks")
    instance, nodes = top_instance(Path(root) / "benches" / "rig.inc", "kokvane")
    devices = thin_oxide_devices(subcircuits, "kokvane", instance, nodes)
    hbts = hbt_devices(subcircuits, "kokvane", instance, nodes)
    return write(devices, hbts, folder, start, stop, long_stop)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.lvstress")
    parser.add_argument("--start", required=True, help="start of the stress window, as ngspice writes a time (1n)")
    parser.add_argument("--stop", required=True, help="end of the stress window, the end of the benches' transients")
    parser.add_argument("--long-stop", help="end of lv_peak_long.inc's window, for longer runs")
    parser.add_argument("--root", default=".", help="project root")
    arguments = parser.parse_args(argv)
    try:
        root = Path(arguments.root)
        count, pairs, hbts = generate(root, root / "benches", arguments.start, arguments.stop, arguments.long_stop)
    except ValueError as error:
        print(f"kokvane.lvstress: {error}", file=sys.stderr)
        return 1
    longer = f", long window to {arguments.long_stop}" if arguments.long_stop else ""
    print(f"{count} thin-oxide devices, {pairs} terminal pairs, {hbts} HBTs, window {arguments.start} to {arguments.stop}{longer}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

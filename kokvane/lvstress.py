import itertools
import re
import sys
from pathlib import Path

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|cap_\w*cmim|rppd|rsil|rhigh|[np]tap1|dp?antenna|isolbox|dpwdnw|ddnwpsub")
HEADER = "* Written by python3 -m kokvane.lvstress (make lvstress); do not edit\n"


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
    found = []

    def walk(name, prefix, mapping):
        if name not in subcircuits:
            raise ValueError(f"no .subckt {name} under blocks/")
        for child, child_nodes, model in subcircuits[name][1]:
            mapped = [mapping.get(node, prefix + node) for node in child_nodes]
            if model in THIN_OXIDE:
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


def write(devices, save_path, measure_path, start, stop):
    pairs = terminal_pairs(devices)
    nodes = sorted({node for pair, _ in pairs for node in pair if node not in ("0", "gnd")})
    save = [HEADER.rstrip()]
    for index in range(0, len(nodes), 6):
        save.append("save " + " ".join(voltage(node) for node in nodes[index:index + 6]))
    measure = [HEADER.rstrip(), f"* {len(devices)} thin-oxide devices, {len(pairs)} distinct terminal pairs"]
    for index, ((first, second), device) in enumerate(pairs, 1):
        measure.append(f"* {device}")
        measure.append(f"let lv_{index} = abs({voltage(first)} - {voltage(second)})")
    measure += ["let lv_vmax_v = 0", "let index = 1", f"while index <= {len(pairs)}",
                f"  meas tran lv_peak max lv_{{$&index}} from={start} to={stop}",
                "  if lv_peak > lv_vmax_v", "    let lv_vmax_v = lv_peak", "  end",
                "  let index = index + 1", "end"]
    Path(save_path).write_text("\n".join(save) + "\n")
    Path(measure_path).write_text("\n".join(measure) + "\n")
    return len(devices), len(pairs)


def main(argv):
    root = Path(argv[0]) if argv else Path(".")
    subcircuits = read_subcircuits(root / "blocks")
    instance, nodes = top_instance(root / "benches" / "rig.inc", "kokvane")
    devices = thin_oxide_devices(subcircuits, "kokvane", instance, nodes)
    count, pairs = write(devices, root / "benches" / "lv_save.inc", root / "benches" / "lv_measure.inc", "1n", "45n")
    print(f"{count} thin-oxide devices, {pairs} terminal pairs")


if __name__ == "__main__":
    main(sys.argv[1:])

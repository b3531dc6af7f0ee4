"""Merge the parallel devices of a flat extracted netlist, for simulation.

The layout draws every bank unit with its own switch, pull-up and MIM, and every varactor finger
as its own device, so Magic's netlist of qvco_core has about 1,700 devices where the schematic has
about 150, and a transient runs several times longer. Devices whose terminals are the same nets
are merged here, exactly as lvs merges them:

- MOS devices of one model, one w and one l on the same four nets (drain and source in either
  order) become one instance with m = N. Their drain and source areas and perimeters are averaged,
  so the total junction is kept. The kit's mismatch scales the threshold with 1/sqrt(m w l), as
  for N devices drawn together.
- cap_cmim units on the same two nets, top plate first, become one MIM with the units' total area
  and total perimeter, as lvs adds them. The kit's MIM has a perimeter term, so a MIM of N times
  the width alone would lose about half of the units' edge capacitance. The mismatch of their sum
  is kept, since the kit scales a MIM's mismatch with 1/sqrt(w l).
- A MIM with both plates on one net (a dummy unit) is dropped, as lvs drops it.

Every other line, the parasitic capacitors included, is copied unchanged.

    python3 -m kokvane.merge_parallel IN OUT
"""
import argparse
import math
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MIM = "cap_cmim"
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """(name, nets, model, params) of an X line; params keep their order."""
    tokens = line.split()
    first_param = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise NetlistError(f"no model in {line!r}")
    params = {}
    for token in tokens[first_param:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"unreadable parameter {token!r} in {line!r}")
        params[key.lower()] = value
    return tokens[0], tokens[1:first_param - 1], tokens[first_param - 1], params


def format_value(value):
    return f"{value:.6g}"


def same_area_and_perimeter(items):
    """Width and length of the one rectangle with the items' total area and perimeter."""
    area = sum(number(p["w"]) * number(p["l"]) for _, _, p in items)
    half_perimeter = sum(number(p["w"]) + number(p["l"]) for _, _, p in items)
    length = (half_perimeter - math.sqrt(half_perimeter ** 2 - 4 * area)) / 2
    return half_perimeter - length, length


def merge(lines):
    """The netlist's lines with parallel MOS and MIM devices merged."""
    out, groups, order = [], {}, []
    for line in lines:
        if line[:1] == "+":
            raise NetlistError(f"a continuation line is not expected: {line!r}")
        if not line[:1] in ("X", "x"):
            out.append(("line", line))
            continue
        name, nets, model, params = parse_device(line)
        if model in MOS or model == MIM:
            for size in ("w", "l"):
                if size not in params:
                    raise NetlistError(f"{name}: no {size}")
                number(params[size])
        if model in MOS:
            if len(nets) != 4:
                raise NetlistError(f"{name}: a MOS needs four nets, found {len(nets)}")
            drain, gate, source, bulk = nets
            if source < drain:
                drain, source = source, drain
                params = dict(params)
                for a, b in (("as", "ad"), ("ps", "pd")):
                    params[a], params[b] = params.get(b, "0"), params.get(a, "0")
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("m",)))
            key = ("mos", model, drain, gate, source, bulk, fixed)
            item = (name, int(number(params.get("m", "1"))), params)
        elif model == MIM:
            if len(nets) != 2:
                raise NetlistError(f"{name}: a MIM needs two nets, found {len(nets)}")
            if nets[0] == nets[1]:
                continue
            if "m" in params:
                raise NetlistError(f"{name}: a MIM with m is not expected")
            fixed = tuple(sorted((k, v) for k, v in params.items() if k != "w"))
            key = ("mim", model, nets[0], nets[1], fixed)
            item = (name, 1, params)
        else:
            out.append(("line", line))
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(("group", key))
        groups[key].append(item)

    text = []
    for kind, value in out:
        if kind == "line":
            text.append(value)
            continue
        items = groups[value]
        name = items[0][0]
        if value[0] == "mos":
            _, model, drain, gate, source, bulk, fixed = value
            count = sum(m for _, m, _ in items)
            params = dict(fixed)
            for key in JUNCTION:
                total = sum(number(p.get(key, "0")) * m for _, m, p in items)
                params[key] = format_value(total / count)
            words = [name, drain, gate, source, bulk, model]
            words += [f"{k}={v}" for k, v in sorted(params.items())]
            words.append(f"m={count}")
        else:
            _, model, top, bottom, _ = value
            params = dict(items[0][2])  # the units share every parameter but w
            if len(items) > 1:
                width, length = same_area_and_perimeter(items)
                params["w"], params["l"] = format_value(width), format_value(length)
            words = [name, top, bottom, model] + [f"{k}={v}" for k, v in sorted(params.items())]
        text.append(" ".join(words))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    devices = sum(1 for line in lines if line[:1] in ("X", "x"))
    left = sum(1 for line in merged if line[:1] in ("X", "x"))
    with open(args.target, "w") as handle:
        handle.write("* Generated by kokvane/merge_parallel.py from " + args.source + "; do not edit\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_parallel: {devices} devices in, {left} out")


if __name__ == "__main__":
    main()

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from kokvane import phase, wrdata

DEFAULT_NODES = ("out_ip", "out_in", "out_qp", "out_qn")
DEFAULT_MIN_CYCLES = 20


class CrossingError(ValueError):
    pass


@dataclass
class Channel:
    offset_mv: float
    amp_mv: float
    shift_deg: float  # lag of the rising crossings behind the fundamental's
    estimate_deg: float  # the same from the offset alone, a sine's asin(offset / amplitude)


# ONE DIFFERENTIAL SIGNAL

def channel(time, signal, freq, source, min_cycles=DEFAULT_MIN_CYCLES):
    edges = phase.rising_crossings(time, signal)
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise CrossingError(f"{source}: {max(cycles, 0)} full cycles, need at least {min_cycles}")
    period = (edges[-1] - edges[0]) / cycles
    if abs(period * freq - 1.0) > 0.01:
        raise CrossingError(f"{source}: period {period:g} s does not match {freq:g} Hz")

    # Fourier terms over whole cycles, between the first and the last rising crossing
    inside = (time >= edges[0]) & (time <= edges[-1])
    t, v = time[inside], signal[inside]
    omega = 2 * math.pi / period
    span = edges[-1] - edges[0]
    offset = np.trapezoid(v, t) / span
    cosine = 2 * np.trapezoid(v * np.cos(omega * t), t) / span
    sine = 2 * np.trapezoid(v * np.sin(omega * t), t) / span
    amplitude = math.hypot(cosine, sine)
    if amplitude <= 0:
        raise CrossingError(f"{source}: no fundamental")
    fundamental = math.atan2(cosine, sine)  # v = amplitude * sin(omega t + fundamental)

    # A crossing at omega t + fundamental = x lags the fundamental by x.
    angles = omega * edges + fundamental
    lag = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    ratio = offset / amplitude
    if abs(ratio) >= 1:
        raise CrossingError(f"{source}: offset {offset:g} V exceeds the amplitude {amplitude:g} V")
    return Channel(
        offset_mv=1e3 * offset,
        amp_mv=1e3 * amplitude,
        shift_deg=math.degrees(lag),
        estimate_deg=-math.degrees(math.asin(ratio)),
    )


# I AND Q

def measure_file(path, freq, start=0.0, nodes=DEFAULT_NODES):
    if len(nodes) != 4:
        raise CrossingError(f"four nodes are needed (I+ I- Q+ Q-), got {len(nodes)}")
    try:
        names, data = phase.read_samples(path)
        i_p, i_n, q_p, q_n = (phase.node_voltage(names, data, node, path) for node in nodes)
    except phase.PhaseError as error:
        raise CrossingError(str(error)) from None
    window = data[:, 0] >= start
    if np.count_nonzero(window) < 2:
        raise CrossingError(f"{path}: no samples after {start:g} s")
    time = data[window, 0]
    return (
        channel(time, (i_p - i_n)[window], freq, f"{path} I"),
        channel(time, (q_p - q_n)[window], freq, f"{path} Q"),
    )


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.crossing")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="drive frequency in Hz")
    parser.add_argument("--start", type=float, default=0.0, help="start of the settled window in seconds")
    parser.add_argument("--nodes", nargs=4, default=list(DEFAULT_NODES), metavar=("IP", "IN", "QP", "QN"))
    arguments = parser.parse_args(argv)

    try:
        i, q = measure_file(arguments.file, arguments.freq, arguments.start, arguments.nodes)
    except CrossingError as error:
        print(f"kokvane.crossing: {error}", file=sys.stderr)
        return 1

    # The phase error at the pins moves by the Q shift less the I shift, which the detector cannot see.
    print(f"offset_i_mv = {i.offset_mv:.4f}")
    print(f"offset_q_mv = {q.offset_mv:.4f}")
    print(f"amp_i_mv = {i.amp_mv:.3f}")
    print(f"amp_q_mv = {q.amp_mv:.3f}")
    print(f"shift_i_deg = {i.shift_deg:.4f}")
    print(f"shift_q_deg = {q.shift_deg:.4f}")
    print(f"estimate_deg = {abs(q.estimate_deg - i.estimate_deg):.4f}")
    print(f"shift_deg = {abs(q.shift_deg - i.shift_deg):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

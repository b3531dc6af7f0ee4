import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from kokvane import wrdata

DEFAULT_NODES = ("out_ip", "out_in", "out_qp", "out_qn")
DEFAULT_MIN_CYCLES = 50
HYSTERESIS = 0.05  # of the window's largest excursion, rejects ripple near zero


class PhaseError(ValueError):
    pass


@dataclass
class PhaseResult:
    freq_ghz: float
    phase_err_deg: float
    amp_i_mv: float
    amp_q_mv: float
    cycles: int

    @property
    def swing_min_mv(self):
        return min(self.amp_i_mv, self.amp_q_mv)

    @property
    def imbalance_db(self):
        return abs(20.0 * math.log10(self.amp_i_mv / self.amp_q_mv))


# READING

def read_samples(path):
    try:
        names, data = wrdata.read(path, scale="time")
    except wrdata.WrdataError as error:
        raise PhaseError(str(error)) from None
    if len(data) < 2:
        raise PhaseError(f"{path}: {len(data)} data rows, too few to measure")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise PhaseError(f"{path}:{bad}: time does not increase")
    return names, data


def node_voltage(names, data, node, path):
    try:
        return wrdata.column(names, data, node, path)
    except wrdata.WrdataError:
        raise PhaseError(f"{path}: node {node} not found among {' '.join(names[1:])}") from None


# CROSSINGS AND PEAKS

def rising_crossings(time, signal):
    threshold = HYSTERESIS * np.max(np.abs(signal))
    if threshold <= 0:
        return np.array([])
    crossings = []
    armed = False
    for k in range(len(signal) - 1):
        if signal[k] < -threshold:
            armed = True
        if armed and signal[k] < 0 <= signal[k + 1]:
            fraction = -signal[k] / (signal[k + 1] - signal[k])
            crossings.append(time[k] + fraction * (time[k + 1] - time[k]))
            armed = False
    return np.array(crossings)


def vertex(time, signal, k):
    # Parabola through three unequally spaced samples, so a coarse step does not clip the peak.
    if k == 0 or k == len(signal) - 1:
        return signal[k]
    t0, t1, t2 = time[k - 1 : k + 2] - time[k]
    y0, y1, y2 = signal[k - 1 : k + 2]
    d01 = (y1 - y0) / (t1 - t0)
    d12 = (y2 - y1) / (t2 - t1)
    curvature = (d12 - d01) / (t2 - t0)
    if curvature == 0:
        return y1
    slope = d01 - curvature * (t0 + t1)
    at = -slope / (2 * curvature)
    if not t0 <= at <= t2:
        return y1
    return y1 + slope * at + curvature * at * at


def mean_amplitude(time, signal, edges):
    halves = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.arange(np.searchsorted(time, begin), np.searchsorted(time, end))
        high = inside[np.argmax(signal[inside])]
        low = inside[np.argmin(signal[inside])]
        halves.append(0.5 * (vertex(time, signal, high) - vertex(time, signal, low)))
    return float(np.mean(halves))


# MEASUREMENT

def measure(time, v_i, v_q, start=0.0, min_cycles=DEFAULT_MIN_CYCLES, source="signal"):
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise PhaseError(f"{source}: no samples after the start time {start:g} s (ends at {time[-1]:g} s)")
    time, v_i, v_q = time[window], v_i[window], v_q[window]

    edges_i = rising_crossings(time, v_i)
    edges_q = rising_crossings(time, v_q)
    cycles = len(edges_i) - 1
    if cycles < min_cycles or len(edges_q) - 1 < min_cycles:
        found = max(min(cycles, len(edges_q) - 1), 0)
        raise PhaseError(f"{source}: {found} full cycles after {start:g} s, need at least {min_cycles}")

    # lag of Q behind I, cycle by cycle
    angles = []
    for begin, end in zip(edges_i[:-1], edges_i[1:]):
        inside = edges_q[(edges_q >= begin) & (edges_q < end)]
        if len(inside) != 1:
            raise PhaseError(f"{source}: {len(inside)} rising Q crossings in the I cycle at {begin:g} s, expected one")
        angles.append(2 * math.pi * (inside[0] - begin) / (end - begin))

    # Circular mean, so a lag near 0 or 360 degrees does not average to 180.
    lag = math.degrees(math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))) % 360.0
    if not 0.0 < lag < 180.0:
        raise PhaseError(
            f"{source}: Q leads I by {360.0 - lag:.2f} degrees, the sequence is swapped (lag of Q behind I must lie in 0..180)"
        )

    period = (edges_i[-1] - edges_i[0]) / cycles
    return PhaseResult(
        freq_ghz=float(1e-9 / period),
        phase_err_deg=lag - 90.0,
        amp_i_mv=1e3 * mean_amplitude(time, v_i, edges_i),
        amp_q_mv=1e3 * mean_amplitude(time, v_q, edges_q),
        cycles=cycles,
    )


def measure_file(path, start=0.0, nodes=DEFAULT_NODES, min_cycles=DEFAULT_MIN_CYCLES):
    if len(nodes) != 4:
        raise PhaseError(f"four nodes are needed (I+ I- Q+ Q-), got {len(nodes)}")
    names, data = read_samples(path)
    i_p, i_n, q_p, q_n = (node_voltage(names, data, node, path) for node in nodes)
    return measure(data[:, 0], i_p - i_n, q_p - q_n, start, min_cycles, source=str(path))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.phase")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, default=0.0, help="start of the settled window in seconds")
    parser.add_argument("--nodes", nargs=4, default=list(DEFAULT_NODES), metavar=("IP", "IN", "QP", "QN"))
    parser.add_argument("--min-cycles", type=int, default=DEFAULT_MIN_CYCLES)
    arguments = parser.parse_args(argv)

    try:
        result = measure_file(arguments.file, arguments.start, arguments.nodes, arguments.min_cycles)
    except PhaseError as error:
        print(f"kokvane.phase: {error}", file=sys.stderr)
        return 1

    print(f"freq_ghz = {result.freq_ghz:.6f}")
    print(f"phase_err_deg = {result.phase_err_deg:.4f}")
    print(f"amp_i_mv = {result.amp_i_mv:.3f}")
    print(f"amp_q_mv = {result.amp_q_mv:.3f}")
    print(f"swing_min_mv = {result.swing_min_mv:.3f}")
    print(f"imbalance_db = {result.imbalance_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

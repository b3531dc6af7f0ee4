import argparse
import sys

import numpy as np

from kokvane import wrdata

STEP_DEG = 2.0  # the second run's lag less the first's


class OffsetError(ValueError):
    pass


def mean_difference(path, start, stop):
    try:
        names, data = wrdata.read(path, scale="time")
        det_p = wrdata.column(names, data, "det_p", path)
        det_n = wrdata.column(names, data, "det_n", path)
    except wrdata.WrdataError as error:
        raise OffsetError(str(error)) from None
    time = data[:, 0]
    if time[0] > start or time[-1] < stop:
        raise OffsetError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, the window is {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise OffsetError(f"{path}: fewer than two samples in the window")
    t = time[inside]
    difference = (det_p - det_n)[inside]
    return float(np.trapezoid(difference, t) / (t[-1] - t[0]))


def measure(quadrature_path, offset_path, start, stop):
    at_quadrature = mean_difference(quadrature_path, start, stop)
    off_quadrature = mean_difference(offset_path, start, stop)
    gain = (off_quadrature - at_quadrature) / STEP_DEG
    if gain <= 0:
        raise OffsetError(f"gain {1e3 * gain:g} mV/deg: det_p - det_n must rise with the lag of Q behind I")
    return 1e3 * at_quadrature, 1e3 * gain, at_quadrature / gain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.detoffset")
    parser.add_argument("quadrature", help="wrdata of det_p and det_n with Q lagging I by 90 degrees")
    parser.add_argument("off", help="the same with Q lagging by 92 degrees")
    parser.add_argument("--start", type=float, default=50.5e-9)
    parser.add_argument("--stop", type=float, default=54.9e-9)
    arguments = parser.parse_args(argv)

    try:
        offset_mv, gain_mv_deg, offset_deg = measure(arguments.quadrature, arguments.off, arguments.start, arguments.stop)
    except OffsetError as error:
        print(f"kokvane.detoffset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset_mv:.4f}")
    print(f"gain_mv_deg = {gain_mv_deg:.4f}")
    print(f"offset_deg = {offset_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

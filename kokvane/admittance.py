import argparse
import math
import sys

import numpy as np

from kokvane import wrdata

PEAK_BELOW = 4e9  # the assist's low-frequency impedance peak lies below this


class AdmittanceError(ValueError):
    pass


def read_impedance(path):
    try:
        names, data = wrdata.read(path, scale="frequency")
        z_re = wrdata.column(names, data, "z_re", path)
        z_im = wrdata.column(names, data, "z_im", path)
    except wrdata.WrdataError as error:
        raise AdmittanceError(str(error)) from None
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise AdmittanceError(f"{path}: frequency does not increase")
    impedance = z_re + 1j * z_im
    if np.any(impedance == 0):
        raise AdmittanceError(f"{path}: zero impedance")
    return frequency, impedance


def lowest_conductance(paths):
    """Smallest real part of 1/Z over every file, with its frequency and file."""
    worst = None
    for path in paths:
        frequency, impedance = read_impedance(path)
        conductance = (1.0 / impedance).real
        k = int(np.argmin(conductance))
        if worst is None or conductance[k] < worst[0]:
            worst = (float(conductance[k]), float(frequency[k]), path)
    if worst is None:
        raise AdmittanceError("no file given")
    return worst


def low_peak(path):
    frequency, impedance = read_impedance(path)
    below = frequency < PEAK_BELOW
    if not np.any(below):
        raise AdmittanceError(f"{path}: no point below {PEAK_BELOW:g} Hz")
    magnitude = np.abs(impedance[below])
    k = int(np.argmax(magnitude))
    return float(magnitude[k]), float(frequency[below][k])


def at_frequency(path, target):
    frequency, impedance = read_impedance(path)
    if not frequency[0] <= target <= frequency[-1]:
        raise AdmittanceError(f"{path}: {target:g} Hz is outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), np.abs(impedance)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.admittance")
    parser.add_argument("files", nargs="+", help="wrdata of z_re and z_im against frequency")
    parser.add_argument("--f0", type=float, default=5e9)
    arguments = parser.parse_args(argv)

    try:
        g_min, f_min, _ = lowest_conductance(arguments.files)
        z_peak, f_peak = low_peak(arguments.files[0])
        z_f0 = at_frequency(arguments.files[0], arguments.f0)
    except AdmittanceError as error:
        print(f"kokvane.admittance: {error}", file=sys.stderr)
        return 1

    print(f"g_min_ms = {1e3 * g_min:.4f}")
    print(f"f_g_min_ghz = {1e-9 * f_min:.4f}")
    print(f"z_peak_ohm = {z_peak:.1f}")
    print(f"f_peak_ghz = {1e-9 * f_peak:.4f}")
    print(f"z_f0_ohm = {z_f0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

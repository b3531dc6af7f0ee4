import argparse
import sys

from kokvane import crossing, phase

TANK_NODES = ("tank_ip", "tank_in", "tank_qp", "tank_qn")
OUTPUT_NODES = phase.DEFAULT_NODES


def measure_file(path, start, min_cycles=phase.DEFAULT_MIN_CYCLES):
    """Phase error at the tanks and at the output pins, and the part of the latter the detector misses.

    The detector mixes the pins' fundamentals, so the buffers' skew is trimmed out with the tanks'
    error. What the link sees beyond that is the shift of the pins' zero crossings against their own
    fundamentals, from offset and distortion, in Q less in I."""
    tank = phase.measure_file(path, start, TANK_NODES, min_cycles)
    output = phase.measure_file(path, start, OUTPUT_NODES, min_cycles)
    try:
        pins_i, pins_q = crossing.measure_file(path, output.freq_ghz * 1e9, start, OUTPUT_NODES)
    except crossing.CrossingError as error:
        raise phase.PhaseError(str(error)) from None
    unseen = pins_q.shift_deg - pins_i.shift_deg
    return {
        "tank_err_deg": tank.phase_err_deg,
        "out_err_deg": output.phase_err_deg,
        "skew_deg": output.phase_err_deg - tank.phase_err_deg,
        "unseen_deg": unseen,
        # magnitudes, so the worst seed is the largest either way
        "out_err_abs_deg": abs(output.phase_err_deg),
        "unseen_abs_deg": abs(unseen),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.pretrim")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True, help="start of the settled window in seconds")
    parser.add_argument("--min-cycles", type=int, default=phase.DEFAULT_MIN_CYCLES)
    arguments = parser.parse_args(argv)

    try:
        figures = measure_file(arguments.file, arguments.start, arguments.min_cycles)
    except phase.PhaseError as error:
        print(f"kokvane.pretrim: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

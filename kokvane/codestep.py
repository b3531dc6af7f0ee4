import argparse
import math
import re
import sys

CODES = 64
SLOPE_CODES = (24, 40)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AC_LINE = re.compile(rf"^codestep_ac (\d+) ({NUMBER}) ({NUMBER})\s*$")
TRAN_LINE = re.compile(rf"^codestep_tran (\d+) ({NUMBER})\s*$")


class CodestepError(ValueError):
    pass


def read_log(path):
    """Tank resonances by code and output phase errors at the slope codes, from the bench's log."""
    resonances, errors = {}, {}
    with open(path) as log:
        for number, line in enumerate(log, 1):
            if line.startswith("codestep_ac"):
                match = AC_LINE.match(line)
                if not match:
                    raise CodestepError(f"{path}:{number}: unreadable line: {line.strip()}")
                code = int(match.group(1))
                if code in resonances:
                    raise CodestepError(f"{path}:{number}: code {code} given twice")
                resonances[code] = (float(match.group(2)), float(match.group(3)))
            elif line.startswith("codestep_tran"):
                match = TRAN_LINE.match(line)
                if not match:
                    raise CodestepError(f"{path}:{number}: unreadable line: {line.strip()}")
                errors[int(match.group(1))] = float(match.group(2))
    missing = sorted(set(range(CODES)) - set(resonances))
    if missing or len(resonances) != CODES:
        raise CodestepError(f"{path}: resonances missing for codes {missing or sorted(set(resonances) - set(range(CODES)))}")
    if sorted(errors) != sorted(SLOPE_CODES):
        raise CodestepError(f"{path}: phase errors found at codes {sorted(errors)}, expected {list(SLOPE_CODES)}")
    for code, (f_i, f_q) in resonances.items():
        if f_i <= 0 or f_q <= 0:
            raise CodestepError(f"{path}: resonance at code {code} is not positive")
    return resonances, errors


def steps(resonances, errors):
    """Degrees per code step over the whole range, positive where a higher code lowers the error."""
    detune = [math.log(resonances[code][1] / resonances[code][0]) for code in range(CODES)]
    low, high = SLOPE_CODES
    span = detune[high] - detune[low]
    if span == 0:
        raise CodestepError("the tanks do not detune between the slope codes")
    degrees_per_detune = (errors[high] - errors[low]) / span
    step_list = [-degrees_per_detune * (detune[code + 1] - detune[code]) for code in range(CODES - 1)]
    return {
        "step_min_deg": min(step_list),
        "step_max_deg": max(step_list),
        "step_mean_deg": sum(step_list) / len(step_list),
        "span_deg": sum(step_list),
        "step_slope_deg": (errors[low] - errors[high]) / (high - low),
        "worst_code": max(range(CODES - 1), key=lambda code: step_list[code]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.codestep")
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    try:
        figures = steps(*read_log(arguments.log))
    except (OSError, CodestepError) as error:
        print(f"kokvane.codestep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "worst_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

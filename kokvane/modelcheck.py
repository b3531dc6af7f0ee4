import argparse
import sys

from kokvane import blocks, cal, model

HOLD_DECK = "benches/hold.inc"
SLOPE_CODES = (24, 40)


def pin_error_deg(run, code):
    """Phase error at the output pins of the whole circuit with CODE held and round low."""
    name = f"hold_{code}"
    body = f".param held_code={code}\n" + blocks.include(run.root, HOLD_DECK).replace("hold.txt", f"{name}.txt")
    run.simulate(name, f"Kokvane whole circuit at code {code}", body)
    return held_error_deg(run.folder / f"{name}.txt")


def held_error_deg(path):
    """Phase error at the output pins over the core window of a hold run's waveform."""
    _, _, _, _, pins = cal.quadrature(path)
    return pins.phase_err_deg


def slope_error_pct(model_slope, transistor_slope):
    """Magnitude of the model's slope error against the transistors', in percent."""
    if transistor_slope == 0:
        raise cal.ReadingError("the transistors' phase error did not move between the codes")
    return abs(100 * (model_slope / transistor_slope - 1))


def calibrated_model(run):
    return cal.read_model(run.folder, cal.simulate_blocks(run))


def code_check(run):
    calibrated = calibrated_model(run)
    outcome = model.calibrate(calibrated)
    error = pin_error_deg(run, outcome.calibration.code)
    return {"code": outcome.calibration.code, "model_err_deg": outcome.err_after_deg, "err_signed_deg": error,
            "err_deg": abs(error)}


def slope_check(run, codes=SLOPE_CODES):
    calibrated = calibrated_model(run)
    low, high = codes
    model_slope = calibrated.slope_deg(low, high)
    transistor_slope = (pin_error_deg(run, high) - pin_error_deg(run, low)) / (high - low)
    return {"model_slope_deg": model_slope, "transistor_slope_deg": transistor_slope,
            "slope_err_pct": slope_error_pct(model_slope, transistor_slope)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.modelcheck")
    parser.add_argument("check", choices=("code", "slope"))
    arguments = parser.parse_args(argv)
    try:
        run = blocks.Run()
        figures = code_check(run) if arguments.check == "code" else slope_check(run)
    except (blocks.SimulationError, cal.ReadingError, model.ModelError) as error:
        print(f"kokvane.modelcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

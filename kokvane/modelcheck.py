import argparse
import sys

from kokvane import band, blocks, cal, model

HOLD_DECK = "benches/hold.inc"
SLOPE_CODES = (24, 40)


def pin_error_deg(run, code, vtune, label):
    """Phase error at the output pins of the whole circuit with CODE held, round low and vtune set."""
    name = f"hold_{code}_{label}"
    body = (f".param held_code={code} tune_v={vtune:.4f}\n"
            + blocks.include(run.root, HOLD_DECK).replace("hold.txt", f"{name}.txt"))
    run.simulate(name, f"Kokvane whole circuit at code {code}, vtune {vtune:.4f} V", body)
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


def code_check(run):
    """At each band edge, the code from the model's search there, held on the whole circuit."""
    edges, models = cal.band_models(run)
    figures = {}
    for label, edge, calibrated in zip(band.LABELS, edges, models):
        outcome = model.calibrate(calibrated)
        figures[f"code_{label}"] = outcome.calibration.code
        figures[f"model_err_{label}_deg"] = outcome.err_after_deg
        figures[f"err_{label}_deg"] = pin_error_deg(run, outcome.calibration.code, edge.vtune_v, label)
    figures["err_deg"] = max(abs(figures[f"err_{label}_deg"]) for label in band.LABELS)
    return figures


def slope_check(run, codes=SLOPE_CODES):
    """At each band edge, the model's slope between the codes against the whole circuit's."""
    edges, models = cal.band_models(run)
    low, high = codes
    figures, errors = {}, []
    for label, edge, calibrated in zip(band.LABELS, edges, models):
        model_slope = calibrated.slope_deg(low, high)
        transistor_slope = (pin_error_deg(run, high, edge.vtune_v, label) - pin_error_deg(run, low, edge.vtune_v, label)) / (high - low)
        figures[f"model_slope_{label}_deg"] = model_slope
        figures[f"transistor_slope_{label}_deg"] = transistor_slope
        errors.append(slope_error_pct(model_slope, transistor_slope))
        figures[f"slope_err_{label}_pct"] = errors[-1]
    figures["slope_err_pct"] = max(errors)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.modelcheck")
    parser.add_argument("check", choices=("code", "slope"))
    arguments = parser.parse_args(argv)
    try:
        run = blocks.Run()
        figures = code_check(run) if arguments.check == "code" else slope_check(run)
    except (blocks.SimulationError, band.BandError, cal.ReadingError, model.ModelError) as error:
        print(f"kokvane.modelcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

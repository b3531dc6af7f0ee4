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
    """The model's code from its search at the calibration voltage, held at each band edge."""
    edges = band.edges_at(run.corner)
    log = cal.simulate_blocks(run, (cal.CAL_VTUNE,) + tuple(edge.vtune_v for edge in edges))
    cal.check_band(log, edges, 2)
    outcome = model.calibrate(cal.read_model(run.folder, log, 1))
    code = outcome.calibration.code
    figures = {"code": code, "model_err_cal_vtune_deg": outcome.err_after_deg}
    for index, (label, edge) in enumerate(zip(("low", "high"), edges), 2):
        figures[f"model_err_{label}_deg"] = cal.read_model(run.folder, log, index).pin_error_deg(code)
        figures[f"err_{label}_deg"] = pin_error_deg(run, code, edge.vtune_v, label)
    figures["err_deg"] = max(abs(figures["err_low_deg"]), abs(figures["err_high_deg"]))
    return figures


def slope_check(run, codes=SLOPE_CODES):
    log = cal.simulate_blocks(run, (cal.CAL_VTUNE,))
    calibrated = cal.read_model(run.folder, log, 1)
    low, high = codes
    model_slope = calibrated.slope_deg(low, high)
    transistor_slope = (pin_error_deg(run, high, cal.CAL_VTUNE, "cal") - pin_error_deg(run, low, cal.CAL_VTUNE, "cal")) / (high - low)
    return {"model_slope_deg": model_slope, "transistor_slope_deg": transistor_slope,
            "slope_err_pct": slope_error_pct(model_slope, transistor_slope)}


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

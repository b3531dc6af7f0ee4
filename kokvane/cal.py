import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kokvane import band, blocks, crossing, model, phase, settle, wrdata

BLOCKS_DECK = "benches/cal.inc"
# The core runs read 3 to 4.5 ns after their kick, from 29 MHz below an edge to 6 MHz above it
# over 40 seeds at each corner (cal runs on the tree of 4325548); a larger miss means that the
# table of edges is stale.
BAND_CHECK_MHZ = 45.0
MIXED_STATE, DETUNED_I, DETUNED_Q = 107, 200, 300
TANK_STATES = (0, 8, 16, 32, MIXED_STATE, DETUNED_I, DETUNED_Q)

# settled windows of the block runs, in seconds
CORE_WINDOW = (3e-9, 4.5e-9)
DETECTOR_SEGMENTS = ((1e-9, 5.5e-9), (6.5e-9, 11e-9))  # Q lags by 90 degrees, then by 92 from 5.5 ns
LAG_WINDOW = 2e-9  # the pins' lag is read over each segment's last 2 ns
MIN_CYCLES = 5
SEQUENCE_LIMIT_DEG = 45.0  # Q must lag I by 45 to 135 degrees, as in the decks' sequence check
TRIP_RANGE_MV = 2.5  # the comparator's bisection, four trials to 0.31 mV

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReadingError(ValueError):
    pass


# LOG LINES

def tank_resonances(log, index=1):
    """The tank resonances of the level with this index in cal_levels."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("cal_tank"):
            continue
        match = re.fullmatch(rf"cal_tank (\d+) (\d+) ({NUMBER}) ({NUMBER})", line.strip())
        if not match:
            raise ReadingError(f"garbled tank line: {line.strip()!r}")
        if int(match[1]) != index:
            continue
        state = int(match[2])
        if state in found:
            raise ReadingError(f"level {index}: tank state {state} read twice")
        try:
            found[state] = model.Resonance(float(match[3]) * 1e-9, float(match[4]) * 1e-9)
        except model.ModelError as error:
            raise ReadingError(f"level {index}, tank state {state}: {error}") from None
    if missing := [state for state in TANK_STATES if state not in found]:
        raise ReadingError(f"level {index}: no tank resonance for states {missing}")
    return found


def levels_read(log):
    """The tuning voltages that the block deck reports, in order, from its cal_level lines."""
    levels = []
    for line in log.splitlines():
        if not line.startswith("cal_level"):
            continue
        match = re.fullmatch(rf"cal_level (\d+) ({NUMBER})", line.strip())
        if not match or int(match[1]) != len(levels) + 1:
            raise ReadingError(f"garbled or out-of-order level line: {line.strip()!r}")
        levels.append(float(match[2]))
    return levels


def core_frequency_ghz(log, index):
    """The frequency that the core run of this level read over its window, for the band check."""
    values = re.findall(rf"(?m)^cal_core_hz {index} (\S+)\s*$", log)
    if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
        raise ReadingError(f"level {index}: core frequency printed {len(values)} times, expected one number")
    return float(values[0]) * 1e-9


def logged_value(log, name):
    values = re.findall(rf"(?m)^{name} (\S+)\s*$", log)
    if len(values) != 1:
        raise ReadingError(f"{name} printed {len(values)} times, expected once")
    if not re.fullmatch(NUMBER, values[0]):
        raise ReadingError(f"{name} is not a number: {values[0]!r}")
    return float(values[0])


def tanks(resonances):
    return model.Tanks(base=resonances[0], bits=tuple(resonances[1 << bit] for bit in range(model.MIXED_BITS, model.BITS)),
                       mixed=resonances[MIXED_STATE])


# WAVEFORMS

def _read_window(path, start, stop):
    try:
        names, data = phase.read_samples(path)
    except phase.PhaseError as error:
        raise ReadingError(str(error)) from None
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    if data[-1, 0] < stop or np.count_nonzero(inside) < 2:
        raise ReadingError(f"{path}: ends at {data[-1, 0]:g} s, the window is {start:g} to {stop:g} s")
    return names, data[inside]


def _differential(names, data, positive, negative, path):
    try:
        return phase.node_voltage(names, data, positive, path) - phase.node_voltage(names, data, negative, path)
    except phase.PhaseError as error:
        raise ReadingError(str(error)) from None


def quadrature(path, window=CORE_WINDOW):
    """Time, the pins' I and Q differentials, and the tanks' and pins' phase readings over window,
    with the tanks' sequence checked."""
    names, data = _read_window(path, *window)
    time = data[:, 0]
    pins_i = _differential(names, data, "out_ip", "out_in", path)
    pins_q = _differential(names, data, "out_qp", "out_qn", path)
    try:
        tank = phase.measure(time, _differential(names, data, "tank_ip", "tank_in", path),
                             _differential(names, data, "tank_qp", "tank_qn", path),
                             min_cycles=MIN_CYCLES, source=f"{path} tanks")
        pins = phase.measure(time, pins_i, pins_q, min_cycles=MIN_CYCLES, source=f"{path} pins")
    except phase.PhaseError as error:
        raise ReadingError(str(error)) from None
    check_sequence(tank.phase_err_deg, path)
    return time, pins_i, pins_q, tank, pins


def core_run(path, detune, window=CORE_WINDOW):
    time, pins_i, pins_q, tank, pins = quadrature(path, window)
    try:
        shift_i = crossing.channel(time, pins_i, pins.freq_ghz * 1e9, f"{path} I", MIN_CYCLES)
        shift_q = crossing.channel(time, pins_q, pins.freq_ghz * 1e9, f"{path} Q", MIN_CYCLES)
    except crossing.CrossingError as error:
        raise ReadingError(str(error)) from None
    return model.CoreRun(detune=detune, tank_err_deg=tank.phase_err_deg, out_err_deg=pins.phase_err_deg,
                         unseen_deg=shift_q.shift_deg - shift_i.shift_deg)


def check_sequence(error_deg, source):
    if abs(error_deg) >= SEQUENCE_LIMIT_DEG:
        raise ReadingError(f"{source}: I/Q sequence wrong, Q lags I by {90 + error_deg:.1f} degrees, outside 45 to 135")


def detector(path, segments=DETECTOR_SEGMENTS):
    names, data = _read_window(path, segments[0][0], segments[-1][1])
    time = data[:, 0]
    try:
        difference_mv = 1e3 * (wrdata.column(names, data, "xdut.det_p", path) - wrdata.column(names, data, "xdut.det_n", path))
    except wrdata.WrdataError as error:
        raise ReadingError(str(error)) from None

    lags, period = [], None
    for start, stop in segments:
        inside = time >= stop - LAG_WINDOW
        inside &= time <= stop
        try:
            pins = phase.measure(time[inside], _differential(names, data[inside], "out_ip", "out_in", path),
                                 _differential(names, data[inside], "out_qp", "out_qn", path),
                                 min_cycles=MIN_CYCLES, source=f"{path} pins before {stop:g} s")
        except phase.PhaseError as error:
            raise ReadingError(str(error)) from None
        lags.append(90.0 + pins.phase_err_deg)
        period = 1e-9 / pins.freq_ghz

    try:
        smooth_time, smooth = settle.period_mean(time, difference_mv, period)
        levels, _, _ = settle.settled_levels(smooth_time, smooth, segments)
    except settle.SettleError as error:
        raise ReadingError(f"{path}: {error}") from None
    if abs(lags[1] - lags[0]) < 0.5:
        raise ReadingError(f"{path}: the pins' lag moved by {lags[1] - lags[0]:.3f} degree between the segments")
    gain = (levels[1] - levels[0]) / (lags[1] - lags[0])
    try:
        return model.Detector(gain_mv_deg=gain, offset_mv=levels[0] - gain * (lags[0] - 90.0))
    except model.ModelError as error:
        raise ReadingError(f"{path}: {error}") from None


def comparator(log):
    trip = logged_value(log, "cal_trip_mv")
    if abs(trip) > TRIP_RANGE_MV - 0.2:
        raise ReadingError(f"the comparator's trip level {trip:g} mV sits at the end of the bisection's range")
    return model.Comparator(trip)


# THE MODEL AT THIS CORNER AND SEED

def read_models(folder, log, count):
    """The model at each of the first count levels of cal_levels, with the detector and the
    comparator that the deck reads once."""
    shared_detector, shared_comparator = detector(folder / "cal_detector.txt"), comparator(log)
    models = []
    for index in range(1, count + 1):
        resonances = tank_resonances(log, index)
        core = model.Core.from_runs(core_run(folder / f"cal_core_i_{index}.txt", resonances[DETUNED_I].detune),
                                    core_run(folder / f"cal_core_q_{index}.txt", resonances[DETUNED_Q].detune))
        models.append(model.Model(tanks=tanks(resonances), core=core, detector=shared_detector, comparator=shared_comparator))
    return models


def block_deck(root, levels):
    """The block benches with the tanks and the core read at each tuning voltage."""
    if not levels:
        raise ReadingError("the block benches need at least one tuning voltage")
    listed = " ".join(f"{level:.4f}" for level in levels)
    return (f".param tune_v={levels[0]:.4f}\n.control\nset cal_levels = ( {listed} )\n.endc\n"
            + blocks.include(root, BLOCKS_DECK))


def simulate_blocks(run, levels):
    log = run.simulate("cal_blocks", "Kokvane calibration model's block benches", block_deck(run.root, levels))
    read = levels_read(log)
    if len(read) != len(levels) or any(abs(got - want) > 5e-5 for got, want in zip(read, levels)):
        raise ReadingError(f"the block deck read levels {read}, expected {list(levels)}")
    return log


def print_parameters(models):
    """The model's parameters at each band edge, and the detector's and comparator's once."""
    for label, calibrated in zip(band.LABELS, models):
        mid = calibrated.tanks.detune(model.MID_CODE)
        parameters = {
            "k_deg": calibrated.core.tanks.slope_deg,
            "k_pins_deg": calibrated.core.pins.slope_deg,
            "phi0_deg": calibrated.core.tanks.offset_deg,
            "skew_mid_deg": calibrated.core.pins.at(mid) - calibrated.core.tanks.at(mid),
            "unseen_mid_deg": calibrated.core.unseen.at(mid),
            "d_mid_pct": 100 * mid,
            "step_deg": calibrated.slope_deg(),
        }
        for name, value in parameters.items():
            print(f"{name}_{label} = {value:.4f}")
    print(f"det_gain_mv_deg = {models[0].detector.gain_mv_deg:.4f}")
    print(f"det_offset_mv = {models[0].detector.offset_mv:.4f}")
    print(f"comp_trip_mv = {models[0].comparator.trip_mv:.4f}")


# THE BAND

def check_band(log, edges):
    """Each edge's core run must oscillate near the edge's frequency, or the table of edges is stale."""
    for index, edge in enumerate(edges, 1):
        read = core_frequency_ghz(log, index)
        if abs(read - edge.target_ghz) * 1e3 > BAND_CHECK_MHZ:
            raise ReadingError(f"the core ran at {read:.4f} GHz at vtune {edge.vtune_v} V, more than {BAND_CHECK_MHZ} MHz "
                               f"from the {edge.target_ghz} GHz edge; run make band")
    return True


@dataclass(frozen=True)
class BandOutcome:
    """The search at each band edge on that edge's model, and each code held at the other edge."""

    outcomes: tuple  # model.Outcome at each edge, low first
    held_other_deg: tuple  # the low edge's code at the high edge, and the high edge's at the low

    @property
    def err_after_deg(self):
        return max(outcome.err_after_abs_deg for outcome in self.outcomes)

    @property
    def err_before_deg(self):
        return max(outcome.err_before_abs_deg for outcome in self.outcomes)

    @property
    def err_held_other_deg(self):
        return max(abs(error) for error in self.held_other_deg)


def band_models(run):
    """The band's edges at this corner and the model at each, from one run of the block benches."""
    edges = band.edges_at(run.corner)
    log = simulate_blocks(run, tuple(edge.vtune_v for edge in edges))
    check_band(log, edges)
    return edges, read_models(run.folder, log, len(edges))


def calibrate_band(models):
    low, high = models
    outcomes = (model.calibrate(low), model.calibrate(high))
    held = (high.pin_error_deg(outcomes[0].calibration.code), low.pin_error_deg(outcomes[1].calibration.code))
    return BandOutcome(outcomes, held)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m kokvane.cal").parse_args(argv)
    try:
        run = blocks.Run()
        _, models = band_models(run)
        result = calibrate_band(models)
    except (blocks.SimulationError, band.BandError, ReadingError, model.ModelError) as error:
        print(f"kokvane.cal: {error}", file=sys.stderr)
        return 1

    print_parameters(models)
    for label, outcome in zip(band.LABELS, result.outcomes):
        print(f"code_{label} = {outcome.calibration.code}")
        print(f"done_{label} = {int(outcome.calibration.done)}")
        print(f"err_before_{label}_deg = {outcome.err_before_abs_deg:.4f}")
        print(f"err_after_{label}_deg = {outcome.err_after_abs_deg:.4f}")
    print(f"done = {int(all(outcome.calibration.done for outcome in result.outcomes))}")
    print(f"err_before_deg = {result.err_before_deg:.4f}")
    print(f"err_after_deg = {result.err_after_deg:.4f}")
    print(f"err_held_other_deg = {result.err_held_other_deg:.4f}")
    print(f"t_cal_us = {max(outcome.calibration.time_us for outcome in result.outcomes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from kokvane import band, cal, model, modelcheck, phase

CORNERS = ("tt", "slow", "fast")
NUMBER = cal.NUMBER

# tune_curve bench
TUNE_POINTS = (0.1, 0.35, 0.6, 0.85, 1.1)  # V
TUNE_LINE = re.compile(rf"tune_curve ({NUMBER}) ({NUMBER})")

# startup_wave bench
STARTUP_CORNER = "slow"
FINAL_WINDOW = (15e-9, 20e-9)  # as in the startup bench
SETTLED_FRACTION = 0.9
MIN_SAMPLES_PER_CYCLE = 4

# cal bench
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "kokvane.limits.toml"
CAL_FIGURES = ("err_before_deg", "err_after_deg")
SAMPLE_FOLDER = re.compile(r"(\w+?)_sample_(\d+)")

PLOTS = ("tuning", "phase_vs_code", "startup", "cal_histogram")
SIZE_IN = (6.4, 4.0)
DPI = 100


class PlotError(ValueError):
    pass


# RUN FOLDERS

def run_folder(root, bench, corner):
    return Path(root) / "spec" / bench / corner


def core_source(folder):
    """How the QVCO core was simulated in a signoff run folder, from the cells it wrote."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    if re.search(r"(?m)^\* qvco_core, extracted\b", text):
        return "extracted core"
    if re.search(r"(?im)^\.subckt qvco_core\s", text):
        return "schematic core"
    raise PlotError(f"{path}: no qvco_core in the run's cells")


# TUNING CURVE

def read_tune_log(text, source="log"):
    """Frequency in GHz against vtune from the tune_curve lines, sorted by vtune."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("tune_curve"):
            continue
        match = TUNE_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{source}: garbled line {line.strip()!r}")
        vtune, freq = float(match[1]), float(match[2])
        if not np.isfinite(freq) or freq <= 0:
            raise PlotError(f"{source}: frequency {match[2]} GHz at vtune {match[1]} V")
        key = round(vtune, 6)
        if key in found:
            raise PlotError(f"{source}: vtune {match[1]} V printed twice")
        found[key] = freq
    expected = {round(point, 6) for point in TUNE_POINTS}
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise PlotError(f"{source}: vtune points missing {missing}, unexpected {extra}")
    vtune = np.array(sorted(found))
    return vtune, np.array([found[key] for key in vtune])


def tuning_curves(root, corners=CORNERS):
    curves = {}
    for corner in corners:
        path = run_folder(root, "tune_curve", corner) / "run.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise PlotError(f"{path}: cannot read ({error.strerror})") from None
        curves[corner] = read_tune_log(text, str(path))
    return curves


# START-UP ENVELOPE

def enable_time(time, enable, source="en"):
    """First time en rises through half its top."""
    half = 0.5 * np.max(enable)
    if half <= 0:
        raise PlotError(f"{source}: en never rises")
    above = np.flatnonzero((enable[:-1] < half) & (enable[1:] >= half))
    if len(above) == 0:
        raise PlotError(f"{source}: en does not cross {half:g} V on the way up")
    k = above[0]
    return float(time[k] + (half - enable[k]) / (enable[k + 1] - enable[k]) * (time[k + 1] - time[k]))


def settled_period(time, signal, window, source="signal"):
    inside = (time >= window[0]) & (time <= window[1])
    edges = phase.rising_crossings(time[inside], signal[inside])
    if len(edges) - 1 < cal.MIN_CYCLES:
        raise PlotError(f"{source}: {max(len(edges) - 1, 0)} full cycles from {window[0]:g} to {window[1]:g} s, "
                        f"need at least {cal.MIN_CYCLES}")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def cycle_peaks(time, signal, start, period, source="signal"):
    """Highest value in each whole period from start on, and the time it is reached."""
    if not period > 0:
        raise PlotError(f"{source}: period {period:g} s")
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or count < 1:
        raise PlotError(f"{source}: no whole period from {start:g} s within {time[0]:g} to {time[-1]:g} s")
    times, peaks = [], []
    for cycle in range(count):
        begin = np.searchsorted(time, start + cycle * period)
        end = np.searchsorted(time, start + (cycle + 1) * period)
        if end - begin < MIN_SAMPLES_PER_CYCLE:
            raise PlotError(f"{source}: {end - begin} samples in the cycle from {time[begin]:g} s, "
                            f"need {MIN_SAMPLES_PER_CYCLE}")
        k = begin + int(np.argmax(signal[begin:end]))
        times.append(time[k])
        peaks.append(phase.vertex(time, signal, k))
    return np.array(times), np.array(peaks)


@dataclass
class Startup:
    enable_s: float
    times_s: np.ndarray  # each cycle's peak
    peaks_v: np.ndarray
    final_v: float
    t90_s: float  # from enable to the first cycle that reaches 90% of final_v


def startup_envelope(time, vi, enable, final_window=FINAL_WINDOW, source="waveform"):
    if time[-1] < final_window[1]:
        raise PlotError(f"{source}: ends at {time[-1]:g} s, before the final window's end at {final_window[1]:g} s")
    enable_s = enable_time(time, enable, source)
    period = settled_period(time, vi, final_window, source)
    times, peaks = cycle_peaks(time, vi, enable_s, period, source)
    final = times >= final_window[0]
    if not np.any(final):
        raise PlotError(f"{source}: no whole cycle in the final window")
    final_v = float(np.max(peaks[final]))
    if final_v <= 0:
        raise PlotError(f"{source}: no oscillation in the final window")
    reached = np.flatnonzero(peaks >= SETTLED_FRACTION * final_v)
    return Startup(enable_s, times, peaks, final_v, float(times[reached[0]] - enable_s))


def read_startup(path):
    try:
        names, data = phase.read_samples(path)
        signals = [phase.node_voltage(names, data, node, path) for node in ("tank_ip", "tank_in", "en")]
    except phase.PhaseError as error:
        raise PlotError(str(error)) from None
    return startup_envelope(data[:, 0], signals[0] - signals[1], signals[2], source=str(path))


# CALIBRATION SAMPLES

def read_command_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for name in CAL_FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S*)\s*$", text)
        if len(values) != 1:
            raise PlotError(f"{path}: {name} printed {len(values)} times, expected once")
        if not re.fullmatch(NUMBER, values[0]):
            raise PlotError(f"{path}: {name} is not a number: {values[0]!r}")
        figures[name] = float(values[0])
    return figures


def cal_errors(root, corners=CORNERS):
    """Each figure of CAL_FIGURES over the samples of each corner, in sample order."""
    folder = Path(root) / "spec" / "cal"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no cal runs")
    samples = {corner: [] for corner in corners}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if not match:
            raise PlotError(f"{path}: not a sample's folder (CORNER_sample_N)")
        if match[1] in samples:
            samples[match[1]].append((int(match[2]), read_command_log(path / "command.log")))
    errors = {}
    for corner, found in samples.items():
        if not found:
            raise PlotError(f"{folder}: no samples at {corner}")
        found.sort(key=lambda sample: sample[0])
        errors[corner] = {name: [figures[name] for _, figures in found] for name in CAL_FIGURES}
    return errors


def upper_limit(name, limits=LIMITS):
    """The max of the one row in the locked limits that judges the figure name."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{limits}: cannot read ({error})") from None
    found = [row for row in rows if row.get("figure") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise PlotError(f"{limits}: {len(found)} rows judge {name}, expected one with a max")
    return float(found[0]["max"])


def sample_folder(root, corner):
    return min((Path(root) / "spec" / "cal").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))


# PHASE ERROR AGAINST CODE

def held_errors(folder, label):
    return {code: modelcheck.held_error_deg(Path(folder) / f"hold_{code}_{label}.txt") for code in modelcheck.SLOPE_CODES}


def agree_models(folder):
    """The agree run's model at each band edge, low first."""
    try:
        log = (Path(folder) / "cal_blocks.log").read_text()
    except OSError as error:
        raise PlotError(f"{folder}/cal_blocks.log: cannot read ({error.strerror})") from None
    return cal.read_models(Path(folder), log, len(band.LABELS))


# DRAWING

def figure(title):
    drawing = Figure(figsize=SIZE_IN, dpi=DPI)
    drawing.suptitle(title, fontsize=9)
    return drawing


def label(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)


def save(drawing, run, path):
    drawing.savefig(path, metadata={"Software": "python3 -m kokvane.plots", "Source": run})


def draw_tuning(curves, source, run, path):
    drawing = figure(f"Tuning at code 32, {source}, {run}")
    axes = drawing.subplots()
    for corner, (vtune, freq) in curves.items():
        axes.plot(vtune, freq, marker="o", label=corner)
    label(axes, "vtune (V)", "oscillation frequency (GHz)")
    save(drawing, run, path)


def draw_phase_vs_code(models, held, source, run, path):
    """models and held by band edge: the model's curve and the whole circuit's held codes."""
    drawing = figure(f"Output phase error at tt, no mismatch, model and transistors, {source}, {run}")
    axes = drawing.subplots()
    codes = np.arange(model.TOP_CODE + 1)
    for edge, calibrated in models.items():
        line, = axes.plot(codes, [calibrated.pin_error_deg(int(code)) for code in codes], marker=".",
                          label=f"model, {edge} band edge")
        axes.plot(list(held[edge]), list(held[edge].values()), linestyle="none", marker="s", color=line.get_color(),
                  label=f"transistors, {edge} band edge")
    axes.axhline(0.0, color="black", linewidth=0.5)
    label(axes, "code (round low)", "phase error, Q lag less 90 (deg)")
    save(drawing, run, path)


def draw_startup(startup, source, run, path):
    drawing = figure(f"Start-up at {STARTUP_CORNER}, vtune 0.6 V, code 32, {source}, {run}")
    axes = drawing.subplots()
    axes.plot(1e9 * (startup.times_s - startup.enable_s), 1e3 * startup.peaks_v, label="tank I, peak per cycle")
    axes.axhline(1e3 * SETTLED_FRACTION * startup.final_v, color="gray", linestyle="--", label="90 % of the final peak")
    axes.axvline(1e9 * startup.t90_s, color="gray", linestyle=":", label=f"reached at {1e9 * startup.t90_s:.2f} ns")
    label(axes, "time from enable (ns)", "differential peak (mV)")
    save(drawing, run, path)


def draw_cal_histogram(errors, limit, source, run, path):
    drawing = figure(f"Phase error over mismatch samples, model from {source}, {run}")
    before, after = drawing.subplots(1, 2)

    # one set of bins a panel, so the corners' bars line up
    for axes, name in ((before, "err_before_deg"), (after, "err_after_deg")):
        largest = max(max(figures[name]) for figures in errors.values())
        bins = np.linspace(0.0, 1.05 * largest if largest > 0 else 1.0, 16)
        for corner, figures in errors.items():
            axes.hist(figures[name], bins=bins, histtype="step",
                      label=f"{corner}, {len(figures[name])} samples, worst {max(figures[name]):.2f}")
    after.axvline(limit, color="red", linestyle="--", label=f"limit {limit:g} deg")

    before.set_title("at code 32, before trim", fontsize=9)
    after.set_title("at the search's code", fontsize=9)
    for axes in (before, after):
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        label(axes, "|phase error| (deg)", "samples")
    drawing.tight_layout()
    save(drawing, run, path)


# COMMAND LINE

def make(name, signoff, datasheet, out):
    target = out / f"{name}.png"
    if name == "tuning":
        root = Path(datasheet) / "tune_curve"
        draw_tuning(tuning_curves(root), core_source(run_folder(root, "tune_curve", "tt")), "tune_curve runs", target)
    elif name == "phase_vs_code":
        folder = run_folder(signoff, "agree", "tt")
        models = dict(zip(band.LABELS, agree_models(folder)))
        held = {label: held_errors(folder, label) for label in band.LABELS}
        draw_phase_vs_code(models, held, core_source(folder), "agree run", target)
    elif name == "startup":
        folder = run_folder(Path(datasheet) / "startup_wave", "startup_wave", STARTUP_CORNER)
        draw_startup(read_startup(folder / "startup_wave.txt"), core_source(folder), "startup_wave run", target)
    elif name == "cal_histogram":
        errors = cal_errors(signoff)
        draw_cal_histogram(errors, upper_limit("cal.err_after_deg"), core_source(sample_folder(signoff, "tt")), "cal runs",
                           target)
    else:
        raise PlotError(f"no plot named {name}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokvane.plots")
    parser.add_argument("signoff", help="a signoff run's folder, such as build/signoff/kokvane")
    parser.add_argument("datasheet", help="the folder of the datasheet's own runs, such as build/datasheet")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    arguments = parser.parse_args(argv)

    status = 0
    for name in arguments.only:
        try:
            print(f"wrote {make(name, Path(arguments.signoff), Path(arguments.datasheet), Path(arguments.out))}")
        except (PlotError, cal.ReadingError, model.ModelError) as error:
            print(f"kokvane.plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

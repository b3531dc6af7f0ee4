import math

import numpy as np

# Time constants tried for the detector's two-pole low-pass, in seconds
SLOW_POLES = np.geomspace(1e-9, 30e-9, 80)
FAST_POLES = np.geomspace(0.05e-9, 2e-9, 30)


class SettleError(ValueError):
    pass


def period_mean(time, signal, period):
    """The signal averaged over one period at each point of a uniform grid, which removes ripple at
    the period and its harmonics."""
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise SettleError(f"a run of {time[-1] - time[0]:g} s is too short to average over {period:g} s")
    points = 40
    grid = np.arange(time[0], time[-1], period / points)
    values = np.interp(grid, time, signal)
    kernel = np.ones(points) / points
    averaged = np.convolve(values, kernel, mode="valid")
    return grid[: len(averaged)] + period / 2, averaged


def settled_levels(time, signal, segments):
    """Levels that SIGNAL settles toward in each segment (start, stop) of a run through a linear
    two-pole network whose input steps at each segment's start. Each segment is fitted with its own
    level and two exponentials whose time constants are shared by all segments."""
    if not segments:
        raise SettleError("no segments to fit")
    pieces = []
    for start, stop in segments:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise SettleError(f"fewer than 10 samples between {start:g} and {stop:g} s")
        pieces.append((time[inside] - start, signal[inside]))

    def fit(slow, fast):
        residual, levels = 0.0, []
        for elapsed, values in pieces:
            basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / slow), np.exp(-elapsed / fast)])
            solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
            residual += float(np.sum((basis @ solution - values) ** 2))
            levels.append(float(solution[0]))
        return residual, levels, slow, fast

    # a coarse grid, then a fine one around its best point, which must lie inside the grid
    best = min((fit(slow, fast) for slow in SLOW_POLES for fast in FAST_POLES[FAST_POLES < slow / 2]), key=lambda found: found[0])
    if best[2] in (SLOW_POLES[0], SLOW_POLES[-1]):
        raise SettleError(f"the slow time constant {best[2]:g} s sits at the end of the range tried")
    for _ in range(2):
        _, _, slow, fast = best
        candidates = [fit(slow * ratio_slow, fast * ratio_fast)
                      for ratio_slow in np.geomspace(0.93, 1.07, 15) for ratio_fast in np.geomspace(0.85, 1.15, 15)
                      if fast * ratio_fast < slow * ratio_slow / 2]
        best = min([best, *candidates], key=lambda found: found[0])
    residual, levels, slow, fast = best
    if not all(math.isfinite(level) for level in levels):
        raise SettleError("the fit gave no finite level")
    return levels, slow, fast

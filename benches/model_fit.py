# ----------------------------------------------------------------------------
# model_fit.py   model parameters fitted to transistor records
# ----------------------------------------------------------------------------
import numpy as np


class FitError(Exception):
    pass


def _checked(*arrays, least=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].size
    if any(array.ndim != 1 or array.size != size for array in arrays):
        raise FitError("records of unequal length")
    if size < least:
        raise FitError(f"{size} points, at least {least} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a record holds a value that is not finite")
    return arrays


# ---- transfer ---------------------------------------------------------------

def fit_line(x, y):
    """Offset and gain of y = offset + gain x, least squares."""
    x, y = _checked(x, y, least=2)
    if np.ptp(x) == 0:
        raise FitError("every input is the same")
    gain, offset = np.polyfit(x, y, 1)
    return offset, gain


def fit_transfer(x, y):
    """Offset, gain and third-order coefficient of y over x, least squares.

    The second-order term is fitted too, so that an even error does not leak
    into the odd coefficients, but it is not returned.
    """
    x, y = _checked(x, y, least=5)
    if np.unique(x).size < 4:
        raise FitError("fewer than four distinct inputs")
    a3, _, gain, offset = np.polyfit(x, y, 3)
    return offset, gain, a3


# ---- settling -----------------------------------------------------------------

def settled(start, target, t, tau, slew, delay=0.0):
    """Hold from start to target: after `delay`, slew at `slew` until the
    remaining step is slew * tau, then settle with tau.

    The same equations as the model's, t from the falling clock edge.
    """
    t = np.asarray(t, dtype=float) - delay
    step = target - start
    knee = slew * tau
    if abs(step) <= knee:
        value = target - step * np.exp(-np.maximum(t, 0) / tau)
    else:
        sign = np.sign(step)
        lead = (abs(step) - knee) / slew
        value = np.where(t < lead, start + sign * slew * t, target - sign * knee * np.exp(-np.maximum(t - lead, 0) / tau))
    return np.where(t <= 0, start, value)


def fit_settling(t, value, target, delays=None):
    """Delay, time constant and slew rate whose settled() curve fits a hold, least squares.

    t runs from the falling clock edge and value is the differential output
    over the hold; the curve starts at value[0] and ends at target. For each
    delay of a grid, tau and slew are searched on a coarse grid refined around
    its best point; the best delay is then refined the same way.
    """
    t, value = _checked(t, value, least=8)
    if np.any(np.diff(t) <= 0):
        raise FitError("time does not rise")
    if abs(target - value[0]) < 1e-3:
        raise FitError("the hold makes no step to fit")
    delays = np.arange(0.0, 6.01, 0.25) if delays is None else np.asarray(delays, dtype=float)

    def cost(delay, tau, slew):
        return np.mean((settled(value[0], target, t, tau, slew, delay) - value) ** 2)

    def search(delay):
        taus = np.geomspace(0.05, 50.0, 31)
        slews = np.geomspace(1e-3, 10.0, 31)
        for _ in range(4):
            costs = np.array([[cost(delay, tau, slew) for slew in slews] for tau in taus])
            row, column = np.unravel_index(np.argmin(costs), costs.shape)
            found = costs[row, column], delay, taus[row], slews[column]
            tau_ratio = taus[min(row + 1, taus.size - 1)] / taus[max(row - 1, 0)]
            slew_ratio = slews[min(column + 1, slews.size - 1)] / slews[max(column - 1, 0)]
            taus = found[2] * np.geomspace(tau_ratio ** -0.5, tau_ratio ** 0.5, 11)
            slews = found[3] * np.geomspace(slew_ratio ** -0.5, slew_ratio ** 0.5, 11)
        return found

    coarse = min((search(delay) for delay in delays), key=lambda found: found[0])
    step = delays[1] - delays[0] if delays.size > 1 else 0.0
    fine = min((search(delay) for delay in coarse[1] + np.linspace(-step / 2, step / 2, 5)),
               key=lambda found: found[0])
    best = min(coarse, fine, key=lambda found: found[0])
    return best[1], best[2], best[3], float(np.sqrt(best[0]))


# ---- comparison ---------------------------------------------------------------

def worst_difference(first, second):
    """Largest magnitude of the difference of two records of held values."""
    first, second = _checked(first, second, least=1)
    return float(np.max(np.abs(first - second)))

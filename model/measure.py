import numpy as np


class MeasureError(ValueError):
    pass


def sample(time, values, at):
    """Linear interpolation of a waveform at the times at, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    at_array = np.atleast_1d(np.asarray(at, dtype=float))
    if time.size < 2 or time.size != values.size:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    if np.any(at_array < time[0]) or np.any(at_array > time[-1]):
        raise MeasureError(f"sample time outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    result = np.interp(at_array, time, values)
    return result if np.ndim(at) else float(result[0])


def window(time, values, start, stop):
    """Points of a waveform between start and stop; at least three are needed."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
    return time[keep], values[keep]


def falling_edges(time, values, threshold):
    """Times where a waveform falls through threshold, by linear interpolation."""
    values = np.asarray(values, dtype=float)
    time = np.asarray(time, dtype=float)
    above = values > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (values[index] - threshold) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, values, threshold):
    """Times where a waveform rises through threshold, by linear interpolation."""
    return falling_edges(time, -np.asarray(values, dtype=float), -threshold)


def edge_after(edges, start, limit):
    """The first edge within limit after start."""
    later = [edge for edge in edges if start <= edge <= start + limit]
    if not later:
        raise MeasureError(f"no edge within {limit * 1e9:.0f} ns after {start * 1e6:.4f} us")
    return later[0]


def worst(errors):
    """Index and magnitude of the largest absolute error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no errors, or errors not finite")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index]))


def polynomial_fit(x, y, order):
    """Coefficients, lowest order first, of a least-squares polynomial."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size <= order:
        raise MeasureError(f"{x.size} points cannot fit order {order}")
    return np.polynomial.polynomial.polyfit(x, y, order)


def exponential_fit(time, values, count, tau_range):
    """Settled value, amplitudes and time constants of a sum of count decaying exponentials.

    Time constants are scanned on a logarithmic grid and the rest solved by least squares,
    so the fit is deterministic and needs no starting guess.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 * count + 2:
        raise MeasureError("too few points for the exponential fit")
    origin = time[0]
    grid = np.geomspace(tau_range[0], tau_range[1], 48)
    best = None
    if count == 1:
        candidates = [(tau,) for tau in grid]
    elif count == 2:
        candidates = [(first, second) for i, first in enumerate(grid) for second in grid[i + 4:]]
    else:
        raise MeasureError("one or two exponentials only")
    for taus in candidates:
        basis = np.column_stack([np.ones_like(time)] + [np.exp(-(time - origin) / tau) for tau in taus])
        coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coefficients, taus)
    _, coefficients, taus = best
    return {"origin": origin, "settled": float(coefficients[0]),
            "amplitudes": [float(a) for a in coefficients[1:]], "taus": [float(t) for t in taus],
            "rms": float(np.sqrt(best[0] / time.size))}


def exponential_value(fit, time):
    time = np.asarray(time, dtype=float)
    value = fit["settled"] + 0 * time
    for amplitude, tau in zip(fit["amplitudes"], fit["taus"]):
        value = value + amplitude * np.exp(-(time - fit["origin"]) / tau)
    return value


def delayed_polynomial_fit(time, change, current, onset, order, delays, leakage=0.0, leak_start=None):
    """Fit change(t) = F(current (t - onset - delay) + leakage (t - leak_start)), F a polynomial with F(0) = 0.

    Charge is taken in pC, and the coefficients of F, from order 1 up, are in V/pC to the power.
    """
    time = np.asarray(time, dtype=float)
    change = np.asarray(change, dtype=float)
    leak_start = onset if leak_start is None else leak_start
    best = None
    for delay in delays:
        charge = 1e12 * (current * (time - onset - delay) + leakage * (time - leak_start))
        basis = np.column_stack([charge ** power for power in range(1, order + 1)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, change, rcond=None)
        residual = float(np.sum((basis @ coefficients - change) ** 2))
        if best is None or residual < best[0]:
            best = (residual, delay, coefficients)
    residual, delay, coefficients = best
    if delay in (delays[0], delays[-1]):
        raise MeasureError(f"lag fit ended at the edge of its range ({delay * 1e9:.2f} ns)")
    return float(delay), [float(c) for c in coefficients], float(np.sqrt(residual / time.size))

"""Loop-model parameters fitted from block simulations of the OTA and the comparator."""

import math

import numpy as np


class FitError(ValueError):
    """A curve cannot give the parameter asked for."""


def _curve(x, y, minimum, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < minimum:
        raise FitError(f"{name}: at least {minimum} points of two equal columns are needed, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: values that are not finite")
    order = np.argsort(x)
    return x[order], y[order]


# DC TRANSFER
def gain_curve(vid, vod, drop=10.0):
    """DC gain, third-order static term and output swing limits from a closed-loop DC sweep.

    vid is the OTA's differential input and vod its differential output. The static input
    that holds vod is fitted as vod / gain + cubic * vod^3 over 80% of the swing. The swing
    limits are the outputs at which the incremental gain has fallen by drop from its value
    at the centre.
    """
    vod, vid = _curve(vod, vid, 9, "DC transfer")
    if np.any(np.diff(vod) <= 0):
        raise FitError("DC transfer: the output does not rise monotonically along the sweep")
    slope = np.gradient(vid, vod)
    centre = int(np.argmin(np.abs(vod)))
    if vod[0] > -0.05 or vod[-1] < 0.05:
        raise FitError(f"DC transfer: the output spans {vod[0]:.3g} to {vod[-1]:.3g} V, not both signs")
    sign = 1.0 if slope[centre] > 0 else -1.0
    vid = sign * (vid - np.interp(0.0, vod, vid))
    slope = sign * slope
    near = np.abs(vod) < 0.05
    gain = 1.0 / float(np.median(slope[near]))
    if gain <= 0:
        raise FitError("DC transfer: the gain at the centre is not positive")
    high = centre
    while high + 1 < vod.size and 0 < slope[high + 1] < drop / gain:
        high += 1
    low = centre
    while low > 0 and 0 < slope[low - 1] < drop / gain:
        low -= 1
    clip_high, clip_low = float(vod[high]), float(vod[low])
    if clip_high <= 0 or clip_low >= 0:
        raise FitError("DC transfer: no output swing around the centre")
    inside = (vod > 0.8 * clip_low) & (vod < 0.8 * clip_high)
    residual = vid[inside] - vod[inside] / gain
    cube = vod[inside] ** 3
    cubic = float(np.dot(cube, residual) / np.dot(cube, cube))
    return {"gain": gain, "cubic": cubic, "clip_high": clip_high, "clip_low": clip_low}


# GM CURVE
def gm_curve(vid, current):
    """Pair current difference fitted as imax * tanh(vid / vlin); gm = imax / vlin at the centre."""
    vid, current = _curve(vid, current, 9, "gm curve")
    current = current - np.interp(0.0, vid, current)
    span = float(np.max(np.abs(vid)))

    def residual(vlin):
        shape = np.tanh(vid / vlin)
        imax = float(np.dot(shape, current) / np.dot(shape, shape))
        return float(np.sum((current - imax * shape) ** 2)), imax

    candidates = np.geomspace(span / 100, span * 100, 200)
    best = min(candidates, key=lambda value: residual(value)[0])
    low, high = best / 1.05, best * 1.05
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if residual(first)[0] < residual(second)[0]:
            high = second
        else:
            low = first
    vlin = (low + high) / 2
    error, imax = residual(vlin)
    scale = float(np.sqrt(np.mean(current ** 2)))
    if scale == 0 or math.sqrt(error / current.size) > 0.05 * scale:
        raise FitError("gm curve: a tanh does not fit the current within 5% rms")
    sign = 1.0 if imax >= 0 else -1.0
    imax = abs(imax)
    return {"imax": imax, "vlin": vlin, "gm": imax / vlin, "sign": sign}


# AC
def gain_bandwidth(frequency, magnitude):
    """Gain-bandwidth product of the single-pole region, where the gain lies between 10 and a
    tenth of its DC value, or for a DC gain below 100, the DC gain times the -3 dB frequency.

    The product is read there, not at the unity-gain crossing, because the pair's own
    capacitances feed the wells through to the output and can hold the gain near 1 over
    decades once the pair is weak.
    """
    frequency, magnitude = _curve(frequency, magnitude, 3, "AC gain")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise FitError("AC gain: frequencies and magnitudes must be positive")
    if magnitude[0] < 100:
        return _pole_product(frequency, magnitude)
    region = (magnitude > 10) & (magnitude < magnitude[0] / 10)
    if np.count_nonzero(region) < 3:
        raise FitError(f"AC gain: fewer than 3 points between a gain of 10 and {magnitude[0] / 10:.3g}")
    return float(np.median(magnitude[region] * frequency[region]))


def _pole_product(frequency, magnitude):
    """DC gain times the -3 dB frequency, for an amplifier whose DC gain is below 100 and so
    has no region between a gain of 10 and a tenth of its DC value."""
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise FitError(f"AC gain: a DC gain of {magnitude[0]:.3g} that never falls by 3 dB")
    k = below[0]
    # log-frequency interpolation between the two points around the -3 dB level
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    corner = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    return float(magnitude[0] * corner)


# STEP
def step_response(time, output, start, skip=20e-9):
    """Largest output rate (V/s) and settling time constant (s) of a step applied at start.

    The rate is read from skip after the step, past the edge's feedthrough. The time
    constant is that of a single pole reaching 1% at the time where the error last exceeds
    1% of the step, so that ringing counts against it.
    """
    time, output = _curve(time, output, 20, "step")
    after = time >= start
    if np.count_nonzero(after) < 10 or np.count_nonzero(~after) < 2:
        raise FitError(f"step: the record does not span the step at {start:.3g} s")
    initial = float(np.interp(start, time, output))
    final = float(output[-1])
    size = final - initial
    if size == 0:
        raise FitError("step: the output does not move")
    late = time >= start + skip
    rate = np.diff(output[late]) / np.diff(time[late])
    if rate.size < 5:
        raise FitError("step: too few points after the edge")
    error = np.abs((output - final) / size)
    outside = np.flatnonzero(after & (error > 0.01))
    if outside.size == 0:
        raise FitError("step: the output never leaves 1% of its final value")
    tail = output[time >= start + 0.9 * (time[-1] - start)]
    if outside[-1] >= time.size - 5 or np.ptp(tail) > 0.01 * abs(size):
        raise FitError("step: the output has not settled within 1% by the end of the record")
    settle = float(time[outside[-1] + 1]) - start
    return {"slew": float(np.max(np.abs(rate))), "tau": settle / math.log(100), "step": size}


# NOISE
def noise_floor(frequency, density, fmax=50e3):
    """Thermal floor S (V2/Hz) and flicker coefficient K (V2) of density = S + K / f up to fmax.

    The fit weighs every point by its own density, so both ends of the range count.
    """
    frequency, density = _curve(frequency, density, 6, "noise")
    keep = (frequency > 0) & (frequency <= fmax)
    if np.count_nonzero(keep) < 6:
        raise FitError(f"noise: fewer than 6 points up to {fmax:.3g} Hz")
    f, d = frequency[keep], density[keep]
    if np.any(d <= 0):
        raise FitError("noise: a density is not positive")
    basis = np.column_stack([1.0 / d, 1.0 / (f * d)])
    (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(d), rcond=None)
    if floor <= 0 or flicker < 0:
        raise FitError(f"noise: the fit gives floor {floor:.3g} and flicker {flicker:.3g}, not both positive")
    return {"thermal": float(floor), "flicker": float(flicker), "corner": float(flicker / floor)}


# COMPARATOR
def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("comparator: no finite offsets")
    return float(values[int(np.argmax(np.abs(values)))])

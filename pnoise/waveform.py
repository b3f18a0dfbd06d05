import numpy as np

from .errors import PnoiseError


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise PnoiseError("time and value arrays differ in shape")
    if len(time) < 8:
        raise PnoiseError(f"waveform has only {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise PnoiseError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise PnoiseError("waveform time is not strictly increasing")
    return time, value


def _root(time, value, index):
    # Local cubic through four points around the sign change, so that the
    # crossing error stays well below the femtosecond shifts a kick causes.
    low = max(index - 1, 0)
    high = min(index + 3, len(time))
    if high - low < 4:
        low, high = max(high - 4, 0), min(low + 4, len(time))
    origin = time[index]
    scale = time[index + 1] - time[index]
    x = (time[low:high] - origin) / scale
    coefficients = np.polyfit(x, value[low:high], min(3, high - low - 1))
    for root in np.roots(coefficients):
        if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9:
            return origin + root.real * scale
    fraction = value[index] / (value[index] - value[index + 1])
    return origin + fraction * scale


def crossings(time, value, start=None, stop=None, edge="both"):
    """Zero-crossing times and edge signs (+1 rising, -1 falling) within [start, stop]."""
    time, value = _check(time, value)
    sign = np.sign(value)
    sign[sign == 0] = 1
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    times = np.array([_root(time, value, i) for i in index])
    edges = np.where(value[index + 1] > value[index], 1, -1)
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    if edge == "rising":
        keep &= edges > 0
    elif edge == "falling":
        keep &= edges < 0
    return times[keep], edges[keep]


def period(time, value, start=None, stop=None, minimum_cycles=3):
    """Mean period from rising crossings, with the spread of single periods."""
    rising, _ = crossings(time, value, start, stop, edge="rising")
    if len(rising) < minimum_cycles + 1:
        raise PnoiseError(
            f"only {len(rising)} rising zero crossings between {start} and {stop} s, "
            f"need {minimum_cycles + 1}")
    spans = np.diff(rising)
    mean = (rising[-1] - rising[0]) / (len(rising) - 1)
    return mean, float(np.max(np.abs(spans - mean)) / mean)


def _extreme(time, value, index):
    if index == 0 or index == len(time) - 1:
        return value[index]
    x = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(x, value[index - 1:index + 2], 2)
    if a == 0:
        return value[index]
    peak = -b / (2 * a)
    if not x[0] <= peak <= x[2]:
        return value[index]
    return c - b * b / (4 * a)


def cycle_amplitudes(time, value, start, stop):
    """Half peak-to-peak of each whole cycle between rising crossings."""
    time, value = _check(time, value)
    rising, _ = crossings(time, value, start, stop, edge="rising")
    if len(rising) < 2:
        raise PnoiseError(f"no whole cycle between {start} and {stop} s")
    amplitudes = []
    for left, right in zip(rising[:-1], rising[1:]):
        inside = np.nonzero((time >= left) & (time <= right))[0]
        if len(inside) < 8:
            raise PnoiseError("fewer than 8 time points in one cycle, the step is too coarse")
        top = inside[np.argmax(value[inside])]
        bottom = inside[np.argmin(value[inside])]
        amplitudes.append(0.5 * (_extreme(time, value, top) + _extreme(time, -value, bottom)))
    return np.array(amplitudes)


def phase_shift(reference_time, reference, time, value, start, stop, nominal_period):
    """Phase lead in rad of a waveform against a reference over [start, stop].

    Every zero crossing of the reference in the window is matched with the
    nearest crossing of the same edge in the other waveform, and the mean time
    difference is turned into phase at the nominal period.
    """
    ref_times, ref_edges = crossings(reference_time, reference, start, stop)
    margin = 0.5 * nominal_period
    times, edges = crossings(time, value, start - margin, stop + margin)
    if len(ref_times) < 4:
        raise PnoiseError(
            f"reference has {len(ref_times)} zero crossings between {start} and {stop} s, need 4")
    if time[-1] < stop or reference_time[-1] < stop:
        raise PnoiseError(f"waveform ends before the phase window closes at {stop} s")
    differences = []
    for moment, edge in zip(ref_times, ref_edges):
        same = times[edges == edge]
        if len(same) == 0:
            raise PnoiseError("waveform has no crossing of the matching edge")
        nearest = same[np.argmin(np.abs(same - moment))]
        if abs(nearest - moment) > 0.25 * nominal_period:
            raise PnoiseError(
                f"crossing near {moment:.4e} s is {abs(nearest - moment) / nominal_period:.3f} "
                "periods away from the reference, more than a quarter")
        differences.append(nearest - moment)
    differences = np.array(differences)
    return float(-2 * np.pi * np.mean(differences) / nominal_period)


def phase_track(reference_time, reference, time, value, nominal_period):
    """Phase lead in rad of a waveform at every zero crossing of the reference.

    Each reference crossing is matched with the nearest crossing of the same edge in the
    other waveform. Returns the reference crossing times and the phase at each.
    """
    ref_times, ref_edges = crossings(reference_time, reference)
    times, edges = crossings(time, value)
    phases = np.empty(len(ref_times))
    for edge in (1, -1):
        wanted = ref_edges == edge
        candidates = times[edges == edge]
        if len(candidates) < 2:
            raise PnoiseError("waveform has too few crossings to follow its phase")
        index = np.clip(np.searchsorted(candidates, ref_times[wanted]), 1, len(candidates) - 1)
        pair = np.stack([candidates[index - 1], candidates[index]])
        nearest = pair[np.argmin(np.abs(pair - ref_times[wanted]), axis=0),
                       np.arange(np.count_nonzero(wanted))]
        difference = nearest - ref_times[wanted]
        if np.any(np.abs(difference) > 0.25 * nominal_period):
            raise PnoiseError("a crossing lies more than a quarter period from the reference")
        phases[wanted] = -2 * np.pi * difference / nominal_period
    return ref_times, phases

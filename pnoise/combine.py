import numpy as np

OFFSETS = ((1e6, "1mhz"), (1e5, "100khz"))


def hajimiri_lee(h, density, offset_hz, white_index, offset_index, flicker=True):
    """Single-sideband phase noise (linear, per Hz) of one source at one offset.

    h is the sensitivity in rad/C at the phases, density the one-sided current
    noise in A^2/Hz at the phases (or one row for a stationary source), with
    columns for each analysed frequency.
    """
    h = np.asarray(h, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), (len(h),) + np.shape(density)[-1:])
    omega = 2 * np.pi * offset_hz
    white = density[:, white_index]
    result = np.mean(h ** 2 * white) / (2 * omega ** 2)
    if flicker:
        excess = np.clip(density[:, offset_index] - white, 0.0, None)
        result += np.mean(h * np.sqrt(excess)) ** 2 / (2 * omega ** 2)
    return float(result)


def modulation(gain_hz_per_v, density_v2, offset_hz):
    return float(gain_hz_per_v ** 2 * density_v2 / (2 * offset_hz ** 2))


def dbc(value):
    return float(10 * np.log10(value))

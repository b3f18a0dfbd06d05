import math
import tomllib
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.integrate import quad

# Differential inductance of circuit/coil.spice: 2 x 0.109 nH with K 0.6.
L_DIFF = 2 * 0.109e-9 * (1 + 0.6)
CODES = 8


class FitError(Exception):
    pass


@dataclass
class TankParameters:
    """Parameters of model/oditankvco.va, under the same names."""
    c_fix: float
    c_unit: float
    c_var: float
    c_var_code: float
    v_mid: float
    v_width: float
    l_diff: float = L_DIFF
    r_loss: float = 300.0
    g_neg: float = 2 / 300.0
    i_lim: float = 1.3e-3

    def instance_line(self):
        return " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))

    def write(self, path, header):
        lines = [f"# {line}" for line in header.splitlines()]
        lines += [f"{name} = {value:.6g}" for name, value in asdict(self).items()]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
        names = {field.name for field in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise FitError(f"{path} holds unknown parameters {sorted(unknown)}")
        missing = names - set(values) - {"l_diff", "r_loss", "g_neg", "i_lim"}
        if missing:
            raise FitError(f"{path} lacks parameters {sorted(missing)}")
        return cls(**{name: float(value) for name, value in values.items()})


# TUNING CURVE
def varactor_share(params, vtune):
    return 1 / (1 + np.exp((np.asarray(vtune) - params.v_mid) / params.v_width))


def capacitance(params, code, vtune):
    code = np.asarray(code, dtype=float)
    span = params.c_var + code * params.c_var_code
    return params.c_fix + code * params.c_unit + span * varactor_share(params, vtune)


def frequency(params, code, vtune):
    return 1 / (2 * math.pi * np.sqrt(params.l_diff * capacitance(params, code, vtune)))


def tuning_gain(params, code, vtune):
    """df/dvtune in Hz/V: -f/(2C) dC/dvtune."""
    code = np.asarray(code, dtype=float)
    share = varactor_share(params, vtune)
    slope = -(params.c_var + code * params.c_var_code) * share * (1 - share) / params.v_width
    return -frequency(params, code, vtune) / (2 * capacitance(params, code, vtune)) * slope


def capacitance_from_frequency(freq_hz, l_diff=L_DIFF):
    return 1 / ((2 * math.pi * np.asarray(freq_hz)) ** 2 * l_diff)


def fit_tuning(points, l_diff=L_DIFF):
    """Fit of the tuning curve to (code, vtune, f in Hz) points.

    For a given varactor midpoint and width the capacitance is linear in the other four
    parameters, so those come from a weighted linear solve inside a search over the two.
    """
    points = np.asarray(points, dtype=float)
    codes, tunes, freqs = points.T
    if len(set(codes)) < 2:
        raise FitError("the fit needs points on two band codes at least")
    if len(points) < 6:
        raise FitError(f"{len(points)} points can't fix six parameters")
    caps = capacitance_from_frequency(freqs, l_diff)

    def linear_part(v_mid, v_width):
        share = 1 / (1 + np.exp((tunes - v_mid) / v_width))
        matrix = np.column_stack([np.ones_like(codes), codes, share, codes * share]) / caps[:, None]
        solution, *_ = np.linalg.lstsq(matrix, np.ones_like(caps), rcond=None)
        return solution, matrix @ solution - 1

    def residual(vector):
        return linear_part(*vector)[1]

    # Coarse search, then a local refinement
    grid = [(mid, width) for mid in np.linspace(tunes.min(), tunes.max(), 17)
            for width in np.geomspace(0.03, 0.6, 15)]
    start = min(grid, key=lambda pair: float(np.sum(residual(pair) ** 2)))
    result = least_squares(residual, start, bounds=([-1.0, 0.02], [2.5, 2.0]), xtol=1e-12, ftol=1e-14)
    if not result.success:
        raise FitError(f"the tuning fit did not converge: {result.message}")
    v_mid, v_width = result.x
    (c_fix, c_unit, c_var, c_var_code), _ = linear_part(v_mid, v_width)
    params = TankParameters(*(float(value) for value in (c_fix, c_unit, c_var, c_var_code, v_mid, v_width)),
                            l_diff=l_diff)
    if min(c_fix, c_unit, c_var, c_var + (CODES - 1) * c_var_code) <= 0:
        raise FitError(f"the fit gives a capacitance that is not positive: {params}")
    return params


# SWING
def fundamental_current(amplitude, g_neg, i_lim):
    """Fundamental of i_lim tanh(g_neg v / i_lim) for v = amplitude sin(theta)."""
    def integrand(theta):
        return i_lim * math.tanh(g_neg * amplitude * math.sin(theta) / i_lim) * math.sin(theta)
    value, _ = quad(integrand, 0, 2 * math.pi, limit=200)
    return value / math.pi


def swing_amplitude(g_neg, i_lim, r_loss):
    """Differential peak where the pair's fundamental equals the loss current."""
    if g_neg * r_loss <= 1:
        return 0.0
    def balance(amplitude):
        return fundamental_current(amplitude, g_neg, i_lim) - amplitude / r_loss
    return brentq(balance, 1e-6, 4 * i_lim * r_loss)


def fit_current_limit(swing_vpk, g_neg, r_loss):
    """i_lim that sets the given differential peak swing."""
    def error(i_lim):
        return swing_amplitude(g_neg, i_lim, r_loss) - swing_vpk
    return float(brentq(error, 1e-6, 1.0))

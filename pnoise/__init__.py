"""Phase-noise estimate of an LC oscillator from impulse sensitivity and .noise in ngspice."""

from .errors import PnoiseError

__all__ = ["PnoiseError"]

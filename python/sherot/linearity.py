"""Static errors of a transfer curve: fitted-line error and endpoint INL, both in LSB."""

import numpy as np


def _arrays(codes, values):
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.shape != values.shape or codes.ndim != 1 or codes.size < 3:
        raise ValueError("codes and values must be two equal 1-D records of three or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold a non-finite sample")
    return codes, values


def line_errors(codes, values):
    """Each sample's error from a line fitted for gain and offset, in LSB of that line (sample minus line)."""
    codes, values = _arrays(codes, values)
    gain, offset = np.polyfit(codes, values, 1)
    if gain <= 0:
        raise ValueError(f"the fitted gain {gain:g} is not positive, so the output does not rise with the code")
    return (values - (offset + gain * codes)) / gain


def endpoint_inl(values):
    """INL of a full code sweep against the line through its end points, in LSB of that line."""
    values = np.asarray(values, float)
    codes, values = _arrays(np.arange(values.size), values)
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if lsb <= 0:
        raise ValueError(f"the end-point step {lsb:g} is not positive, so the output does not rise with the code")
    return (values - (values[0] + lsb * codes)) / lsb


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, float)
    return float(errors[np.argmax(np.abs(errors))])

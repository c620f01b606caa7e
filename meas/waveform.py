"""Time-domain figures read from simulated waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("non-finite waveform")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    return time, value


def at(time, value, instants):
    time, value = _check(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError("an instant lies outside the simulated time")
    return np.interp(instants, time, value)


def settling_error(time, value, instant, final):
    """Signed error of the waveform at `instant` against `final`."""
    return float(at(time, value, instant)[0] - final)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise WaveformError("no finite errors to compare")
    return float(errors[np.argmax(np.abs(errors))])

"""Fundamental of a transient waveform over whole drive periods, and phases between two of them."""

import cmath
import math

import numpy


class WaveformError(Exception):
    """A waveform from which no fundamental can be taken."""


def _checked(times, values, name):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise WaveformError(f"{name}: {times.size} times but {values.size} values")
    if times.size < 2:
        raise WaveformError(f"{name}: fewer than two points")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise WaveformError(f"{name}: a time or value is not a finite number")
    if numpy.any(numpy.diff(times) < 0):
        raise WaveformError(f"{name}: the times do not rise")
    return times, values


def _window(times, values, start, stop):
    """The points inside [start, stop], with both ends interpolated onto the edges."""
    inside = (times > start) & (times < stop)
    ends = numpy.interp([start, stop], times, values)
    return (numpy.concatenate(([start], times[inside], [stop])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def fundamental(times, values, frequency, start, periods, name="waveform"):
    """Complex amplitude of the component at frequency, over whole periods from start.

    The waveform is taken as straight between its points, and each piece is integrated
    against the complex exponential exactly, so the uneven steps of a transient need no
    resampling. For v(t) = A cos(2 pi f t + phi) the result is A exp(j phi).
    """
    times, values = _checked(times, values, name)
    if not frequency > 0:
        raise WaveformError(f"{name}: the frequency must be positive, not {frequency}")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise WaveformError(f"{name}: the window must be a whole number of periods, not {periods!r}")
    stop = start + periods / frequency
    span = stop - start
    if start < times[0] - 1e-6 * span or stop > times[-1] + 1e-6 * span:
        raise WaveformError(f"{name}: the window {start:.6g} s to {stop:.6g} s is not inside "
                            f"the waveform's {times[0]:.6g} s to {times[-1]:.6g} s")
    start, stop = max(start, times[0]), min(stop, times[-1])
    t, v = _window(times, values, start, stop)

    # Pieces of zero length, as at a breakpoint, add nothing
    step = numpy.diff(t)
    keep = step > 0
    t0, t1, step = t[:-1][keep], t[1:][keep], step[keep]
    v0, slope = v[:-1][keep], (numpy.diff(v)[keep]) / step

    # Exact integral of (v0 + slope (t - t0)) exp(a t) over each piece
    a = -2j * math.pi * frequency
    e0, e1 = numpy.exp(a * t0), numpy.exp(a * t1)
    pieces = v0 * (e1 - e0) / a + slope * (e1 * step / a - (e1 - e0) / a ** 2)
    return 2 * complex(pieces.sum()) / span


def phase_deg(times, signal, reference, frequency, start, periods):
    """Phase of the signal's fundamental against the reference's, in degrees from -180 to 180.

    A signal that lags its reference has a negative phase.
    """
    found = {}
    for name, values in (("signal", signal), ("reference", reference)):
        found[name] = fundamental(times, values, frequency, start, periods, name)

        # A flat waveform leaves only rounding, whose phase means nothing
        size = float(numpy.max(numpy.abs(numpy.asarray(values, dtype=float))))
        if not abs(found[name]) > 1e-6 * size:
            raise WaveformError(f"{name}: no fundamental at {frequency:g} Hz, so it has no phase")
    return math.degrees(cmath.phase(found["signal"] / found["reference"]))

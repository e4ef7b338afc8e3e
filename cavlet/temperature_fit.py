"""Temperature characteristic of the bridge phase: first-order fit, fixed second-order correction, span."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

REFERENCE_C = 27.0


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Characteristic:
    slope_deg_per_k: float
    residual_k: Optional[float]
    corrected_slope_deg_per_k: float
    residual_corrected_k: Optional[float]
    span_deg: float


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise FitError(f"{what} is not finite: {value!r}")
    return result


def checked(temperatures, phases):
    """Temperatures and phases as floats, after the checks that every fit here needs."""
    temperatures, phases = list(temperatures), list(phases)
    if len(temperatures) != len(phases):
        raise FitError(f"{len(temperatures)} temperatures but {len(phases)} phases")
    if len(temperatures) < 3:
        raise FitError(f"{len(temperatures)} points, but the fit needs at least 3")

    temperatures = [number(value, f"temperature {index + 1}") for index, value in enumerate(temperatures)]
    phases = [number(value, f"phase at {celsius:g} C") for celsius, value in zip(temperatures, phases)]

    seen = set()
    for celsius in temperatures:
        if celsius in seen:
            raise FitError(f"temperature {celsius:g} C appears more than once")
        seen.add(celsius)
    return temperatures, phases


def fit_line(xs, ys):
    """Least-squares slope and the residuals y - (a + b x)."""
    count = len(xs)
    x_mean = math.fsum(xs) / count

    # Measuring from the first y makes the slope exactly zero when all y are equal,
    # where a mean of equal values could differ from them in the last bit.
    y_first = ys[0]
    dx = [x - x_mean for x in xs]
    dy = [y - y_first for y in ys]
    slope = math.fsum(a * b for a, b in zip(dx, dy)) / math.fsum(a * a for a in dx)
    offset = math.fsum(y - slope * a for y, a in zip(dy, dx)) / count
    residuals = [y - offset - slope * a for y, a in zip(dy, dx)]
    return slope, residuals


def largest_residual_k(slope, residuals):
    """The largest residual as a temperature error, or None for a flat phase.

    A phase that does not move with temperature is a measurement of a sensor that
    senses nothing, as a sweep stuck at one temperature gives. Its slope and span are
    zero and say so, but no residual can be put in kelvin.
    """
    if slope == 0:
        return None
    return max(abs(residual) for residual in residuals) / abs(slope)


def curvature(temperatures, phases):
    """Second-order coefficient of the least-squares parabola through the points, in deg/K2.

    The parabola's x2 coefficient is the share of the phase along the part of x2 that
    no straight line in T can take up, which is the residual of a line fitted to x2.
    """
    temperatures, phases = checked(temperatures, phases)
    _, shape = fit_line(temperatures, [(celsius - REFERENCE_C) ** 2 for celsius in temperatures])
    return math.fsum(a * b for a, b in zip(shape, phases)) / math.fsum(a * a for a in shape)


def characterise(temperatures, phases, stored_curvature):
    temperatures, phases = checked(temperatures, phases)
    stored_curvature = number(stored_curvature, "curvature")

    slope, residuals = fit_line(temperatures, phases)
    residual_k = largest_residual_k(slope, residuals)

    corrected = [phase - stored_curvature * (celsius - REFERENCE_C) ** 2
                 for celsius, phase in zip(temperatures, phases)]
    corrected_slope, corrected_residuals = fit_line(temperatures, corrected)
    residual_corrected_k = largest_residual_k(corrected_slope, corrected_residuals)

    return Characteristic(slope_deg_per_k=slope, residual_k=residual_k,
                          corrected_slope_deg_per_k=corrected_slope,
                          residual_corrected_k=residual_corrected_k,
                          span_deg=max(phases) - min(phases))


def read_curvature(path):
    """The curvature that benches/sweep_fit.py --store keeps from the typical-corner sweep."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file, so there is no stored curvature "
                       f"(write it with benches/sweep_fit.py --store and the tt run folder)")
    try:
        stored = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: not readable as TOML ({error})") from None
    value = stored.get("curvature_deg_per_k2")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{path}: curvature_deg_per_k2 is missing or not a finite number")
    return float(value)

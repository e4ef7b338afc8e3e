"""One-point trim of the sensor phase over a Monte Carlo population."""

import dataclasses
import math

from cavlet.temperature_fit import REFERENCE_C, FitError, checked, fit_line, number

# Read-back temperatures and sweep points are the same when within this of each other
GRID_TOLERANCE_K = 1e-9


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Coefficients:
    """What the ROM stores: the population's mean slope and offset, and the gradient."""

    slope_deg_per_k: float
    offset_deg: float
    gradient_per_k: float


@dataclasses.dataclass(frozen=True)
class Sample:
    """One die: its seed, drawn rppd sheet and sensor phase at every grid temperature."""

    seed: int
    sheet_ohm: float
    temperatures: tuple
    phases_deg: tuple

    def phase_at(self, celsius):
        for temperature, phase in zip(self.temperatures, self.phases_deg):
            if abs(temperature - celsius) <= GRID_TOLERANCE_K:
                return phase
        raise TrimError(f"sample {self.seed}: its sweep has no point at {celsius:g} C")


@dataclasses.dataclass(frozen=True)
class Fit:
    """Slope of the curvature-corrected fit and its value at 27 C."""

    slope_deg_per_k: float
    offset_deg: float


@dataclasses.dataclass(frozen=True)
class Population:
    mean_slope_deg_per_k: float
    mean_offset_deg: float
    sigma_slope_deg_per_k: float
    sigma_offset_deg: float
    correlation: float
    gradient_per_k: float

    @property
    def coefficients(self):
        return Coefficients(self.mean_slope_deg_per_k, self.mean_offset_deg, self.gradient_per_k)


@dataclasses.dataclass(frozen=True)
class Errors:
    """Read-back error of every sample at every grid temperature, in kelvin."""

    temperatures: tuple
    by_sample: tuple

    def at(self, index):
        return [errors[index] for errors in self.by_sample]

    @property
    def means_k(self):
        return [mean(self.at(index)) for index in range(len(self.temperatures))]

    @property
    def three_sigmas_k(self):
        return [3 * sigma(self.at(index)) for index in range(len(self.temperatures))]

    def worst(self):
        """The largest three sigma over the grid, and the temperature where it falls."""
        spreads = self.three_sigmas_k
        index = max(range(len(spreads)), key=spreads.__getitem__)
        return spreads[index], self.temperatures[index]


def mean(values):
    values = list(values)
    if not values:
        raise TrimError("a mean of no values")
    return math.fsum(values) / len(values)


def sigma(values):
    """Sample standard deviation, with n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2:
        raise TrimError(f"a standard deviation needs two values, not {len(values)}")
    centre = mean(values)
    return math.sqrt(math.fsum((value - centre) ** 2 for value in values) / (len(values) - 1))


def fit(temperatures, phases, curvature):
    """Slope and offset of a sweep once the fixed curvature about 27 C is taken out."""
    try:
        temperatures, phases = checked(temperatures, phases)
        curvature = number(curvature, "curvature")
    except FitError as error:
        raise TrimError(str(error)) from None
    # A sweep stuck at one temperature is flat before the correction, not after it
    if fit_line(temperatures, phases)[0] == 0:
        raise TrimError("the phase does not change with temperature, so there is no slope to trim")
    corrected = [phase - curvature * (celsius - REFERENCE_C) ** 2 for celsius, phase in zip(temperatures, phases)]
    slope, _ = fit_line(temperatures, corrected)

    # The line through the corrected points, taken at 27 C
    centre = math.fsum(temperatures) / len(temperatures)
    line_at_centre = math.fsum(corrected) / len(corrected)
    return Fit(slope, line_at_centre + slope * (REFERENCE_C - centre))


def population(fits):
    """Means, sigmas, correlation and the regression gradient of slope against offset."""
    fits = list(fits)
    if len(fits) < 2:
        raise TrimError(f"a population needs two samples, not {len(fits)}")
    slopes = [item.slope_deg_per_k for item in fits]
    offsets = [item.offset_deg for item in fits]
    sigma_slope, sigma_offset = sigma(slopes), sigma(offsets)

    # Equal offsets can leave a sigma of a few ulps, which would give an absurd gradient
    if sigma_offset <= 1e-12 * max(1.0, max(abs(offset) for offset in offsets)):
        raise TrimError("every sample has the same offset, so no gradient of slope against offset exists")
    if sigma_slope == 0:
        raise TrimError("every sample has the same slope, so no correlation of slope with offset exists")

    mean_slope, mean_offset = mean(slopes), mean(offsets)
    covariance = math.fsum((slope - mean_slope) * (offset - mean_offset)
                           for slope, offset in zip(slopes, offsets)) / (len(fits) - 1)
    correlation = covariance / (sigma_slope * sigma_offset)
    return Population(mean_slope, mean_offset, sigma_slope, sigma_offset, correlation,
                      correlation * sigma_slope / sigma_offset)


def predicted_slope(coefficients, phase_27):
    return coefficients.slope_deg_per_k + coefficients.gradient_per_k * (phase_27 - coefficients.offset_deg)


def read_back(phase, phase_27, slope, curvature):
    """Temperature in C whose phase is phase on the parabola phase_27 + slope x + curvature x^2, x = T - 27.

    The root is written in the form that stays exact as the curvature goes to zero, and
    it is the branch that passes through 27 C.
    """
    change = phase - phase_27
    discriminant = slope * slope + 4 * curvature * change
    if discriminant < 0:
        raise TrimError(f"a phase of {phase:.6f} deg lies past the vertex of the trimmed parabola")
    denominator = slope + math.copysign(math.sqrt(discriminant), slope)
    if denominator == 0:
        raise TrimError("a slope of zero reads no temperature")
    return REFERENCE_C + 2 * change / denominator


def errors(samples, coefficients, curvature):
    """Read-back error at every grid temperature of every sample, each trimmed at 27 C."""
    samples = list(samples)
    if not samples:
        raise TrimError("no samples to trim")
    grid = tuple(samples[0].temperatures)
    for sample in samples:
        for celsius in grid:
            sample.phase_at(celsius)
        if len(sample.temperatures) != len(grid):
            raise TrimError(f"sample {sample.seed}: its sweep has {len(sample.temperatures)} points, "
                            f"but the grid of sample {samples[0].seed} has {len(grid)}")

    table = []
    for sample in samples:
        phase_27 = sample.phase_at(REFERENCE_C)
        slope = predicted_slope(coefficients, phase_27)
        table.append(tuple(read_back(phase, phase_27, slope, curvature) - celsius
                           for celsius, phase in zip(grid, sample.phases_deg)))
    return Errors(grid, tuple(table))

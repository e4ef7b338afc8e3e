import math

import numpy as np
import pytest

from cavlet.temperature_fit import REFERENCE_C, FitError, characterise, curvature

GRID = [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85]


def line(slope, offset=-2.0, temperatures=GRID):
    return [offset + slope * celsius for celsius in temperatures]


# exact line

def test_line_gives_its_slope_and_no_residual():
    result = characterise(GRID, line(-6.2e-3), 0.0)
    assert result.slope_deg_per_k == pytest.approx(-6.2e-3, rel=1e-12)
    assert result.residual_k == pytest.approx(0, abs=1e-9)
    assert result.residual_corrected_k == pytest.approx(0, abs=1e-9)
    assert result.span_deg == pytest.approx(6.2e-3 * 125, rel=1e-12)


# exact parabola

def test_three_point_parabola_by_hand():
    # At 17, 27 and 37 C the phase is c x2 + b x with x = T - 27 = -10, 0, 10.
    # x2 is 100, 0, 100, symmetric about the middle, so the line has slope b and
    # passes through c times the mean of x2, 200/3. The residuals are c (100/3, -200/3,
    # 100/3), the largest 200 |c| / 3 in the middle, which is 0.4 K for
    # c = -3e-5 deg/K2 and b = -5e-3 deg/K.
    temperatures = [17, 27, 37]
    phases = [-3e-5 * (celsius - 27) ** 2 - 5e-3 * (celsius - 27) for celsius in temperatures]
    result = characterise(temperatures, phases, -3e-5)
    assert result.slope_deg_per_k == pytest.approx(-5e-3, rel=1e-12)
    assert result.residual_k == pytest.approx(0.4, rel=1e-12)
    assert result.residual_corrected_k == pytest.approx(0, abs=1e-9)


def test_parabola_on_the_grid_against_numpy():
    c, b = -1.5e-5, -6.3e-3
    phases = [-2.4 + b * (celsius - 27) + c * (celsius - 27) ** 2 for celsius in GRID]
    slope, offset = np.polyfit(GRID, phases, 1)
    expected = np.max(np.abs(np.array(phases) - (offset + slope * np.array(GRID)))) / abs(slope)

    result = characterise(GRID, phases, c)
    assert result.slope_deg_per_k == pytest.approx(slope, rel=1e-9)
    assert result.residual_k == pytest.approx(expected, rel=1e-9)
    assert result.residual_corrected_k == pytest.approx(0, abs=1e-9)
    assert result.corrected_slope_deg_per_k == pytest.approx(b, rel=1e-9)


def test_curvature_of_a_parabola():
    phases = [0.7 - 4e-3 * celsius - 2e-5 * (celsius - REFERENCE_C) ** 2 for celsius in GRID]
    assert curvature(GRID, phases) == pytest.approx(-2e-5, rel=1e-9)
    assert curvature(GRID, line(-6e-3)) == pytest.approx(0, abs=1e-15)


def test_the_stored_curvature_is_applied_unchanged():
    phases = [-2.4 - 6.3e-3 * celsius - 1.5e-5 * (celsius - 27) ** 2 for celsius in GRID]
    corrected = [phase + 1.0e-5 * (celsius - 27) ** 2 for celsius, phase in zip(GRID, phases)]
    slope, offset = np.polyfit(GRID, corrected, 1)
    expected = np.max(np.abs(np.array(corrected) - (offset + slope * np.array(GRID)))) / abs(slope)

    result = characterise(GRID, phases, -1.0e-5)
    assert result.residual_corrected_k == pytest.approx(expected, rel=1e-9)
    assert result.residual_corrected_k > 1


# largest residual at either end

# Over five evenly spaced points, (2, -1, -2, -1, 2) and (-1, 2, 0, -2, 1) are free of
# any straight line, so a fit leaves exactly their sum as residual. Half of the second
# one tips the largest residual, 2.5 against 1.5, to one end or the other.
QUADRATIC = np.array([2, -1, -2, -1, 2])
CUBIC = np.array([-1, 2, 0, -2, 1])


@pytest.mark.parametrize("shape, end", [(QUADRATIC - CUBIC / 2, 0), (QUADRATIC + CUBIC / 2, -1)])
def test_largest_residual_at_either_end(shape, end):
    assert np.argmax(np.abs(shape)) == (end % 5)
    temperatures = [0, 10, 20, 30, 40]
    phases = np.array(line(-6e-3, temperatures=temperatures)) + 1e-3 * shape
    result = characterise(temperatures, phases, 0.0)
    assert result.residual_k == pytest.approx(2.5e-3 / 6e-3, rel=1e-9)
    assert result.slope_deg_per_k == pytest.approx(-6e-3, rel=1e-9)


# span

@pytest.mark.parametrize("slope", [-6e-3, 6e-3])
def test_span_whichever_end_is_highest(slope):
    assert characterise(GRID, line(slope), 0.0).span_deg == pytest.approx(0.75, rel=1e-12)


def test_span_with_the_highest_point_inside():
    phases = [-2.4 + 6e-3 * celsius - 1e-4 * celsius ** 2 for celsius in GRID]
    expected = max(phases) - min(phases)
    assert max(phases) not in (phases[0], phases[-1])
    assert characterise(GRID, phases, 0.0).span_deg == pytest.approx(expected, rel=1e-12)


# inputs that must fail

@pytest.mark.parametrize("temperatures, phases, message", [
    ([20, 30], [-2.3, -2.4], "2 points, but the fit needs at least 3"),
    ([], [], "0 points"),
    ([0, 10, 20], [-2.2, -2.3], "3 temperatures but 2 phases"),
    ([0, 10, 20], [-2.2, "-2.3x", -2.4], "phase at 10 C is not a number"),
    ([0, 10, 20], [-2.2, None, -2.4], "phase at 10 C is not a number"),
    ([0, 10, 20], [-2.2, -2.3, math.nan], "phase at 20 C is not finite"),
    ([0, 10, 20], [-2.2, -math.inf, -2.4], "phase at 10 C is not finite"),
    ([0, "ten", 20], [-2.2, -2.3, -2.4], "temperature 2 is not a number"),
    ([0, 10, 10, 20], [-2.2, -2.3, -2.31, -2.4], "temperature 10 C appears more than once"),
])
def test_bad_input_fails(temperatures, phases, message):
    with pytest.raises(FitError, match=message):
        characterise(temperatures, phases, 0.0)


def test_bad_curvature_fails():
    with pytest.raises(FitError, match="curvature is not finite"):
        characterise(GRID, line(-6e-3), math.nan)


def test_equal_phases_give_exactly_zero_slope():
    # The mean of these 14 equal values differs from them in the last bit. A fit about
    # the mean gives a slope of 7e-34 deg/K and a residual of 65 K in place of none.
    result = characterise(GRID, [-2.4958122413818504] * len(GRID), 0.0)
    assert result.slope_deg_per_k == 0
    assert result.span_deg == 0
    assert result.residual_k is None


def test_flat_phase_has_no_residual_but_a_corrected_one_may():
    """A stored curvature bends a flat phase, so the corrected fit has a slope again."""
    result = characterise([0, 10, 20], [-2.3, -2.3, -2.3], -1.5e-5)
    assert result.residual_k is None
    assert result.residual_corrected_k is not None

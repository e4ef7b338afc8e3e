import tomllib
from pathlib import Path

import numpy as np
import pytest

from cavlet import trim
from cavlet.sensor_phase import read_lag_table, sensor_phase_deg

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = tomllib.loads((ROOT / "benches" / "trim_nominal.toml").read_text())
CURVATURE = tomllib.loads((ROOT / "benches" / "sweep_curvature.toml").read_text())["curvature_deg_per_k2"]
LAGS = read_lag_table(ROOT / "benches" / "drive_lag.toml")

GRID = (-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 85.0)

# Close to the stored study, so that the synthetic dies look like real ones
MEAN_SLOPE = -6.58e-3
MEAN_OFFSET = -2.59
SIGMA_OFFSET = 1.37
GRADIENT = 4.46e-6


def parabola(slope, offset, curvature=CURVATURE, grid=GRID):
    return tuple(offset + slope * (celsius - 27) + curvature * (celsius - 27) ** 2 for celsius in grid)


def die(slope, offset, seed=1, grid=GRID):
    return trim.Sample(seed, 260.0, tuple(grid), parabola(slope, offset, grid=grid))


def dies(gradient, noise, count=400, seed=15):
    rng = np.random.default_rng(seed)
    offsets = rng.normal(MEAN_OFFSET, SIGMA_OFFSET, count)
    slopes = MEAN_SLOPE + gradient * (offsets - MEAN_OFFSET) + rng.normal(0.0, noise, count)
    return [die(slope, offset, index + 1) for index, (slope, offset) in enumerate(zip(slopes, offsets))]


def fits(samples):
    return [trim.fit(sample.temperatures, sample.phases_deg, CURVATURE) for sample in samples]


def trimmed_alone(phases):
    """The read-back error of one die trimmed with its own fitted slope and offset."""
    sample = trim.Sample(0, 260.0, tuple(map(float, NOMINAL["temperatures_c"])), tuple(phases))
    own = trim.fit(sample.temperatures, sample.phases_deg, CURVATURE)
    coefficients = trim.Coefficients(own.slope_deg_per_k, own.offset_deg, 0.0)
    return trim.errors([sample], coefficients, CURVATURE).by_sample[0]


# nominal sweep of the stored run (design review DR15)

def test_nominal_bridge_phase_reads_back_within_limit():
    errors = trimmed_alone(NOMINAL["bridge_phases_deg"])
    assert max(map(abs, errors)) < 0.05, errors


@pytest.mark.xfail(strict=True, reason="miss:trim_lag_curvature in signoff/pending, the stored curvature is the "
                                       "bridge's and the drive lag table adds curvature of its own")
def test_nominal_sensor_phase_reads_back_within_limit():
    phases = [sensor_phase_deg(phase, celsius, LAGS)
              for celsius, phase in zip(NOMINAL["temperatures_c"], NOMINAL["bridge_phases_deg"])]
    errors = trimmed_alone(phases)
    assert max(map(abs, errors)) < 0.05, errors


# population

def test_population_gives_back_the_gradient():
    samples = dies(GRADIENT, noise=2e-7)
    found = trim.population(fits(samples))
    offsets = [sample.phase_at(27) for sample in samples]

    assert found.gradient_per_k == pytest.approx(GRADIENT, rel=0.01)
    assert found.mean_slope_deg_per_k == pytest.approx(MEAN_SLOPE, rel=1e-3)
    assert found.mean_offset_deg == pytest.approx(MEAN_OFFSET, abs=3 * SIGMA_OFFSET / 20)
    assert found.mean_offset_deg == pytest.approx(np.mean(offsets), abs=1e-12)


def test_exact_population_reads_back_exactly():
    samples = dies(GRADIENT, noise=0.0)
    found = trim.population(fits(samples))
    errors = trim.errors(samples, found.coefficients, CURVATURE)
    assert max(abs(error) for row in errors.by_sample for error in row) < 1e-9

    # Without the gradient every die is read with the mean slope
    fixed = trim.Coefficients(found.mean_slope_deg_per_k, found.mean_offset_deg, 0.0)
    worst, _ = trim.errors(samples, fixed, CURVATURE).worst()
    assert worst > 0.01


def test_population_of_one_fails():
    with pytest.raises(trim.TrimError, match="a population needs two samples, not 1"):
        trim.population(fits([die(MEAN_SLOPE, MEAN_OFFSET)]))


def test_population_of_one_offset_fails():
    found = [trim.Fit(MEAN_SLOPE, MEAN_OFFSET), trim.Fit(MEAN_SLOPE * 1.01, MEAN_OFFSET)]
    with pytest.raises(trim.TrimError, match="every sample has the same offset, so no gradient"):
        trim.population(found)


def test_population_of_one_slope_fails():
    found = [trim.Fit(MEAN_SLOPE, MEAN_OFFSET), trim.Fit(MEAN_SLOPE, MEAN_OFFSET + 1)]
    with pytest.raises(trim.TrimError, match="every sample has the same slope"):
        trim.population(found)


# read-back

@pytest.mark.parametrize("celsius", [GRID[0], GRID[-1]])
def test_parabola_reads_back_its_temperature(celsius):
    phase = parabola(MEAN_SLOPE, MEAN_OFFSET, grid=[celsius])[0]
    assert trim.read_back(phase, MEAN_OFFSET, MEAN_SLOPE, CURVATURE) == pytest.approx(celsius, abs=1e-9)


def test_read_back_without_curvature_is_linear():
    phase = MEAN_OFFSET + 0.3
    expected = 27 + (phase - MEAN_OFFSET) / MEAN_SLOPE
    assert trim.read_back(phase, MEAN_OFFSET, MEAN_SLOPE, 0.0) == pytest.approx(expected, abs=1e-12)


def test_phase_past_the_vertex_fails():
    vertex = MEAN_OFFSET - MEAN_SLOPE ** 2 / (4 * CURVATURE)
    with pytest.raises(trim.TrimError, match="lies past the vertex of the trimmed parabola"):
        trim.read_back(vertex + 1e-6, MEAN_OFFSET, MEAN_SLOPE, CURVATURE)

    # Just short of the vertex the root is still the branch through 27 C
    vertex_c = 27 - MEAN_SLOPE / (2 * CURVATURE)
    assert vertex_c < trim.read_back(vertex - 1e-6, MEAN_OFFSET, MEAN_SLOPE, CURVATURE) < 27


# fit

def test_fit_gives_back_slope_and_offset():
    found = trim.fit(GRID, parabola(MEAN_SLOPE, MEAN_OFFSET), CURVATURE)
    assert found.slope_deg_per_k == pytest.approx(MEAN_SLOPE, abs=1e-12)
    assert found.offset_deg == pytest.approx(MEAN_OFFSET, abs=1e-12)


# A sweep stuck at one temperature is flat, whatever curvature the study takes out
@pytest.mark.parametrize("curvature", [0.0, CURVATURE])
def test_flat_sweep_fails(curvature):
    with pytest.raises(trim.TrimError, match="the phase does not change with temperature"):
        trim.fit(GRID, [MEAN_OFFSET] * len(GRID), curvature)


def test_garbled_sweep_fails():
    with pytest.raises(trim.TrimError, match="phase at 85 C is not a number"):
        trim.fit(GRID, parabola(MEAN_SLOPE, MEAN_OFFSET)[:-1] + ("warm",), CURVATURE)


# errors

@pytest.mark.parametrize("rows, expected", [
    (((0.0, 0.0), (0.1, 0.2)), (3 * np.std([0.0, 0.2], ddof=1), 85.0)),
    (((0.0, 0.0), (0.2, 0.1)), (3 * np.std([0.0, 0.2], ddof=1), -40.0)),
])
def test_worst_picks_the_larger_spread(rows, expected):
    worst, where = trim.Errors((-40.0, 85.0), rows).worst()
    assert worst == pytest.approx(expected[0], rel=1e-12)
    assert where == expected[1]


@pytest.mark.parametrize("shift, found", [(0.5e-9, True), (2e-9, False)])
def test_phase_at_takes_only_a_grid_point(shift, found):
    sample = die(MEAN_SLOPE, MEAN_OFFSET, seed=7, grid=[celsius + shift for celsius in GRID])
    if found:
        assert sample.phase_at(27) == sample.phases_deg[GRID.index(27.0)]
    else:
        with pytest.raises(trim.TrimError, match="sample 7: its sweep has no point at 27 C"):
            sample.phase_at(27)


def test_errors_of_a_sample_off_the_grid_fail():
    samples = [die(MEAN_SLOPE, MEAN_OFFSET, 1), die(MEAN_SLOPE, MEAN_OFFSET + 1, 2, grid=GRID[1:])]
    coefficients = trim.Coefficients(MEAN_SLOPE, MEAN_OFFSET, GRADIENT)
    with pytest.raises(trim.TrimError) as failure:
        trim.errors(samples, coefficients, CURVATURE)
    assert "sample 2" in str(failure.value)
    assert "-40 C" in str(failure.value), str(failure.value)


def test_errors_of_samples_without_the_trim_point_fail():
    grid = [celsius for celsius in GRID if celsius != 27]
    samples = [die(MEAN_SLOPE, MEAN_OFFSET, 1, grid), die(MEAN_SLOPE, MEAN_OFFSET + 1, 2, grid)]
    coefficients = trim.Coefficients(MEAN_SLOPE, MEAN_OFFSET, GRADIENT)
    with pytest.raises(trim.TrimError, match="sample 1: its sweep has no point at 27 C"):
        trim.errors(samples, coefficients, CURVATURE)


# statistics

def test_sigma_uses_n_minus_one():
    values = np.random.default_rng(3).normal(1.0, 0.5, 9)
    assert trim.sigma(values) == pytest.approx(np.std(values, ddof=1), rel=1e-12)
    assert trim.mean(values) == pytest.approx(np.mean(values), rel=1e-12)


def test_statistics_of_too_few_values_fail():
    with pytest.raises(trim.TrimError, match="a standard deviation needs two values, not 1"):
        trim.sigma([1.0])
    with pytest.raises(trim.TrimError, match="a mean of no values"):
        trim.mean([])

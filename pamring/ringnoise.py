"""White phase noise of a free-running oscillator from the edges of noisy transient runs, and the density
tables that size the runs' noise sources."""

import math

import numpy as np

from .measure import _increasing, _scalar, _series

LONGEST = 20
GUARD = 10.0


def grid_density(vgs_grid, vds_grid, table, vgs, vds):
    """Density at (vgs, vds), bilinear between the grid's points and held at its edges.

    table[i][j] is the density at vgs_grid[i] and vds_grid[j]. This is what density_expression
    writes for ngspice, so a B source and this function give the same value.
    """
    vgs_grid, vds_grid, table = _grid(vgs_grid, vds_grid, table)
    vgs, vds = _scalar("vgs", vgs), _scalar("vds", vds)
    weights = [_hat(vds_grid, index, vds) for index in range(vds_grid.size)]
    return float(sum(weight * np.interp(vgs, vgs_grid, table[:, index])
                     for index, weight in enumerate(weights) if weight))


def density_expression(vgs_grid, vds_grid, table, vgs, vds):
    """The same lookup as grid_density, as an ngspice B source expression in the expressions vgs and vds."""
    vgs_grid, vds_grid, table = _grid(vgs_grid, vds_grid, table)
    terms = []
    for index in range(vds_grid.size):
        hat = _pairs(*_hat_points(vds_grid, index))
        curve = _pairs(vgs_grid, table[:, index])
        terms.append(f"pwl({vds}, {hat})*pwl({vgs}, {curve})")
    return " + ".join(terms)


def _grid(vgs_grid, vds_grid, table):
    vgs_grid = _increasing("vgs_grid", _series("vgs_grid", vgs_grid, 2))
    vds_grid = _increasing("vds_grid", _series("vds_grid", vds_grid, 2))
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table: not a numeric array ({error})") from error
    if table.shape != (vgs_grid.size, vds_grid.size):
        raise ValueError(f"table has shape {table.shape}, the grid needs ({vgs_grid.size}, {vds_grid.size})")
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise ValueError("table: densities must be finite and not negative")
    return vgs_grid, vds_grid, table


def _hat_points(grid, index):
    """Corners of the hat of grid point `index`: 1 there, 0 at its neighbours, and 1 beyond the grid's ends
    for the end points, so the weights always add up to one."""
    points, values = [grid[index]], [1.0]
    if index > 0:
        points.insert(0, grid[index - 1])
        values.insert(0, 0.0)
    if index < grid.size - 1:
        points.append(grid[index + 1])
        values.append(0.0)
    return np.array(points), np.array(values)


def _hat(grid, index, value):
    points, values = _hat_points(grid, index)
    return float(np.interp(value, points, values))


def _pairs(points, values):
    # ngspice's pwl() extrapolates its end segments, so each end is repeated GUARD volts out to hold it flat
    points = np.concatenate(([points[0] - GUARD], points, [points[-1] + GUARD]))
    values = np.concatenate(([values[0]], values, [values[-1]]))
    return ", ".join(f"{point:.6g}, {value:.6e}" for point, value in zip(points, values))


def accumulated_variance(edges, reference=None, longest=LONGEST):
    """Mean square of the k-cycle jitter for k = 1 to longest, and the mean period.

    edges are the times of one kind of edge of one node, in order. Without a reference the k-cycle jitter
    is t[i + k] - t[i] - k * T0 over every i, with T0 the record's mean period, and its variance is taken.
    With the edges of a noiseless run of the same deck as reference, each edge's displacement from the
    nearest reference edge is taken instead, so a slow drift of the free-running frequency cancels, and
    the k-cycle jitter is the change of that displacement over k cycles.
    """
    edges = _increasing("edges", _series("edges", edges, 2))
    if isinstance(longest, bool) or not isinstance(longest, (int, np.integer)) or longest < 2:
        raise ValueError(f"longest must be an integer of 2 or more, got {longest!r}")
    if edges.size < 10 * longest:
        raise ValueError(f"edges: {edges.size} edges, at least {10 * longest} needed for {longest} cycles")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.5):
        raise ValueError("edges: a period strays from the mean by more than half, so an edge is missing or extra")
    cycles = np.arange(1, longest + 1)
    if reference is None:
        return cycles, np.array([np.var(edges[count:] - edges[:-count] - count * period) for count in cycles]), period

    reference = _increasing("reference", _series("reference", reference, 2))
    if reference[0] > edges[0] - period / 2 or reference[-1] < edges[-1] + period / 2:
        raise ValueError("reference: its edges do not span those of the noisy run")
    nearest = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    paired = np.where(edges - reference[nearest - 1] < reference[nearest] - edges, nearest - 1, nearest)
    displacement = edges - reference[paired]
    if np.any(np.abs(displacement) > period / 4) or np.any(np.diff(paired) != 1):
        raise ValueError("edges: moved by more than a quarter period from the reference, so they do not pair")
    return cycles, np.array([np.mean((displacement[count:] - displacement[:-count]) ** 2) for count in cycles]), period


def diffusion(edges, reference=None, longest=LONGEST):
    """Slope c (s) of the k-cycle jitter's mean square against k * T0 over k = 1 to longest, by a line with an
    intercept, which takes up the edges' own timing error. For white noise it grows as c * k * T0."""
    cycles, variance, period = accumulated_variance(edges, reference, longest)
    slope, _ = np.polyfit(cycles * period, variance, 1)
    return float(slope), period


def phase_noise_dbc(slope, frequency, offset):
    """Single-sideband phase noise (dBc/Hz) at offset of a white-noise oscillator of diffusion slope c,
    L = f0^2 * c / offset^2."""
    slope, frequency, offset = (_scalar(name, value) for name, value in
                                (("slope", slope), ("frequency", frequency), ("offset", offset)))
    if slope <= 0:
        raise ValueError(f"slope: the jitter's variance does not grow ({slope:.3g} s)")
    if frequency <= 0 or offset <= 0:
        raise ValueError("frequency and offset must be positive")
    return 10 * math.log10(frequency ** 2 * slope / offset ** 2)


def model_phase_noise_dbc(ring_white, offset):
    """The loop model's white ring phase noise at offset, L = ring_white / (2 offset^2)."""
    ring_white, offset = _scalar("ring_white", ring_white), _scalar("offset", offset)
    if ring_white <= 0 or offset <= 0:
        raise ValueError("ring_white and offset must be positive")
    return 10 * math.log10(ring_white / (2 * offset ** 2))


def spread(slopes, frequency, offset):
    """Phase noise of the runs' mean slope, the runs' standard deviation in dB and that of their mean."""
    slopes = _series("slopes", slopes, 2)
    each = np.array([phase_noise_dbc(slope, frequency, offset) for slope in slopes])
    mean = phase_noise_dbc(slopes.mean(), frequency, offset)
    deviation = float(np.std(each, ddof=1))
    return mean, deviation, deviation / math.sqrt(slopes.size)

"""Mixed-mode two-ports, stability and gain from a three-port S-parameter sweep.

Ports 1 and 2 are the differential input pair, port 3 the single-ended output.
"""

import numpy
import skrf

from .wrdata import TableError, column


def three_port(tables):
    """One skrf network from one or more sweeps, joined in frequency order."""
    frequencies, matrices = [], []
    for table in tables:
        frequency = numpy.real(column(table, "frequency"))
        matrix = numpy.empty((len(frequency), 3, 3), dtype=complex)
        for row in range(3):
            for col in range(3):
                matrix[:, row, col] = column(table, f"s_{row + 1}_{col + 1}")
        frequencies.append(frequency)
        matrices.append(matrix)
    frequency = numpy.concatenate(frequencies)
    matrix = numpy.concatenate(matrices)
    frequency, keep = numpy.unique(frequency, return_index=True)
    if len(frequency) < 4 or numpy.any(frequency <= 0):
        raise TableError("the sweep has too few points or a frequency at or below zero")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix[keep], z0=50)


def mixed_mode(network):
    """Differential-to-output and common-mode-to-output two-ports (100 and 25 ohm at the input)."""
    mixed = network.copy()
    mixed.se2gmm(p=1)
    return mixed.subnetwork([0, 2]), mixed.subnetwork([1, 2])


def mu(s):
    """Edwards-Sinsky stability factor of two-port S matrices, shape (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - numpy.abs(s11) ** 2) / (numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21))


def local_minima(values):
    inner = numpy.flatnonzero((values[1:-1] <= values[:-2]) & (values[1:-1] <= values[2:])) + 1
    ends = [index for index, neighbour in ((0, 1), (len(values) - 1, len(values) - 2)) if values[index] < values[neighbour]]
    return sorted(set(inner.tolist()) | set(ends))


def mu_min(two_port, points=41):
    """Lowest mu and its frequency, with every local minimum refined on a finer grid.

    The S-parameters, not mu, are interpolated between the neighbours of each grid minimum,
    because a narrow resonance is smooth in S but can fall between two grid points in mu.
    """
    frequency = two_port.f
    values = mu(two_port.s)
    best, where = values.min(), frequency[values.argmin()]
    for index in local_minima(values):
        low, high = frequency[max(index - 1, 0)], frequency[min(index + 1, len(frequency) - 1)]
        fine = skrf.Frequency.from_f(numpy.linspace(low, high, points), unit="hz")
        refined = mu(two_port.interpolate(fine, kind="cubic").s)
        if refined.min() < best:
            best, where = refined.min(), fine.f[refined.argmin()]
    return float(best), float(where)


def gain_db(two_port):
    return 20 * numpy.log10(numpy.abs(two_port.s[:, 1, 0]))


def band(two_port, low, high):
    """The sweep inside the band, with both band edges added by interpolation."""
    frequency = two_port.f
    if low < frequency[0] or high > frequency[-1]:
        raise TableError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    return two_port.interpolate(skrf.Frequency.from_f(numpy.concatenate([[low], inside, [high]]), unit="hz"), kind="cubic")


def gain_min_db(two_port, low, high):
    return float(gain_db(band(two_port, low, high)).min())


def gain_at_db(two_port, frequency):
    point = two_port.interpolate(skrf.Frequency.from_f([frequency], unit="hz"), kind="cubic")
    return float(gain_db(point)[0])


def reflection_max_db(two_port, low, high):
    return float((20 * numpy.log10(numpy.abs(band(two_port, low, high).s[:, 0, 0]))).max())


def edges_3db(two_port, search_low, search_high):
    """Lower and upper 3 dB edges around the gain peak inside the search range, or None where the sweep never drops."""
    frequency, gain = two_port.f, gain_db(two_port)
    inside = numpy.flatnonzero((frequency >= search_low) & (frequency <= search_high))
    if len(inside) == 0:
        raise TableError("no point of the sweep lies in the search range")
    peak = inside[gain[inside].argmax()]
    level = gain[peak] - 3

    def crossing(first, second):
        # interpolate in log frequency between the last point above and the first below
        fraction = (gain[first] - level) / (gain[first] - gain[second])
        return float(numpy.exp(numpy.log(frequency[first]) + fraction * (numpy.log(frequency[second]) - numpy.log(frequency[first]))))

    below = numpy.flatnonzero(gain[:peak] < level)
    above = numpy.flatnonzero(gain[peak:] < level) + peak
    low = crossing(below[-1] + 1, below[-1]) if len(below) else None
    high = crossing(above[0] - 1, above[0]) if len(above) else None
    return low, high

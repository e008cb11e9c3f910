"""Memoryless complex-baseband model of the amplifier, fitted to transistor drive points.

An input envelope x, in square-root watts of available power, gives the output envelope

    y = A(|x|) exp(j Phi(|x|)) x / |x|

with Rapp's AM-AM conversion and Saleh's AM-PM conversion

    A(r)   = g r / (1 + (g r / a) ** (2 p)) ** (1 / (2 p))
    Phi(r) = phi0 + alpha r**2 / (1 + beta r**2)

so that |y| ** 2 is the output power in watts. g is the small-signal voltage gain, a the saturated output
amplitude, p the sharpness of the knee, phi0 the small-signal phase, alpha the initial phase slope against
input power and beta the input power at which the phase stops turning, inverted.
"""

import dataclasses
import json

import numpy

# each fit has at least one point more than the five parameters
LEAST_POINTS = 6
LEAST_COMPRESSION_DB = 0.1


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Model:
    gain: float
    saturation: float
    sharpness: float
    phase0: float
    alpha: float
    beta: float

    def amplitude(self, r):
        r = numpy.asarray(r, dtype=float)
        linear = self.gain * r
        return linear / (1 + (linear / self.saturation) ** (2 * self.sharpness)) ** (1 / (2 * self.sharpness))

    def phase(self, r):
        power = numpy.asarray(r, dtype=float) ** 2
        return self.phase0 + self.alpha * power / (1 + self.beta * power)

    def __call__(self, x):
        x = numpy.asarray(x, dtype=complex)
        r = numpy.abs(x)
        direction = numpy.exp(1j * numpy.angle(x))
        return self.amplitude(r) * numpy.exp(1j * self.phase(r)) * direction

    def output_w(self, drive_w):
        return self.amplitude(numpy.sqrt(drive_w)) ** 2

    def phase_shift(self, drive_w):
        """AM-PM at a drive, against the small-signal phase, in radians."""
        return self.phase(numpy.sqrt(drive_w)) - self.phase0

    def compression_point_w(self, decibels=1.0):
        """Output power at which the gain has fallen by decibels from its small-signal value."""
        # g r / A = 10 ** (decibels / 20) solves for the output amplitude in closed form
        ratio = 10 ** (decibels / 20)
        return self.saturation ** 2 * (ratio ** (2 * self.sharpness) - 1) ** (1 / self.sharpness) / ratio ** 2

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
            return cls(**{field.name: float(values[field.name]) for field in dataclasses.fields(cls)})
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"model parameters unreadable: {error}") from error


def checked(drive_w, output_w, phase_rad):
    """The drive points as arrays sorted by drive, or ModelError."""
    arrays = [numpy.asarray(values, dtype=float) for values in (drive_w, output_w, phase_rad)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise ModelError("drive, output power and phase differ in length")
    if len(arrays[0]) < LEAST_POINTS:
        raise ModelError(f"{len(arrays[0])} drive points, at least {LEAST_POINTS} are needed")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise ModelError("a drive point is not a number")
    if numpy.any(arrays[0] <= 0) or numpy.any(arrays[1] <= 0):
        raise ModelError("a drive or output power is not positive")
    order = numpy.argsort(arrays[0])
    drive, output, phase = (array[order] for array in arrays)
    if numpy.any(numpy.diff(drive) <= 0):
        raise ModelError("two drive points at the same drive")
    return drive, output, numpy.unwrap(phase)


def golden(cost, low, high, steps=60):
    """Minimum of a one-dimensional cost between low and high."""
    ratio = (numpy.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if cost(c) < cost(d):
            b, d = d, c
            c = b - ratio * (b - a)
        else:
            a, c = c, d
            d = a + ratio * (b - a)
    return (a + b) / 2


def scan(cost, grid):
    """Minimum of cost over a grid, then refined between the grid points beside it."""
    costs = [cost(value) for value in grid]
    best = int(numpy.argmin(costs))
    if not numpy.isfinite(costs[best]):
        raise ModelError("no parameter of the grid fits the points")
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    return golden(cost, low, high)


def rapp_for(sharpness, r, amplitude):
    """Gain and saturation that fit best for a given sharpness, or None where none fits.

    (r / A) ** (2 p) = g ** (-2 p) + a ** (-2 p) r ** (2 p) is linear in its two unknowns. Each row is divided by its
    left side, so that the residuals are relative, which weights every point alike in decibels.
    """
    twice = 2 * sharpness
    left = (r / amplitude) ** twice
    rows = numpy.column_stack([numpy.ones_like(r), r ** twice]) / left[:, None]
    (inverse_gain, inverse_saturation), *_ = numpy.linalg.lstsq(rows, numpy.ones_like(r), rcond=None)
    if inverse_gain <= 0 or inverse_saturation <= 0:
        return None
    return inverse_gain ** (-1 / twice), inverse_saturation ** (-1 / twice)


def fit_am_am(r, amplitude):
    # with a flat gain the saturation is left to rounding, and a tiny positive 1 / a ** (2 p) would pass as a fit
    gain_db = 20 * numpy.log10(amplitude / r)
    if gain_db.max() - gain_db[-1] < LEAST_COMPRESSION_DB:
        raise ModelError("the drive points show no compression")

    def error_db(sharpness):
        pair = rapp_for(sharpness, r, amplitude)
        if pair is None:
            return numpy.inf
        model = Model(*pair, sharpness, 0.0, 0.0, 0.0)
        return float(numpy.sqrt(numpy.mean((20 * numpy.log10(model.amplitude(r) / amplitude)) ** 2)))

    sharpness = scan(error_db, numpy.geomspace(0.2, 20, 121))
    pair = rapp_for(sharpness, r, amplitude)
    if pair is None:
        raise ModelError("the drive points show no compression")
    return (*pair, sharpness)


def saleh_for(beta, power, phase):
    """Small-signal phase and slope that fit best for a given beta, with their residual."""
    rows = numpy.column_stack([numpy.ones_like(power), power / (1 + beta * power)])
    solution, *_ = numpy.linalg.lstsq(rows, phase, rcond=None)
    return solution, phase - rows @ solution


def fit_am_pm(power, phase):
    def error(beta):
        return float(numpy.sqrt(numpy.mean(saleh_for(beta, power, phase)[1] ** 2)))

    # knees from far above the largest drive down to the smallest, and none at all. a knee below the smallest
    # drive would let the small-signal phase run off where no point holds it
    grid = numpy.concatenate([[0.0], numpy.geomspace(0.01 / power[-1], 1 / power[0], 121)])
    beta = scan(error, grid)
    (phase0, alpha), _ = saleh_for(beta, power, phase)
    return phase0, alpha, beta


def fit(drive_w, output_w, phase_rad):
    """The model that fits drive points: available input power and output power in watts, output phase in radians."""
    drive, output, phase = checked(drive_w, output_w, phase_rad)
    r = numpy.sqrt(drive)
    parameters = (*fit_am_am(r, numpy.sqrt(output)), *fit_am_pm(drive, phase))
    return Model(*(float(value) for value in parameters))


def residuals(model, drive_w, output_w, phase_rad):
    """Root-mean-square misfit over the points, in decibels of output power and in radians of phase."""
    drive, output, phase = checked(drive_w, output_w, phase_rad)
    power_db = 10 * numpy.log10(model.output_w(drive) / output)
    turned = numpy.angle(numpy.exp(1j * (model.phase(numpy.sqrt(drive)) - phase)))
    return float(numpy.sqrt(numpy.mean(power_db ** 2))), float(numpy.sqrt(numpy.mean(turned ** 2)))

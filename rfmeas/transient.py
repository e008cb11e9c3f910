"""Large-signal figures from a transient record: harmonics of settled cycles, power, efficiency and stress."""

import numpy


class Unsettled(ValueError):
    pass


class RecordError(ValueError):
    pass


def window(time, stop, cycles, frequency):
    start = stop - cycles / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise RecordError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold {cycles} cycles ending at {stop:.4g} s")
    return start, stop


def harmonic(time, value, frequency, cycles=10, stop=None, order=1, points_per_cycle=64):
    """Complex amplitude of a harmonic over whole cycles ending at stop (default: the end of the record).

    The phase is that of a cosine at time zero.

    The record is resampled on a uniform grid first, because ngspice steps unevenly.
    """
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 3 or numpy.any(numpy.diff(time) < 0):
        raise RecordError("time and value differ in length, or time runs backwards")
    start, stop = window(time, time[-1] if stop is None else stop, cycles, frequency)
    samples = cycles * points_per_cycle
    grid = start + numpy.arange(samples) * (stop - start) / samples
    resampled = numpy.interp(grid, time, value)
    return 2 * numpy.mean(resampled * numpy.exp(-2j * numpy.pi * order * frequency * grid))


def mean(time, value, start, stop):
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise RecordError(f"no record between {start:.4g} and {stop:.4g} s")
    grid = numpy.linspace(start, stop, 4001)
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid) / (stop - start))


def dbm(watts):
    if watts <= 0:
        raise RecordError(f"power of {watts} W has no value in dBm")
    return 10 * numpy.log10(watts / 1e-3)


def power_w(amplitude, resistance=50.0):
    return abs(amplitude) ** 2 / (2 * resistance)


def available_w(dbm_value):
    return 1e-3 * 10 ** (dbm_value / 10)


def pae_pct(output_w, input_w, dc_w):
    if dc_w <= 0:
        raise RecordError("DC power at or below zero")
    return 100 * (output_w - input_w) / dc_w


def peak(named):
    """Largest value of any named record, and its name."""
    if not named:
        raise RecordError("no records to take a peak of")
    name = max(named, key=lambda key: numpy.max(named[key]))
    return float(numpy.max(named[name])), name


def figures(time, output, supply_current, supply_volts, frequency, cycles=10, stop=None, load=50.0):
    """Output power and DC power over the cycles ending at stop."""
    stop = time[-1] if stop is None else stop
    start, stop = window(time, stop, cycles, frequency)
    output_w = power_w(harmonic(time, output, frequency, cycles, stop), load)
    dc_w = supply_volts * mean(time, supply_current, start, stop)
    return output_w, dc_w


def drifts_db(time, output, supply_current, supply_volts, frequency, lag, cycles=10, load=50.0):
    """Change of output power and DC power, in dB, from the cycles that end lag seconds earlier to the last ones."""
    late = figures(time, output, supply_current, supply_volts, frequency, cycles, None, load)
    early = figures(time, output, supply_current, supply_volts, frequency, cycles, time[-1] - lag, load)
    for name, now, before in zip(("output power", "DC power"), late, early):
        if now <= 0 or before <= 0:
            raise Unsettled(f"{name} is not positive")
    return tuple(float(10 * numpy.log10(now / before)) for now, before in zip(late, early))


def check_settled(drifts, lag, tolerance_db=0.05):
    for name, drift in zip(("output power", "DC power"), drifts):
        if abs(drift) > tolerance_db:
            raise Unsettled(f"{name} moved {drift:+.3f} dB in the last {lag * 1e9:.1f} ns")


def settled(time, output, supply_current, supply_volts, frequency, lag, tolerance_db=0.05, cycles=10, load=50.0):
    """Figures of the last cycles, after checking both powers against the cycles that end lag seconds earlier."""
    check_settled(drifts_db(time, output, supply_current, supply_volts, frequency, lag, cycles, load), lag, tolerance_db)
    return figures(time, output, supply_current, supply_volts, frequency, cycles, None, load)


def running_mean(time, value, period, start, stop, points_per_period=64):
    """Mean over the period that ends at each point of a uniform grid from start to stop."""
    if stop <= start or start - period < time[0] or stop > time[-1] + 1e-15:
        raise RecordError(f"no record of one period before {start:.4g} s through {stop:.4g} s")
    step = period / points_per_period
    grid = numpy.arange(start - period, stop + step / 2, step)
    samples = numpy.interp(grid, time, value)
    # trapezoids summed, so that a window of one period holds exactly points_per_period intervals
    areas = numpy.concatenate([[0], numpy.cumsum((samples[1:] + samples[:-1]) / 2 * step)])
    means = (areas[points_per_period:] - areas[:-points_per_period]) / period
    return grid[points_per_period:], means


def excursion(time, value, period, reference, settle=2e-9):
    """Largest deviation of the one-period running mean from the level at the reference time.

    Windows that end within settle seconds of the reference are left out.
    """
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if reference < time[0] or reference > time[-1]:
        raise RecordError(f"the reference time {reference:.4g} s lies outside the record")
    level = float(numpy.interp(reference, time, value))
    _, means = running_mean(time, value, period, reference + settle, time[-1])
    return float(numpy.max(numpy.abs(means - level)))


def highest(time, named, start, stop):
    """Largest value of any named record between start and stop, and its name."""
    if not named:
        raise RecordError("no records to take a peak of")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RecordError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return peak({name: numpy.asarray(values)[inside] for name, values in named.items()})

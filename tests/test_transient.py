import numpy
import pytest

from rfmeas import transient

FREQUENCY = 9e9


def uneven_time(stop=12e-9, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.3e-12, 1.7e-12, int(stop / 0.9e-12))
    time = numpy.concatenate([[0], numpy.cumsum(steps)])
    return time[time <= stop]


def test_known_sine_amplitude_and_phase():
    time = uneven_time()
    value = 0.7 * numpy.cos(2 * numpy.pi * FREQUENCY * time + 0.4) + 0.3
    amplitude = transient.harmonic(time, value, FREQUENCY)
    assert abs(amplitude) == pytest.approx(0.7, rel=1e-3)
    assert numpy.angle(amplitude) == pytest.approx(0.4, abs=2e-3)


def test_inverted_sine_has_opposite_phase():
    time = uneven_time()
    amplitude = transient.harmonic(time, -0.7 * numpy.cos(2 * numpy.pi * FREQUENCY * time), FREQUENCY)
    assert abs(abs(numpy.angle(amplitude)) - numpy.pi) < 2e-3


def test_harmonic_is_not_the_fundamental():
    time = uneven_time()
    value = 0.5 * numpy.cos(2 * numpy.pi * FREQUENCY * time) + 0.1 * numpy.cos(2 * numpy.pi * 2 * FREQUENCY * time)
    assert abs(transient.harmonic(time, value, FREQUENCY, order=2)) == pytest.approx(0.1, rel=5e-3)
    assert abs(transient.harmonic(time, value, FREQUENCY)) == pytest.approx(0.5, rel=1e-3)


def test_power_and_efficiency():
    assert transient.dbm(transient.power_w(1.0)) == pytest.approx(10.0)
    assert transient.available_w(5.0) == pytest.approx(3.1623e-3, rel=1e-4)
    assert transient.pae_pct(40e-3, 3e-3, 0.2) == pytest.approx(18.5)
    with pytest.raises(transient.RecordError):
        transient.pae_pct(40e-3, 3e-3, 0.0)


def test_figures_of_known_record():
    time = uneven_time()
    output = 1.2 * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    current = 0.08 + 0.05 * numpy.cos(2 * numpy.pi * 2 * FREQUENCY * time)
    output_w, dc_w = transient.figures(time, output, current, 2.0, FREQUENCY)
    assert output_w == pytest.approx(1.44 / 100, rel=2e-3)
    assert dc_w == pytest.approx(0.16, rel=2e-3)


def test_peak_picks_the_larger_in_either_order():
    low, high = numpy.array([0.1, 2.9, 1.0]), numpy.array([3.2, 0.5, 0.0])
    assert transient.peak({"a": low, "b": high}) == (3.2, "b")
    assert transient.peak({"a": high, "b": low}) == (3.2, "a")
    with pytest.raises(transient.RecordError):
        transient.peak({})


def steady_record(stop=31e-9, output_drift=0.0, current_drift=0.0):
    time = uneven_time(stop)
    output = (1 + output_drift * time / stop) * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    current = 0.08 * (1 + current_drift * time / stop) * numpy.ones_like(time)
    return time, output, current


def test_settled_record_passes():
    time, output, current = steady_record()
    output_w, dc_w = transient.settled(time, output, current, 2.0, FREQUENCY, lag=16.5e-9)
    assert output_w == pytest.approx(0.01, rel=2e-3)
    assert dc_w == pytest.approx(0.16, rel=1e-3)


def test_drifting_output_fails_settling():
    time, output, current = steady_record(output_drift=0.02)
    with pytest.raises(transient.Unsettled):
        transient.settled(time, output, current, 2.0, FREQUENCY, lag=16.5e-9)


def test_drifting_supply_current_fails_settling():
    time, output, current = steady_record(current_drift=0.03)
    with pytest.raises(transient.Unsettled):
        transient.settled(time, output, current, 2.0, FREQUENCY, lag=16.5e-9)


def test_record_too_short_fails():
    time = uneven_time(0.5e-9)
    with pytest.raises(transient.RecordError):
        transient.harmonic(time, numpy.sin(2 * numpy.pi * FREQUENCY * time), FREQUENCY)


def test_backwards_time_fails():
    time = uneven_time()[::-1]
    with pytest.raises(transient.RecordError):
        transient.harmonic(time, numpy.zeros_like(time), FREQUENCY)

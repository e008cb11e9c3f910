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


def test_running_mean_removes_the_ripple_of_whole_periods():
    time = uneven_time(6e-9)
    value = 1.1 + 0.3 * numpy.sin(2 * numpy.pi * FREQUENCY * time) + 0.05 * (time > 3e-9)
    grid, means = transient.running_mean(time, value, 1 / FREQUENCY, 1e-9, 5.9e-9)
    assert means[grid < 2.9e-9] == pytest.approx(1.1, abs=1e-3)
    assert means[grid > 3.2e-9] == pytest.approx(1.15, abs=1e-3)


def test_excursion_in_either_direction_and_after_the_settling_time():
    time = uneven_time(10e-9)
    ripple = 0.2 * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    for step in (-0.012, 0.012):
        # a 100 mV spike in the first 2 ns is left out
        value = 1.5 + ripple + 0.1 * ((time > 0.5e-9) & (time < 1.5e-9)) + step * (time > 4e-9)
        assert transient.excursion(time, value, 1 / FREQUENCY, 0.0) == pytest.approx(0.012, abs=2e-4)


def test_excursion_from_a_later_reference():
    time = uneven_time(10e-9)
    value = 0.5 * (time > 1e-9) + 0.02 * (time > 6e-9)
    assert transient.excursion(time, value, 1 / FREQUENCY, 3e-9) == pytest.approx(0.02, abs=2e-4)
    with pytest.raises(transient.RecordError):
        transient.excursion(time, value, 1 / FREQUENCY, 11e-9)


def test_highest_inside_a_window_in_either_order():
    time = numpy.linspace(0, 10e-9, 1001)
    early = numpy.where(time < 2e-9, 0.9, 0.1)
    late = numpy.where(time > 8e-9, 0.3, 0.0)
    assert transient.highest(time, {"a": early, "b": late}, 5e-9, 10e-9) == (0.3, "b")
    assert transient.highest(time, {"a": late, "b": early}, 5e-9, 10e-9) == (0.3, "a")
    assert transient.highest(time, {"a": late, "b": early}, 0.0, 10e-9) == (0.9, "b")
    with pytest.raises(transient.RecordError):
        transient.highest(time, {}, 5e-9, 10e-9)

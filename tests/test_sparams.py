import numpy
import pytest
import skrf

from rfmeas import sparams
from rfmeas.wrdata import TableError


def star(r1, r2, r3, rg, frequency):
    """Three ports joined at one node through r1, r2 and r3, the node to ground through rg."""
    z = numpy.full((3, 3), float(rg)) + numpy.diag([r1, r2, r3])
    return numpy.broadcast_to(z, (len(frequency), 3, 3)).copy()


def s_from_z(z, references):
    root = numpy.diag(1 / numpy.sqrt(references))
    normal = root @ z @ root
    unit = numpy.eye(len(references))
    return (normal - unit) @ numpy.linalg.inv(normal + unit)


def table_of(s, frequency):
    table = {"frequency": frequency}
    for row in range(3):
        for col in range(3):
            table[f"s_{row + 1}_{col + 1}"] = s[:, row, col]
    return table


def test_differential_reflection_of_symmetric_star():
    frequency = numpy.array([1e9, 2e9, 3e9, 4e9])
    s = numpy.array([s_from_z(z, [50, 50, 50]) for z in star(25, 25, 10, 40, frequency)])
    differential, common = sparams.mixed_mode(sparams.three_port([table_of(s, frequency)]))
    # 50 ohm across the pair against 100 ohm, and no differential path to the output
    assert numpy.allclose(differential.s[:, 0, 0], -1 / 3)
    assert numpy.allclose(differential.s[:, 1, 0], 0, atol=1e-12)
    assert not numpy.allclose(common.s[:, 1, 0], 0)


def test_mixed_mode_of_unequal_star_against_mode_algebra():
    frequency = numpy.array([1e9, 2e9, 3e9, 4e9])
    z = star(30, 70, 20, 40, frequency)
    s = numpy.array([s_from_z(each, [50, 50, 50]) for each in z])
    differential, common = sparams.mixed_mode(sparams.three_port([table_of(s, frequency)]))

    # vd = v1 - v2, vc = (v1 + v2) / 2, id = (i1 - i2) / 2, ic = i1 + i2
    voltages = numpy.array([[1, -1, 0], [0.5, 0.5, 0], [0, 0, 1]])
    currents = numpy.array([[0.5, -0.5, 0], [1, 1, 0], [0, 0, 1]])
    modes = voltages @ z[0] @ numpy.linalg.inv(currents)
    expected = s_from_z(modes, [100, 25, 50])
    assert numpy.allclose(differential.s[0], expected[numpy.ix_([0, 2], [0, 2])], atol=1e-9)
    assert numpy.allclose(common.s[0], expected[numpy.ix_([1, 2], [1, 2])], atol=1e-9)
    assert abs(differential.s[0, 1, 0]) > 0.01


def test_mu_of_matched_pad():
    s = numpy.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert sparams.mu(s)[0] == pytest.approx(4.0)


def test_mu_of_resistive_two_port_against_textbook_form():
    frequency = skrf.Frequency.from_f([1e9, 2e9], unit="hz")
    # a 25 ohm series resistor between 50 ohm ports
    s = numpy.array([[[0.2, 0.8], [0.8, 0.2]]] * 2, dtype=complex)
    network = skrf.Network(frequency=frequency, s=s, z0=50)
    delta = 0.2 * 0.2 - 0.8 * 0.8
    assert sparams.mu(network.s)[0] == pytest.approx((1 - 0.04) / (abs(0.2 - delta * 0.2) + 0.64))


def resonant(frequency, centre=25e9, quality=42.0):
    """A two-port whose gain peaks in a narrow resonance, so that mu dips below 1 there."""
    detune = quality * (frequency / centre - centre / frequency)
    s = numpy.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3
    s[:, 1, 1] = 0.3
    s[:, 0, 1] = 0.25
    s[:, 1, 0] = 4.5 / (1 + 1j * detune)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def decade_grid(per_decade, low=1e9, high=30e9, offset=0.0):
    return 10 ** (numpy.log10(low) + (numpy.arange(int(per_decade * numpy.log10(high / low))) + offset) / per_decade)


def test_narrow_dip_missed_by_coarse_grid_is_found_after_refinement():
    true = sparams.mu(resonant(numpy.array([25e9])).s)[0]
    assert true < 1

    coarse = resonant(decade_grid(40, offset=0.5))
    assert sparams.mu(coarse.s).min() > 1

    fine = resonant(decade_grid(200, offset=0.5))
    found, where = sparams.mu_min(fine)
    assert found == pytest.approx(true, rel=0.01)
    assert where == pytest.approx(25e9, rel=0.002)


def test_mu_min_takes_lowest_of_unequal_dips_in_either_order():
    grid = decade_grid(200)
    first = resonant(grid, centre=5e9, quality=20)
    second = resonant(grid, centre=20e9, quality=20)
    second.s[:, 1, 0] *= 0.8
    joined = first.copy()
    joined.s[:, 1, 0] = first.s[:, 1, 0] + second.s[:, 1, 0]
    low_first = sparams.mu_min(joined)[1]
    assert low_first == pytest.approx(5e9, rel=0.01)

    swapped = first.copy()
    swapped.s[:, 1, 0] = 0.8 * first.s[:, 1, 0] + second.s[:, 1, 0] / 0.8
    assert sparams.mu_min(swapped)[1] == pytest.approx(20e9, rel=0.01)


def bandpass(frequency, centre=9e9, fraction=0.8, peak_db=20.0):
    detune = (frequency / centre - centre / frequency) / fraction
    s = numpy.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (peak_db / 20) / (1 + 1j * detune)
    s[:, 0, 1] = 1e-3
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_edges_and_band_gain_of_known_bandpass():
    network = bandpass(decade_grid(200, low=1e8))
    low, high = sparams.edges_3db(network, 3e9, 20e9)
    root = numpy.sqrt(0.8 ** 2 / 4 + 1)
    assert low == pytest.approx(9e9 * (root - 0.4), rel=0.003)
    assert high == pytest.approx(9e9 * (root + 0.4), rel=0.003)

    expected = 20 - 10 * numpy.log10(1 + ((6 / 9 - 9 / 6) / 0.8) ** 2)
    assert sparams.gain_min_db(network, 6e9, 12e9) == pytest.approx(expected, abs=0.01)


def test_edge_that_the_sweep_never_reaches_is_none():
    network = bandpass(decade_grid(200, low=7e9, high=11e9))
    assert sparams.edges_3db(network, 7e9, 11e9) == (None, None)


def test_band_outside_sweep_fails():
    with pytest.raises(TableError):
        sparams.gain_min_db(bandpass(decade_grid(200, low=7e9)), 6e9, 12e9)


def test_missing_s_parameter_fails():
    frequency = numpy.array([1e9, 2e9, 3e9, 4e9])
    table = table_of(numpy.zeros((4, 3, 3), dtype=complex), frequency)
    del table["s_3_2"]
    with pytest.raises(TableError):
        sparams.three_port([table])


def test_gain_at_one_frequency():
    network = bandpass(decade_grid(200, low=1e8))
    assert sparams.gain_at_db(network, 9e9) == pytest.approx(20.0, abs=0.01)

import numpy
import pytest

from rfmeas import post_zcm
from rfmeas.wrdata import TableError

GRID = numpy.logspace(8, numpy.log10(30e9), 500)


def parallel(frequency, centre, quality, resistance=20.0):
    return resistance / (1 + 1j * quality * (frequency / centre - centre / frequency))


def test_resonance_and_q_of_a_parallel_circuit():
    centre, quality, top = post_zcm.lowest_resonance(GRID, parallel(GRID, 2.1e9, 1.5))
    assert centre == pytest.approx(2.1e9, rel=0.01)
    assert quality == pytest.approx(1.5, rel=0.02)
    assert top == pytest.approx(20.0, rel=1e-3)


def test_lowest_of_two_resonances_in_either_order():
    for low_peak, high_peak in ((5.0, 30.0), (30.0, 5.0)):
        impedance = parallel(GRID, 2e9, 2.0, low_peak) + parallel(GRID, 20e9, 10.0, high_peak)
        centre, _, _ = post_zcm.lowest_resonance(GRID, impedance)
        assert centre == pytest.approx(2e9, rel=0.02)


def test_monotonic_impedance_has_no_resonance():
    with pytest.raises(post_zcm.ResonanceError):
        post_zcm.lowest_resonance(GRID, 0.2 + 1j * 2 * numpy.pi * GRID * 0.5e-9)


def test_resonance_without_both_half_power_points_fails():
    inside = GRID[GRID > 1.9e9]
    with pytest.raises(post_zcm.ResonanceError):
        post_zcm.lowest_resonance(inside, parallel(inside, 2e9, 2.0))


def sweep(feed, side_p, side_n, low=12e9, high=24e9):
    frequency = numpy.linspace(low, high, 241)
    bump = numpy.exp(-((frequency - 20e9) / 1e9) ** 2)
    return {"frequency": frequency, "v(col_p)": 1 + side_p * bump + 0.5j, "v(col_n)": 1 + side_n * bump, "feed": numpy.full_like(frequency, feed)}


def test_worst_side_and_feed_in_either_order():
    worst = post_zcm.worst_common_mode([sweep(0.0, 2.0, 1.0), sweep(0.5e-9, 3.0, 6.0)])
    assert worst["p"][0] == pytest.approx(abs(4.0 + 0.5j), rel=1e-3)
    assert worst["n"] == pytest.approx((7.0, 20e9, 0.5e-9), rel=1e-3)
    worst = post_zcm.worst_common_mode([sweep(0.5e-9, 3.0, 6.0), sweep(0.0, 9.0, 1.0)])
    assert worst["p"][2] == 0.0
    assert worst["n"][2] == 0.5e-9


def test_sweep_short_of_the_band_fails():
    with pytest.raises(TableError):
        post_zcm.worst_common_mode([sweep(0.0, 1.0, 1.0, high=20e9)])


def test_no_sweep_or_missing_side_fails():
    with pytest.raises(TableError):
        post_zcm.worst_common_mode([])
    table = sweep(0.0, 1.0, 1.0)
    del table["v(col_n)"]
    with pytest.raises(TableError):
        post_zcm.worst_common_mode([table])


def test_run_folder_without_the_supply_sweep_fails(tmp_path):
    table = sweep(0.0, 1.0, 1.0)
    lines = [" frequency v(col_p) v(col_p) v(col_n) v(col_n) feed"]
    lines += [f" {f} {z.real} {z.imag} {n.real} {n.imag} {d}" for f, z, n, d in
              zip(table["frequency"], table["v(col_p)"], table["v(col_n)"], table["feed"])]
    (tmp_path / "zcm_0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="zsupply"):
        post_zcm.report(tmp_path)

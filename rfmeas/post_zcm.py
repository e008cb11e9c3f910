"""Collector common-mode impedance over the second-harmonic band, and the lowest supply resonance with its Q."""

import argparse
import sys

import numpy

from . import post
from .wrdata import TableError, column, read_table

BAND = (12e9, 24e9)


class ResonanceError(ValueError):
    pass


def worst_common_mode(tables, low=BAND[0], high=BAND[1]):
    """Largest impedance magnitude of each collector over the band and every feed, with where it occurs.

    Each table holds one feed: v(col_p) and v(col_n) for unit currents into both collectors, and the feed.
    Returns {side: (ohms, frequency, feed)}.
    """
    if not tables:
        raise TableError("no common-mode sweep")
    worst = {}
    for table in tables:
        frequency = numpy.real(column(table, "frequency"))
        feed = float(numpy.real(column(table, "feed"))[0])
        if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
            raise TableError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
        inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
        for side in ("p", "n"):
            magnitude = numpy.abs(column(table, f"v(col_{side})"))[inside]
            index = int(magnitude.argmax())
            if side not in worst or magnitude[index] > worst[side][0]:
                worst[side] = (float(magnitude[index]), float(frequency[inside][index]), feed)
    return worst


def lowest_resonance(frequency, impedance):
    """Frequency and Q of the lowest peak of the impedance magnitude, Q from its half-power points."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(impedance))
    if len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise TableError("the supply sweep needs three or more rising frequencies")
    peaks = numpy.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    if not len(peaks):
        raise ResonanceError("the supply impedance has no peak inside the sweep")
    peak = peaks[0]
    centre, top = float(frequency[peak]), float(magnitude[peak])
    level = top / numpy.sqrt(2)

    below = numpy.flatnonzero(magnitude[:peak] < level)
    above = numpy.flatnonzero(magnitude[peak:] < level) + peak
    if not len(below) or not len(above):
        raise ResonanceError(f"the peak at {centre / 1e9:.3f} GHz has no half-power point on both sides inside the sweep")

    def crossing(first, second):
        fraction = (magnitude[first] - level) / (magnitude[first] - magnitude[second])
        return float(numpy.exp(numpy.log(frequency[first]) + fraction * numpy.log(frequency[second] / frequency[first])))

    lower = crossing(below[-1] + 1, below[-1])
    upper = crossing(above[0] - 1, above[0])
    return centre, centre / (upper - lower), top


def report(folder):
    tables = [read_table(path) for path in sorted(folder.glob("zcm_*.txt"))]
    worst = worst_common_mode(tables)
    for side in ("p", "n"):
        print(f"zcm_{side}_max_ohm = {worst[side][0]:.4f}")
    side = max(worst, key=lambda key: worst[key][0])
    ohms, where, feed = worst[side]
    print(f"zcm_max_ohm = {ohms:.4f}")
    print(f"worst common-mode impedance on col_{side} at {where / 1e9:.2f} GHz with {feed * 1e9:.2f} nH of feed, "
          f"{len(tables)} feeds swept")

    supply = read_table(folder / "zsupply.txt")
    centre, quality, top = lowest_resonance(numpy.real(column(supply, "frequency")), column(supply, "v(vcc)"))
    print(f"supply_resonance_ghz = {centre / 1e9:.4f}")
    print(f"supply_q = {quality:.4f}")
    print(f"supply_peak_ohm = {top:.4f}")


def main():
    argparse.ArgumentParser().parse_args()
    return post.run("post_zcm", report, (TableError, ResonanceError))


if __name__ == "__main__":
    sys.exit(main())

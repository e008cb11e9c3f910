"""Ring-down after each kick: how far the swing of any watched net falls between two windows."""

import argparse
import sys

import numpy

from . import post
from .transient import RecordError
from .wrdata import TableError, column, read_table


def swing(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise RecordError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
    return float(numpy.ptp(value[inside]))


def decay_db(time, value, kick, early, late, span):
    """Peak-to-peak swing of a late window against an early one after the kick, in dB, and the early swing.

    Swings, not deviations from a level, so that a net still recovering from an earlier kick reads as quiet.
    """
    if kick + early < time[0] or kick + late + span > time[-1]:
        raise RecordError(f"the record does not hold the windows after the kick at {kick:.4g} s")
    first = swing(time, value, kick + early, kick + early + span)
    last = swing(time, value, kick + late, kick + late + span)
    return 20 * numpy.log10(max(last, 1e-9) / max(first, 1e-9)), first


def worst(table, kicks, early, late, span, share=0.05):
    """Slowest ring-down over every kick and watched net.

    A net that a kick moves by less than the given share of the largest early swing is left out for that kick.
    """
    time = numpy.real(column(table, "time"))
    nets = [name for name in table if name.startswith("v(")]
    if not nets:
        raise TableError("no watched net in the table")
    results = []
    for kick in kicks:
        decays = {net: decay_db(time, numpy.real(table[net]), kick, early, late, span) for net in nets}
        largest = max(first for _, first in decays.values())
        if largest <= 0:
            raise RecordError(f"the kick at {kick:.4g} s moved no watched net")
        results += [(decay, net, kick) for net, (decay, first) in decays.items() if first >= share * largest]
    return max(results)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="kick.txt")
    parser.add_argument("--kicks", required=True, help="kick times in ns, comma separated")
    parser.add_argument("--early", type=float, default=0.0, help="ns after the kick")
    parser.add_argument("--late", type=float, default=3.5, help="ns after the kick")
    parser.add_argument("--span", type=float, default=1.0, help="window length in ns")
    options = parser.parse_args()
    kicks = [float(word) * 1e-9 for word in options.kicks.split(",")]

    def action(folder):
        table = read_table(folder / options.table)
        decay, net, kick = worst(table, kicks, options.early * 1e-9, options.late * 1e-9, options.span * 1e-9)
        print(f"decay_db = {decay:.2f}")
        print(f"slowest ring-down: {net} after the kick at {kick * 1e9:.1f} ns")

    return post.run("post_kick", action, (TableError, RecordError))

if __name__ == "__main__":
    sys.exit(main())

"""Figures of a driven transient: output power, DC power, PAE, peak Vce and own bias figures.

The deck writes lsig.txt with time, v(out), v(vsource), i(vsupply), one vce_* vector for each output
HBT group, the driver collector currents ic_drv_* and, in the low range, v(xdut.vbo_b).
"""

import argparse
import sys

import numpy

from . import post, transient
from .wrdata import TableError, column, read_table


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="lsig.txt")
    parser.add_argument("--drive-dbm", type=float, required=True)
    parser.add_argument("--frequency", type=float, default=9e9)
    parser.add_argument("--lag", type=float, default=16.5e-9, help="seconds between the two settling windows")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--low-range", action="store_true")
    parser.add_argument("--no-driver", action="store_true", help="a run with no operating point has no quiescent current")
    return parser.parse_args()


def report(table, options):
    time = numpy.real(column(table, "time"))
    output = numpy.real(column(table, "v(out)"))
    supply_power = numpy.real(column(table, "v(vsource)")) * -numpy.real(column(table, "i(vsupply)"))
    output_w, dc_w = transient.figures(time, output, supply_power, 1.0, options.frequency, load=options.load)
    drifts = transient.drifts_db(time, output, supply_power, 1.0, options.frequency, options.lag, load=options.load)
    input_w = transient.available_w(options.drive_dbm)
    stress = {name: numpy.real(values) for name, values in table.items() if name.startswith("vce_")}
    vce_peak, worst = transient.peak(stress)

    print(f"pout_dbm = {transient.dbm(output_w):.3f}")
    print(f"pdc_mw = {dc_w * 1e3:.2f}")
    print(f"pae_pct = {transient.pae_pct(output_w, input_w, dc_w):.2f}")
    print(f"vce_peak_v = {vce_peak:.3f}")
    print(f"worst vce in {worst}")

    start, stop = transient.window(time, time[-1], 10, options.frequency)
    if not options.no_driver:
        driver(table, time, start, stop)

    if options.low_range:
        print(f"icc_lo_ma = {transient.mean(time, -numpy.real(column(table, 'i(vsupply)')), start, stop) * 1e3:.2f}")
        print(f"vbo_b_lo_v = {transient.mean(time, numpy.real(column(table, 'v(xdut.vbo_b)')), start, stop):.4f}")

    # the figures stay in the log of an unsettled run, which still fails
    print(f"pout_drift_db = {drifts[0]:.4f}")
    print(f"pdc_drift_db = {drifts[1]:.4f}")
    transient.check_settled(drifts, options.lag)


def driver(table, time, start, stop):
    drivers = [name for name in table if name.startswith("ic_drv_")]
    if not drivers:
        raise TableError("no driver collector current in the table")
    quiescent = sum(numpy.real(table[name][0]) for name in drivers)
    driven = sum(transient.mean(time, numpy.real(table[name]), start, stop) for name in drivers)
    print(f"drv_quiescent_ma = {quiescent * 1e3:.3f}")
    print(f"drv_mean_ratio = {driven / quiescent:.3f}")


def main():
    options = arguments()
    errors = (TableError, transient.RecordError, transient.Unsettled)
    return post.run("post_lsig", lambda folder: report(read_table(folder / options.table), options), errors)


if __name__ == "__main__":
    sys.exit(main())

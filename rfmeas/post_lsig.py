"""Figures of a driven transient, from the table that the deck writes with wrdata all."""

import argparse
import os
import sys

import numpy

from . import post, transient
from .wrdata import TableError, column, read_table

# the kit's npn13G2 loses 1% of its collector current at this forward base-collector voltage at 27 C,
# and the edge falls with temperature
SATURATION_VBC = 0.67
SATURATION_VBC_PER_K = -1.35e-3


def saturation_vbc(celsius):
    return SATURATION_VBC + SATURATION_VBC_PER_K * (celsius - 27)


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="lsig.txt")
    parser.add_argument("--drive-dbm", type=float, required=True)
    parser.add_argument("--lag", type=float, default=16.5e-9, help="seconds between the ends of the two settling windows")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--low-range", action="store_true")
    parser.add_argument("--no-quiescent", action="store_true", help="the bias is off before the drive starts (enable)")
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="degrees C")
    parser.add_argument("--stress-only", action="store_true",
                        help="only the peak stresses over the whole run, which may end before it settles")
    return parser.parse_args(argv)


def trace(table, name):
    """A real column by its bare name, as wrdata all writes it, or in the v(...) or i(...) form."""
    for key in (name, f"v({name})", f"{name}#branch", f"i({name})"):
        if key.lower() in table:
            return numpy.real(table[key.lower()])
    raise TableError(f"table has no vector {name}")


def constant(table, name):
    values = trace(table, name)
    if numpy.ptp(values) > 1e-9 * abs(values[0]):
        raise TableError(f"{name} is not the same on every row")
    return float(values[0])


def group(table, prefix):
    """Columns whose bare name starts with prefix, by that bare name."""
    named = {}
    for key, values in table.items():
        bare = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        if bare.startswith(prefix):
            named[bare] = numpy.real(values)
    if not named:
        raise TableError(f"table has no vector named {prefix}*")
    return named


def figures(table, options):
    """Figures of one driven run as (name, value) pairs in print order, the worst devices, and both drifts.

    The stress, collector, bias and driver columns are those that benches/probes.inc saves. The deck adds the
    drive frequency and the drive's start time as columns of their own.
    """
    time = numpy.real(column(table, "time"))
    frequency = constant(table, "frequency")
    drive_start = constant(table, "drive_start")
    if frequency <= 0:
        raise TableError(f"drive frequency {frequency} Hz")
    period = 1 / frequency

    output = trace(table, "out")
    supply_power = trace(table, "vsource") * -trace(table, "vsupply")
    output_w, dc_w = transient.figures(time, output, supply_power, 1.0, frequency, load=options.load)
    if time[-1] - options.lag - 10 * period < drive_start:
        raise transient.RecordError(f"the run ends {(time[-1] - drive_start) * 1e9:.2f} ns after the drive starts, "
                                    f"too soon for windows {options.lag * 1e9:.1f} ns apart")
    drifts = transient.drifts_db(time, output, supply_power, 1.0, frequency, options.lag, load=options.load)
    start, stop = transient.window(time, time[-1], 10, frequency)

    values = [
        ("pout_dbm", transient.dbm(output_w)),
        ("pdc_mw", dc_w * 1e3),
        ("pae_pct", transient.pae_pct(output_w, transient.available_w(options.drive_dbm), dc_w)),
    ]
    stress, worst = stresses(table)
    values += stress

    collector_p, collector_n = trace(table, "col_p"), trace(table, "col_n")
    common = transient.harmonic(time, (collector_p + collector_n) / 2, frequency)
    differential = transient.harmonic(time, collector_p - collector_n, frequency)
    values.append(("cm_ratio", abs(common) / abs(differential)))

    forward, worst["vbc"] = transient.highest(time, group(table, "vbc_"), start, stop)
    if options.temperature is None:
        raise TableError("no temperature given for the saturation edge of the driver stack")
    values.append(("stack_headroom_v", saturation_vbc(float(options.temperature)) - forward))

    if not options.no_quiescent:
        excursions = [(f"excursion_{net}_mv", 1e3 * transient.excursion(time, trace(table, f"bias_{net}"), period, drive_start))
                      for net in ("vco", "vcd")]
        values += excursions + [("excursion_mv", max(value for _, value in excursions))]
        values += driver(table, time, drive_start, start, stop)

    if options.low_range:
        values.append(("icc_lo_ma", 1e3 * transient.mean(time, -trace(table, "vsupply"), start, stop)))
        values.append(("vbo_b_lo_v", transient.mean(time, trace(table, "bias_vbo_b"), start, stop)))

    values += [("pout_drift_db", drifts[0]), ("pdc_drift_db", drifts[1])]
    return values, worst, drifts


def driver(table, time, drive_start, start, stop):
    """Quiescent current of the driver pair at the drive start, and the driven mean over it."""
    currents = [numpy.real(values) for key, values in table.items() if key.startswith("@q") and key.endswith("[ic]")]
    if not currents:
        raise TableError("no driver collector current in the table")
    quiescent = sum(float(numpy.interp(drive_start, time, current)) for current in currents)
    if quiescent <= 0:
        raise transient.RecordError(f"the driver pair draws {quiescent * 1e3:.3g} mA when the drive starts, so the bias is not up")
    driven = sum(transient.mean(time, current, start, stop) for current in currents)
    return [("drv_quiescent_ma", quiescent * 1e3), ("drv_mean_ratio", driven / quiescent)]


def stresses(table):
    """Peak collector-emitter and collector-base voltage of every output HBT over the whole run, and the worst devices."""
    values, worst = [], {}
    for kind in ("vce", "vcb"):
        stress = group(table, f"{kind}_")
        peak, worst[kind] = transient.peak(stress)
        values.append((f"{kind}_peak_v", peak))
        values += [(f"{name}_v", float(numpy.max(stress[name]))) for name in sorted(stress)]
    return values, worst


def report(table, options):
    if options.stress_only:
        values, worst = stresses(table)
        for name, value in values:
            print(f"{name} = {value:.4f}")
        print(f"worst vce in {worst['vce']}, worst vcb in {worst['vcb']}")
        return
    values, worst, drifts = figures(table, options)
    for name, value in values:
        print(f"{name} = {value:.4f}")
    print(f"worst vce in {worst['vce']}, worst vcb in {worst['vcb']}, worst driver vbc in {worst['vbc']}")
    # the figures stay in the log of an unsettled run, which still fails
    transient.check_settled(drifts, options.lag)


def main():
    options = arguments()
    errors = (TableError, transient.RecordError, transient.Unsettled)
    return post.run("post_lsig", lambda folder: report(read_table(folder / options.table), options), errors)


if __name__ == "__main__":
    sys.exit(main())

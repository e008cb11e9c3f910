"""Both ranges from one deck: the step between them in output power and the ratio of their DC power."""

import argparse
import os
import sys

from . import post, post_lsig, transient
from .wrdata import TableError, read_table


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--high", default="range_hi.txt")
    parser.add_argument("--low", default="range_lo.txt")
    parser.add_argument("--drive-dbm", type=float, required=True)
    parser.add_argument("--lag", type=float, default=16.5e-9)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="degrees C")
    return parser.parse_args(argv)


def report(high_table, low_table, options):
    settings = argparse.Namespace(drive_dbm=options.drive_dbm, lag=options.lag, load=options.load, no_quiescent=True,
                                  temperature=options.temperature)
    runs = {}
    for label, table, low in (("hi", high_table, False), ("lo", low_table, True)):
        values, _, drifts = post_lsig.figures(table, argparse.Namespace(**vars(settings), low_range=low))
        runs[label] = (dict(values), drifts)

    high, low = runs["hi"][0], runs["lo"][0]
    for name in ("pout_dbm", "pdc_mw", "pae_pct", "vce_peak_v", "pout_drift_db", "pdc_drift_db"):
        for label in ("hi", "lo"):
            print(f"{name.rsplit('_', 1)[0]}_{label}_{name.rsplit('_', 1)[1]} = {runs[label][0][name]:.4f}")
    print(f"range_step_db = {high['pout_dbm'] - low['pout_dbm']:.4f}")
    print(f"pdc_ratio = {low['pdc_mw'] / high['pdc_mw']:.4f}")

    for label in ("hi", "lo"):
        try:
            transient.check_settled(runs[label][1], options.lag)
        except transient.Unsettled as error:
            raise transient.Unsettled(f"{label} range: {error}") from None


def main():
    options = arguments()
    errors = (TableError, transient.RecordError, transient.Unsettled)

    def action(folder):
        report(read_table(folder / options.high), read_table(folder / options.low), options)

    return post.run("post_range", action, errors)


if __name__ == "__main__":
    sys.exit(main())

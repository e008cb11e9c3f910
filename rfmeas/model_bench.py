"""The model bench: transistor drive points at one corner, the model fitted to them, and the model's output power
at the +5 dBm drive against a transistor run there that the fit never saw."""

import argparse
import csv
import dataclasses
import os
import pathlib
import re
import sys

import numpy

from . import model, modulation, transient
from .loops import LoopError, assemble, batch
from .wrdata import TableError, column


# the modulated records' average output power, below the model's saturated output
RECORD_BACKOFF_DB = 6.0


# klu reports its first failed Newton attempt at the operating point as a singular matrix, and gmin stepping
# then finds the point, so only a failed stepping counts
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|stepping failed|"
                     r"is not a valid .* line|undefined parameter|unable to open input file")


class BenchError(ValueError):
    pass


@dataclasses.dataclass
class Point:
    drive_dbm: float
    available_w: float
    output_w: float
    phase_rad: float
    dc_w: float
    drifts_db: tuple


def deck(header, cells, fixture, drive_dbm, tstep, tstop):
    return f"""PA drive point at {drive_dbm:g} dBm
.include "{header}"
.include "{cells}"
.include "{fixture}"
.option klu
* after the fixture, where it takes the place of the +5 dBm of drive.inc
.param pin_dbm={drive_dbm}
.csparam f0={{f0}}
.save v(sourcep) v(sourcen)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep} {tstop}
let frequency = 0*time + f0
wrdata point.txt v(out) v(sourcep) v(sourcen) v(vsource) i(vsupply) frequency
.endc
.end
"""


def failed(log):
    return FAILURE.search(log) is not None


def simulate(folder, text):
    return batch(folder, "point", text, ("point.txt",), FAILURE)[0]


def measure(table, drive_dbm, lag, source_ohms=100.0, load_ohms=50.0):
    """One drive point from its record: the fundamental of the last ten cycles against the source's."""
    time = numpy.real(column(table, "time"))
    frequency = float(numpy.real(column(table, "frequency"))[0])
    if frequency <= 0:
        raise TableError(f"drive frequency {frequency} Hz")
    output = numpy.real(column(table, "v(out)"))
    emf = numpy.real(column(table, "v(sourcep)") - column(table, "v(sourcen)"))
    supply_power = numpy.real(column(table, "v(vsource)")) * -numpy.real(column(table, "i(vsupply)"))

    source = transient.harmonic(time, emf, frequency)
    carrier = transient.harmonic(time, output, frequency)
    available_w = abs(source) ** 2 / (8 * source_ohms)
    # a deck whose drive parameter did not take would still run, at the fixture's own drive
    if abs(transient.dbm(available_w) - drive_dbm) > 0.05:
        raise BenchError(f"the deck drove {transient.dbm(available_w):.3f} dBm, not {drive_dbm:g} dBm")
    output_w, dc_w = transient.figures(time, output, supply_power, 1.0, frequency, load=load_ohms)
    drifts = transient.drifts_db(time, output, supply_power, 1.0, frequency, lag, load=load_ohms)
    return Point(drive_dbm, available_w, output_w, float(numpy.angle(carrier / source)), dc_w, drifts)


def levels(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise BenchError(f"drive levels {text!r} are not numbers in dBm") from None
    if len(set(values)) != len(values):
        raise BenchError(f"drive levels {text!r} repeat")
    return values


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", nargs="*", default=[],
                        help="files of cells that the configuration does not list; a cell that it lists stays")
    parser.add_argument("--top", default="circuits/pa.spice")
    parser.add_argument("--fixture", default="benches/drive_fixture.inc")
    parser.add_argument("--fit-dbm", default="-10,-6,-2,1,3,7", help="drive levels of the fit, dBm available")
    parser.add_argument("--check-dbm", type=float, default=5.0, help="drive of the run that the fit never sees")
    parser.add_argument("--tstep", default="2p")
    parser.add_argument("--fit-stop", type=float, default=8e-9, help="length of each fit run, s")
    parser.add_argument("--check-stop", type=float, default=25e-9, help="length of the check run, s")
    parser.add_argument("--fit-lag", type=float, default=4e-9, help="s between the windows of a fit run's drift")
    parser.add_argument("--check-lag", type=float, default=16.5e-9, help="s between the check run's settling windows")
    return parser.parse_args(argv)


def write_points(path, points, used):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["drive_dbm", "pout_dbm", "phase_deg", "pdc_mw", "pae_pct", "use"])
        for point, use in zip(points, used):
            writer.writerow([f"{point.drive_dbm:g}", f"{transient.dbm(point.output_w):.4f}",
                             f"{numpy.degrees(point.phase_rad):.3f}", f"{point.dc_w * 1e3:.3f}",
                             f"{transient.pae_pct(point.output_w, point.available_w, point.dc_w):.3f}", use])


def report(fitted, fit_points, check):
    drive = numpy.array([point.available_w for point in fit_points])
    output = numpy.array([point.output_w for point in fit_points])
    phase = numpy.array([point.phase_rad for point in fit_points])
    rms_db, rms_rad = model.residuals(fitted, drive, output, phase)

    predicted_dbm = transient.dbm(float(fitted.output_w(check.available_w)))
    measured_dbm = transient.dbm(check.output_w)
    # the phase is compared after the fit's phase is carried to the check point, since only differences matter
    phase_error = numpy.angle(numpy.exp(1j * (fitted.phase(numpy.sqrt(check.available_w)) - check.phase_rad)))
    return [
        ("pout_dbm", measured_dbm),
        ("pout_model_dbm", predicted_dbm),
        ("pout_error_db", abs(predicted_dbm - measured_dbm)),
        ("phase_error_deg", abs(float(numpy.degrees(phase_error)))),
        ("gain_db", 20 * numpy.log10(fitted.gain)),
        ("psat_model_dbm", transient.dbm(fitted.saturation ** 2)),
        ("op1db_dbm", transient.dbm(fitted.compression_point_w())),
        ("sharpness", fitted.sharpness),
        ("ampm_deg", float(numpy.degrees(fitted.phase_shift(check.available_w)))),
        ("fit_rms_db", rms_db),
        ("fit_phase_rms_deg", float(numpy.degrees(rms_rad))),
        ("fit_drift_db", max(abs(drift) for point in fit_points for drift in point.drifts_db)),
    ] + records(fitted)


def records(fitted, backoff_db=RECORD_BACKOFF_DB):
    """EVM and ACPR of the model's QPSK and 16-QAM records at an average output power below its saturated output."""
    wanted_dbm = transient.dbm(fitted.saturation ** 2) - backoff_db
    values = []
    for scheme in ("qpsk", "16qam"):
        shaped = modulation.record(scheme)
        row = modulation.measure(fitted, shaped, modulation.input_for(fitted, shaped, wanted_dbm))
        values += [(f"evm_{scheme}_pct", row.evm_pct), (f"acpr_{scheme}_db", row.acpr_db)]
    return values


def run(options, netlist, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(assemble(netlist, options.top, options.blocks))
    fixture = pathlib.Path(options.fixture).resolve()
    header = pathlib.Path(header).resolve()

    fit_levels = levels(options.fit_dbm)
    if options.check_dbm in fit_levels:
        raise BenchError(f"the check drive {options.check_dbm:g} dBm is one of the fit's")
    points, used = [], []
    for drive_dbm, stop, lag, use in [(level, options.fit_stop, options.fit_lag, "fit") for level in fit_levels] + \
            [(options.check_dbm, options.check_stop, options.check_lag, "check")]:
        place = folder / f"drive_{drive_dbm:+g}dbm".replace("+", "p").replace("-", "m")
        point = measure(simulate(place, deck(header, cells.resolve(), fixture, drive_dbm, options.tstep, stop)), drive_dbm, lag)
        drifts = ", ".join(f"{value:+.3f}" for value in point.drifts_db)
        print(f"drive {drive_dbm:g} dBm ({use}): pout {transient.dbm(point.output_w):.3f} dBm, "
              f"phase {numpy.degrees(point.phase_rad):.2f} deg, pdc {point.dc_w * 1e3:.1f} mW, drifts {drifts} dB "
              f"over {lag * 1e9:g} ns")
        points.append(point)
        used.append(use)
    write_points(folder / "points.csv", points, used)

    fit_points = [point for point, use in zip(points, used) if use == "fit"]
    check = points[-1]
    fitted = model.fit([point.available_w for point in fit_points], [point.output_w for point in fit_points],
                       [point.phase_rad for point in fit_points])
    (folder / "model.json").write_text(fitted.to_json() + "\n")
    for name, value in report(fitted, fit_points, check):
        print(f"{name} = {value:.4f}")
    # the figures stay in the log of an unsettled check run, which still fails
    transient.check_settled(check.drifts_db, options.check_lag)


def main():
    options = arguments()
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        run(options, netlist, header, pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
        return 0
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
    except (BenchError, LoopError, TableError, model.ModelError, modulation.ModulationError, transient.RecordError,
            transient.Unsettled, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

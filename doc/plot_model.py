"""Draws the behavioural model of model bench runs, one folder per corner: compression against drive with the
transistor points, and EVM and ACPR of QPSK and 16-QAM against average output power."""

import argparse
import csv
import pathlib
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

from rfmeas import modulation
from rfmeas.model import Model
from rfmeas.transient import available_w, dbm

COLUMNS = ("drive_dbm", "pout_dbm", "phase_deg", "use")
DRIVE_DBM = numpy.linspace(-20, 8, 113)
SWEEP_DBM = numpy.arange(-24.0, 9.0, 1.0)
SCHEMES = (("qpsk", "QPSK", "-"), ("16qam", "16-QAM", "--"))


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="model bench runs holding model.json and points.csv")
    parser.add_argument("--compression", required=True, type=pathlib.Path, help="PNG of compression against drive")
    parser.add_argument("--evm", required=True, type=pathlib.Path, help="PNG of EVM and ACPR against output power")
    parser.add_argument("--title", required=True, help="title line naming the run")
    return parser.parse_args()


def read_points(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise SystemExit(f"{path} holds no rows with the columns {', '.join(COLUMNS)}")
    points = {name: numpy.array([float(row[name]) for row in rows]) for name in COLUMNS[:3]}
    points["use"] = numpy.array([row["use"] for row in rows])
    return points


def wrapped_deg(angle):
    return (angle + 180) % 360 - 180


def draw_compression(corners, title, path):
    figure, (power, gain, phase) = pyplot.subplots(3, 1, figsize=(6, 4.5), sharex=True)
    for (name, fitted, points), colour in zip(corners, colours(len(corners))):
        output = dbm_array(fitted.output_w(available_w(DRIVE_DBM)))
        power.plot(DRIVE_DBM, output, color=colour, label=name)
        gain.plot(DRIVE_DBM, output - DRIVE_DBM, color=colour)
        phase.plot(DRIVE_DBM, numpy.degrees(fitted.phase_shift(available_w(DRIVE_DBM))), color=colour)

        turned = wrapped_deg(points["phase_deg"] - numpy.degrees(fitted.phase0))
        for use, marker, face in (("fit", "o", colour), ("check", "s", "none")):
            chosen = points["use"] == use
            drive = points["drive_dbm"][chosen]
            style = dict(marker=marker, linestyle="none", markersize=4, color=colour, markerfacecolor=face)
            power.plot(drive, points["pout_dbm"][chosen], **style)
            gain.plot(drive, points["pout_dbm"][chosen] - drive, **style)
            phase.plot(drive, turned[chosen], **style)

    power.set_ylabel("Pout (dBm)")
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("AM-PM (deg)")
    phase.set_xlabel("available drive (dBm)")
    phase.set_xlim(DRIVE_DBM[0], DRIVE_DBM[-1])
    markers = [Line2D([], [], marker="o", linestyle="none", color="0.3", label="fit point"),
               Line2D([], [], marker="s", linestyle="none", color="0.3", markerfacecolor="none", label="check point")]
    handles = power.get_legend_handles_labels()[0] + markers
    power.legend(handles=handles, loc="lower right", fontsize=7, ncol=2)
    finish(figure, (power, gain, phase), title, path)


def draw_evm(corners, title, path):
    figure, (evm, acpr) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for (name, fitted, _), colour in zip(corners, colours(len(corners))):
        for scheme, label, line in SCHEMES:
            rows = modulation.sweep(fitted, scheme, SWEEP_DBM)
            output = [row.output_dbm for row in rows]
            evm.plot(output, [row.evm_pct for row in rows], line, color=colour, label=f"{label}, {name}")
            acpr.plot(output, [row.acpr_db for row in rows], line, color=colour)
        saturated = dbm(fitted.saturation ** 2)
        for axes in (evm, acpr):
            axes.axvline(saturated, color=colour, linestyle=":", linewidth=0.8)

    evm.set_yscale("log")
    evm.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    evm.set_ylabel("EVM (%)")
    evm.legend(loc="upper left", fontsize=7)
    acpr.set_ylabel("ACPR (dB)")
    acpr.set_xlabel("average output power (dBm), saturated output dotted")
    finish(figure, (evm, acpr), title, path)


def dbm_array(watts):
    return 10 * numpy.log10(numpy.asarray(watts) / 1e-3)


def colours(count):
    cycle = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    return [cycle[index % len(cycle)] for index in range(count)]


def finish(figure, axes, title, path):
    for each in axes:
        each.grid(True, linewidth=0.4)
        each.tick_params(labelsize=7)
        each.yaxis.label.set_size(8)
        each.xaxis.label.set_size(8)
    figure.suptitle(textwrap.fill(title, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main():
    options = arguments()
    corners = []
    for folder in options.folders:
        fitted = Model.from_json((folder / "model.json").read_text())
        corners.append((folder.name, fitted, read_points(folder / "points.csv")))
    draw_compression(corners, options.title, options.compression)
    draw_evm(corners, options.title, options.evm)


if __name__ == "__main__":
    main()

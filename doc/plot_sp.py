"""Draws doc/plots/sp_hi.png from an sp_hi run folder: mixed-mode gain, input match and mu."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from rfmeas import sparams
from rfmeas.wrdata import read_table


def main():
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    network = sparams.three_port([read_table(folder / name) for name in ("sp_low.txt", "sp_high.txt")])
    differential, common = sparams.mixed_mode(network)
    frequency = differential.f / 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    upper.plot(frequency, sparams.gain_db(differential), label="Sds21 (gain)")
    upper.plot(frequency, 20 * numpy.log10(numpy.abs(differential.s[:, 0, 0])), label="Sdd11")
    upper.axvspan(6, 12, color="0.9")
    upper.set_ylabel("dB")
    upper.set_ylim(-40, 35)
    upper.legend(loc="lower right")
    upper.grid(True)
    lower.plot(frequency, sparams.mu(differential.s), label="mu, differential input")
    lower.plot(frequency, sparams.mu(common.s), "--", label="mu, common-mode input")
    lower.axhline(1, color="k", linewidth=0.8)
    lower.set_ylim(0, 5)
    lower.set_xscale("log")
    lower.set_xlabel("frequency (GHz)")
    lower.legend(loc="upper right")
    lower.grid(True, which="both")
    figure.suptitle(sys.argv[3] if len(sys.argv) > 3 else "")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()

"""Draws output power and PAE against frequency from the run folders of a drive-frequency sweep of lsig_hi."""

import argparse
import pathlib
import re
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

# a run at another length carries its tstop after the frequency
FOLDER = re.compile(r"(?P<corner>[a-z_]+?)_f0_(?P<frequency>[0-9.e+]+)(_tstop_[0-9.e+-]+)?")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    for name in ("pout_dbm", "pae_pct"):
        if name not in values:
            raise SystemExit(f"{log} has no {name}")
    # post_lsig prints its figures before it fails an unsettled run
    values["settled"] = "moved" not in log.read_text()
    return values


def sweep(folder):
    """Points by corner, each (frequency in GHz, output power, PAE, settled), sorted by frequency."""
    curves = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.fullmatch(run.name)
        if not match or not run.is_dir():
            continue
        values = figures(run / "post.log")
        curves.setdefault(match["corner"], []).append(
            (float(match["frequency"]) / 1e9, values["pout_dbm"], values["pae_pct"], values["settled"]))
    if not curves:
        raise SystemExit(f"{folder} holds no runs named CORNER_f0_FREQUENCY")
    return {corner: sorted(points) for corner, points in curves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="the bench's folder of runs")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("title")
    options = parser.parse_args()

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, points in sweep(options.folder).items():
        frequency, power, efficiency, settled = zip(*points)
        line, = upper.plot(frequency, power, "o-", label=corner)
        lower.plot(frequency, efficiency, "o-", color=line.get_color())
        unsettled = [index for index, flag in enumerate(settled) if not flag]
        for axes, values in ((upper, power), (lower, efficiency)):
            axes.plot([frequency[index] for index in unsettled], [values[index] for index in unsettled], "x",
                      color="k", markersize=9, label="not settled" if axes is upper and unsettled else None)
    upper.axhline(14, color="k", linewidth=0.8)
    upper.set_ylabel("output power (dBm)")
    upper.legend(loc="lower left")
    upper.grid(True)
    lower.axhline(15, color="k", linewidth=0.8)
    lower.set_ylabel("PAE (%)")
    lower.set_xlabel("frequency (GHz)")
    lower.grid(True)
    figure.suptitle(textwrap.fill(options.title, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output, dpi=90)


if __name__ == "__main__":
    main()

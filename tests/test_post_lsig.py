import argparse

import numpy
import pytest

from rfmeas import post_lsig, transient
from rfmeas.wrdata import TableError

FREQUENCY = 9e9


def record(drop_driver=False):
    time = numpy.linspace(0, 31e-9, 31001)
    table = {
        "time": time,
        "v(out)": 1.5 * numpy.sin(2 * numpy.pi * FREQUENCY * time),
        "v(vsource)": numpy.full_like(time, 2.0),
        "i(vsupply)": numpy.full_like(time, -0.09),
        "vce_cb_p": 2.9 + 0.1 * numpy.sin(2 * numpy.pi * FREQUENCY * time),
        "vce_ce_p": numpy.full_like(time, 0.6),
        "ic_drv_p": numpy.where(time > 1e-9, 0.0105, 0.00875),
        "ic_drv_n": numpy.where(time > 1e-9, 0.0105, 0.00875),
        "v(xdut.vbo_b)": numpy.full_like(time, 0.01),
    }
    if drop_driver:
        del table["ic_drv_p"], table["ic_drv_n"]
    return table


def options(low=False, no_driver=False):
    return argparse.Namespace(drive_dbm=5.0, frequency=FREQUENCY, lag=16.5e-9, load=50.0, low_range=low, no_driver=no_driver)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_record(capsys):
    post_lsig.report(record(), options(low=True))
    printed = figures(capsys.readouterr().out)
    output_w = 1.5 ** 2 / 100
    assert printed["pout_dbm"] == pytest.approx(10 * numpy.log10(output_w / 1e-3), abs=0.01)
    assert printed["pdc_mw"] == pytest.approx(180.0, rel=1e-3)
    assert printed["pae_pct"] == pytest.approx(100 * (output_w - transient.available_w(5)) / 0.18, abs=0.05)
    assert printed["vce_peak_v"] == pytest.approx(3.0, abs=1e-3)
    assert printed["drv_mean_ratio"] == pytest.approx(1.2, abs=1e-3)
    assert printed["icc_lo_ma"] == pytest.approx(90.0, rel=1e-3)
    assert printed["vbo_b_lo_v"] == pytest.approx(0.01, abs=1e-4)


def test_missing_driver_current_fails():
    with pytest.raises(TableError):
        post_lsig.report(record(drop_driver=True), options())


def test_missing_supply_fails():
    table = record()
    del table["i(vsupply)"]
    with pytest.raises(TableError):
        post_lsig.report(table, options())


def test_power_up_run_skips_the_driver_ratio(capsys):
    post_lsig.report(record(drop_driver=True), options(no_driver=True))
    printed = figures(capsys.readouterr().out)
    assert "drv_mean_ratio" not in printed
    assert printed["pout_dbm"] == pytest.approx(10 * numpy.log10(1.5 ** 2 / 100 / 1e-3), abs=0.01)


def test_unsettled_record_prints_its_figures_and_fails(capsys):
    table = record()
    table["v(out)"] = table["v(out)"] * (1 + 0.03 * table["time"] / 31e-9)
    with pytest.raises(transient.Unsettled):
        post_lsig.report(table, options())
    printed = figures(capsys.readouterr().out)
    assert printed["pout_drift_db"] > 0.05
    assert "pout_dbm" in printed

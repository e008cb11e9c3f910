import argparse

import numpy
import pytest

from rfmeas import post_range, transient
from rfmeas.wrdata import TableError
from test_post_lsig import record


def options():
    return argparse.Namespace(drive_dbm=5.0, lag=16.5e-9, load=50.0, temperature=27.0)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def ranged(amplitude, current):
    table = record()
    table["out"] = amplitude * numpy.sin(2 * numpy.pi * 9e9 * table["time"])
    table["vsupply#branch"] = numpy.full_like(table["time"], -current)
    return table


def test_step_and_power_ratio_of_known_runs(capsys):
    post_range.report(ranged(1.5, 0.09), ranged(0.75, 0.05), options())
    values = printed(capsys)
    assert values["range_step_db"] == pytest.approx(20 * numpy.log10(2), abs=0.01)
    assert values["pdc_ratio"] == pytest.approx(0.05 / 0.09, rel=1e-3)
    assert values["pout_hi_dbm"] > values["pout_lo_dbm"]
    assert values["pdc_lo_mw"] == pytest.approx(100.0, rel=1e-3)


def test_swapped_runs_read_as_a_negative_step(capsys):
    post_range.report(ranged(0.75, 0.05), ranged(1.5, 0.09), options())
    values = printed(capsys)
    assert values["range_step_db"] == pytest.approx(-20 * numpy.log10(2), abs=0.01)
    assert values["pdc_ratio"] == pytest.approx(0.09 / 0.05, rel=1e-3)


def test_unsettled_low_range_fails(capsys):
    low = ranged(0.75, 0.05)
    low["out"] = low["out"] * (1 + 0.05 * low["time"] / 25e-9)
    with pytest.raises(transient.Unsettled, match="lo range"):
        post_range.report(ranged(1.5, 0.09), low, options())
    assert "range_step_db" in printed(capsys)


def test_low_range_run_without_its_bias_net_fails():
    low = ranged(0.75, 0.05)
    del low["bias_vbo_b"]
    with pytest.raises(TableError, match="bias_vbo_b"):
        post_range.report(ranged(1.5, 0.09), low, options())

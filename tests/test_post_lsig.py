import argparse

import numpy
import pytest

from rfmeas import post_lsig, transient
from rfmeas.wrdata import TableError

FREQUENCY = 9e9
STOP = 25e-9


def sine(time, amplitude, phase=0.0):
    return amplitude * numpy.sin(2 * numpy.pi * FREQUENCY * time + phase)


def record(stop=STOP, drive_start=0.0):
    time = numpy.linspace(0, stop, int(stop / 1e-12) + 1)
    cosine = numpy.cos(2 * numpy.pi * FREQUENCY * time)
    early = time < drive_start + 1.5e-9
    return {
        "time": time,
        "frequency": numpy.full_like(time, FREQUENCY),
        "drive_start": numpy.full_like(time, drive_start),
        "out": sine(time, 1.5),
        "vsource": numpy.full_like(time, 2.0),
        "vsupply#branch": numpy.full_like(time, -0.09),
        "vce_cb_ap": 2.9 + sine(time, 0.1),
        "vce_cb_an": 2.8 + sine(time, 0.1),
        "vce_ce_ap": numpy.full_like(time, 0.6),
        "vcb_cb_ap": 2.3 + sine(time, 0.1),
        "vcb_ce_ap": numpy.full_like(time, 0.1),
        # common mode 0.02, differential 2
        "col_p": 2 + 1.02 * cosine,
        "col_n": 2 - 0.98 * cosine,
        # a 15 mV dip after 1 ns under 100 mV of ripple at the drive frequency, and a larger step
        # inside the first 2 ns that the excursion leaves out
        "bias_vco": 1.2 - 0.05 * ((time > drive_start + 0.2e-9) & early) - 0.015 * (time > drive_start + 1e-9) + sine(time, 0.1),
        "bias_vcd": 1.5 + 0.008 * (time > drive_start + 3e-9),
        "bias_vbo_b": numpy.full_like(time, 0.01),
        "vbc_pair_p": 0.25 + sine(time, 0.1) + 0.4 * early,
        "vbc_cascode_p": numpy.full_like(time, -0.5),
        "@q.xdut.xdrv.xqcep.qnpn13g2[ic]": numpy.where(time > drive_start, 0.0105, 0.00875),
        "@q.xdut.xdrv.xqcen.qnpn13g2[ic]": numpy.where(time > drive_start, 0.0105, 0.00875),
    }


def options(low=False, no_quiescent=False, temperature=27.0, stress_only=False):
    return argparse.Namespace(drive_dbm=5.0, lag=16.5e-9, load=50.0, low_range=low, no_quiescent=no_quiescent,
                              temperature=temperature, stress_only=stress_only)


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_known_record(capsys):
    post_lsig.report(record(), options(low=True))
    values = printed(capsys)
    output_w = 1.5 ** 2 / 100
    assert values["pout_dbm"] == pytest.approx(10 * numpy.log10(output_w / 1e-3), abs=0.01)
    assert values["pdc_mw"] == pytest.approx(180.0, rel=1e-3)
    assert values["pae_pct"] == pytest.approx(100 * (output_w - transient.available_w(5)) / 0.18, abs=0.05)
    assert values["vce_peak_v"] == pytest.approx(3.0, abs=1e-3)
    assert values["vce_cb_an_v"] == pytest.approx(2.9, abs=1e-3)
    assert values["vcb_peak_v"] == pytest.approx(2.4, abs=1e-3)
    assert values["cm_ratio"] == pytest.approx(0.01, rel=1e-3)
    assert values["excursion_vco_mv"] == pytest.approx(15.0, abs=0.1)
    assert values["excursion_vcd_mv"] == pytest.approx(8.0, abs=0.1)
    assert values["excursion_mv"] == pytest.approx(15.0, abs=0.1)
    assert values["stack_headroom_v"] == pytest.approx(0.67 - 0.35, abs=1e-3)
    assert values["drv_quiescent_ma"] == pytest.approx(17.5, rel=1e-3)
    assert values["drv_mean_ratio"] == pytest.approx(1.2, abs=1e-3)
    assert values["icc_lo_ma"] == pytest.approx(90.0, rel=1e-3)
    assert values["vbo_b_lo_v"] == pytest.approx(0.01, abs=1e-4)


def test_worst_device_in_either_order(capsys):
    for high, low in (("vce_cb_ap", "vce_cb_an"), ("vce_cb_an", "vce_cb_ap")):
        table = record()
        table[high], table[low] = 3.1 + 0 * table[high], numpy.full_like(table["time"], 2.0)
        post_lsig.report(table, options())
        assert printed(capsys)["vce_peak_v"] == pytest.approx(3.1)


def test_peak_stress_includes_the_start(capsys):
    table = record()
    table["vce_cb_an"] = numpy.where(table["time"] < 0.5e-9, 3.4, table["vce_cb_an"])
    post_lsig.report(table, options())
    assert printed(capsys)["vce_peak_v"] == pytest.approx(3.4)


def test_excursion_upward_counts_as_much_as_downward(capsys):
    table = record()
    table["bias_vcd"] = 1.5 + 0.03 * (table["time"] > 5e-9)
    post_lsig.report(table, options())
    values = printed(capsys)
    assert values["excursion_vcd_mv"] == pytest.approx(30.0, abs=0.1)
    assert values["excursion_mv"] == pytest.approx(30.0, abs=0.1)


def test_power_up_takes_the_quiescent_level_at_the_drive_start(capsys):
    post_lsig.report(record(stop=45e-9, drive_start=20e-9), options())
    values = printed(capsys)
    assert values["drv_mean_ratio"] == pytest.approx(1.2, abs=1e-3)
    assert values["excursion_vco_mv"] == pytest.approx(15.0, abs=0.1)


def test_enable_run_has_no_quiescent_figures(capsys):
    table = record()
    del table["@q.xdut.xdrv.xqcep.qnpn13g2[ic]"], table["@q.xdut.xdrv.xqcen.qnpn13g2[ic]"], table["bias_vco"]
    post_lsig.report(table, options(no_quiescent=True))
    values = printed(capsys)
    assert "drv_mean_ratio" not in values and "excursion_mv" not in values
    assert values["vce_peak_v"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("names", [
    ["@q.xdut.xdrv.xqcep.qnpn13g2[ic]", "@q.xdut.xdrv.xqcen.qnpn13g2[ic]"],
    ["vsupply#branch"],
    ["col_n"],
    ["vbc_pair_p", "vbc_cascode_p"],
    ["vcb_cb_ap", "vcb_ce_ap"],
    ["bias_vcd"],
])
def test_missing_column_fails(names):
    table = record()
    for name in names:
        del table[name]
    with pytest.raises(TableError):
        post_lsig.report(table, options())


def test_frequency_that_changes_fails():
    table = record()
    table["frequency"] = table["frequency"] * (1 + table["time"])
    with pytest.raises(TableError):
        post_lsig.report(table, options())


def test_unsettled_record_prints_its_figures_and_fails(capsys):
    table = record()
    table["out"] = table["out"] * (1 + 0.03 * table["time"] / STOP)
    with pytest.raises(transient.Unsettled, match="moved"):
        post_lsig.report(table, options())
    values = printed(capsys)
    assert values["pout_drift_db"] > 0.05
    assert "pout_dbm" in values


def test_run_too_short_after_the_drive_start_fails():
    with pytest.raises(transient.RecordError):
        post_lsig.report(record(stop=25e-9, drive_start=10e-9), options())


def test_saturation_edge_follows_temperature(capsys):
    post_lsig.report(record(), options(temperature=-40.0))
    assert printed(capsys)["stack_headroom_v"] == pytest.approx(0.67 + 67 * 1.35e-3 - 0.35, abs=1e-3)


def test_missing_temperature_fails():
    with pytest.raises(TableError):
        post_lsig.report(record(), options(temperature=None))


def test_stress_only_takes_the_peaks_of_a_short_run(capsys):
    table = record(stop=3e-9)
    table["vce_cb_an"] = numpy.where(table["time"] > 2.5e-9, 3.55, table["vce_cb_an"])
    post_lsig.report(table, options(stress_only=True))
    values = printed(capsys)
    assert values["vce_peak_v"] == pytest.approx(3.55)
    assert values["vce_cb_ap_v"] == pytest.approx(3.0, abs=1e-3)
    assert values["vcb_peak_v"] == pytest.approx(2.4, abs=1e-3)
    assert "pout_dbm" not in values


def test_stress_only_worst_device_in_either_order(capsys):
    for high, low in (("vce_cb_ap", "vce_cb_an"), ("vce_cb_an", "vce_cb_ap")):
        table = record(stop=3e-9)
        table[high], table[low] = numpy.full_like(table["time"], 3.2), numpy.full_like(table["time"], 2.1)
        post_lsig.report(table, options(stress_only=True))
        output = capsys.readouterr().out
        assert f"worst vce in {high}," in output
        assert "vce_peak_v = 3.2000" in output


@pytest.mark.parametrize("prefix", ["vce_", "vcb_"])
def test_stress_only_without_a_stress_column_fails(prefix):
    table = record(stop=3e-9)
    for name in [name for name in table if name.startswith(prefix)]:
        del table[name]
    with pytest.raises(TableError):
        post_lsig.report(table, options(stress_only=True))

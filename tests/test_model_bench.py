import numpy
import pytest

from rfmeas import model, model_bench, transient
from rfmeas.wrdata import TableError

FREQUENCY = 9e9
CURVE = model.Model(gain=10.0, saturation=numpy.sqrt(0.07), sharpness=1.3, phase0=1.6, alpha=-40.0, beta=150.0)


def record(drive_dbm=5.0, amplitude=2.5, phase=0.7, stop=10e-9, seed=3, current=0.1, drift=0.0):
    """A table as the drive deck writes it: the source in opposite phases, a cosine at the output."""
    steps = numpy.random.default_rng(seed).uniform(0.3e-12, 1.7e-12, int(stop / 0.9e-12))
    time = numpy.concatenate([[0], numpy.cumsum(steps)])
    time = time[time <= stop]
    side = numpy.sqrt(200 * 1e-3 * 10 ** (drive_dbm / 10))
    carrier = 2 * numpy.pi * FREQUENCY * time
    return {
        "time": time,
        "frequency": numpy.full_like(time, FREQUENCY),
        "v(sourcep)": side * numpy.sin(carrier),
        "v(sourcen)": -side * numpy.sin(carrier),
        "v(out)": amplitude * (1 + drift * time / stop) * numpy.cos(carrier + phase),
        "v(vsource)": numpy.full_like(time, 2.0),
        "i(vsupply)": numpy.full_like(time, -current),
    }


def test_known_point():
    point = model_bench.measure(record(), 5.0, 4e-9)
    assert transient.dbm(point.available_w) == pytest.approx(5.0, abs=0.01)
    assert point.output_w == pytest.approx(2.5 ** 2 / 100, rel=2e-3)
    # the source is a sine, a quarter period behind the cosine at the output
    assert point.phase_rad == pytest.approx(0.7 + numpy.pi / 2, abs=3e-3)
    assert point.dc_w == pytest.approx(0.2, rel=1e-3)
    assert max(abs(drift) for drift in point.drifts_db) < 1e-3


def test_inverted_output_turns_the_phase_by_half_a_turn():
    upright = model_bench.measure(record(phase=0.2), 5.0, 4e-9).phase_rad
    inverted = model_bench.measure(record(phase=0.2 + numpy.pi), 5.0, 4e-9).phase_rad
    assert abs(numpy.angle(numpy.exp(1j * (inverted - upright)))) == pytest.approx(numpy.pi, abs=3e-3)


def test_growing_output_shows_as_drift():
    point = model_bench.measure(record(drift=0.1), 5.0, 4e-9)
    # 10% over 10 ns in amplitude, 4 ns of it between the windows
    assert point.drifts_db[0] == pytest.approx(20 * numpy.log10(1.0945 / 1.0545), abs=0.03)


def test_drive_that_did_not_take_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.measure(record(drive_dbm=3.0), 5.0, 4e-9)


def test_missing_vector_fails():
    table = record()
    del table["v(sourcen)"]
    with pytest.raises(TableError):
        model_bench.measure(table, 5.0, 4e-9)


def test_levels():
    assert model_bench.levels("-10,-6,7") == [-10.0, -6.0, 7.0]
    for text in ("-10,,7", "-10,x", "-6,-6"):
        with pytest.raises(model_bench.BenchError):
            model_bench.levels(text)


def point_of(drive_dbm, offset_db=0.0, phase=0.0):
    drive = 1e-3 * 10 ** (drive_dbm / 10)
    output = CURVE.output_w(drive) * 10 ** (offset_db / 10)
    return model_bench.Point(drive_dbm, drive, output, CURVE.phase(numpy.sqrt(drive)) + phase, 0.2, (0.0, 0.0))


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_error_against_the_check_either_way(offset):
    fit_points = [point_of(level) for level in (-10, -6, -2, 1, 3, 6, 7)]
    fitted = model.fit([point.available_w for point in fit_points], [point.output_w for point in fit_points],
                       [point.phase_rad for point in fit_points])
    figures = dict(model_bench.report(fitted, fit_points, point_of(5, offset, numpy.radians(2 * offset))))
    assert figures["pout_error_db"] == pytest.approx(0.3, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0.6, abs=1e-3)
    assert figures["pout_dbm"] - figures["pout_model_dbm"] == pytest.approx(offset, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["ampm_deg"] < 0
    # at the same average power the record with the larger peaks is the more distorted
    assert figures["evm_16qam_pct"] > figures["evm_qpsk_pct"] > 0
    assert figures["acpr_16qam_db"] > figures["acpr_qpsk_db"]


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr("sys.argv", ["model_bench"])
    assert model_bench.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_operating_point_found_by_gmin_stepping_is_no_failure():
    found = "Warning: singular matrix:  check node xdut.vtd\nNote: Starting dynamic gmin stepping\n" \
            "Note: Dynamic gmin stepping completed\n"
    assert not model_bench.failed(found)
    assert model_bench.failed(found.replace("completed", "failed"))
    assert model_bench.failed("Error: no such vector out\n")
    assert model_bench.failed("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n")

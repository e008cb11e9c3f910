import time

import numpy
import pytest

from rfmeas import modulation
from rfmeas.model import Model
from rfmeas.modulation import ModulationError
from rfmeas.transient import available_w

# a clipper that saturates at 10 dBm of output
CLIPPER = Model(gain=1.0, saturation=0.1, sharpness=20.0, phase0=0.0, alpha=0.0, beta=0.0)
COMPRESSIVE = Model(gain=4.0, saturation=0.05, sharpness=1.5, phase0=0.3, alpha=2.0, beta=10.0)


def linear(gain):
    return lambda envelope: gain * numpy.asarray(envelope)


def rms(values):
    return numpy.sqrt(numpy.mean(numpy.abs(values) ** 2))


def tone(record, frequency):
    return numpy.exp(2j * numpy.pi * frequency * numpy.arange(len(record.samples)) / record.sample_rate)


def with_tones(record, envelope, tones):
    """The envelope plus tones given as (frequency in Hz, power against the envelope's in dB)."""
    power = numpy.mean(numpy.abs(envelope) ** 2)
    return envelope + sum(numpy.sqrt(power * 10 ** (level / 10)) * tone(record, frequency) for frequency, level in tones)


@pytest.mark.parametrize("scheme, count", [("qpsk", 4), ("16qam", 16)])
def test_constellation_points_and_power(scheme, count):
    points = modulation.constellation(scheme)
    assert len(numpy.unique(numpy.round(points, 9))) == count
    assert numpy.mean(numpy.abs(points) ** 2) == pytest.approx(1.0, abs=1e-12)

    record = modulation.record(scheme, seed=3)
    assert len(numpy.unique(numpy.round(record.symbols, 9))) == count
    assert numpy.mean(numpy.abs(record.symbols) ** 2) == pytest.approx(1.0, abs=0.03)
    assert numpy.mean(numpy.abs(record.samples) ** 2) == pytest.approx(1.0, abs=1e-12)
    assert len(record.samples) == 4096 * 8


def test_rings_of_16qam():
    radii = numpy.unique(numpy.round(numpy.abs(modulation.constellation("16qam")), 9))
    assert radii == pytest.approx(numpy.sqrt([0.2, 1.0, 1.8]), abs=1e-9)
    assert numpy.abs(modulation.constellation("qpsk")) == pytest.approx(numpy.ones(4), abs=1e-12)


def test_drive_sets_the_average_input_power():
    record = modulation.record("16qam")
    assert numpy.mean(numpy.abs(modulation.drive(record, 3.0)) ** 2) == pytest.approx(available_w(3.0), rel=1e-9)


@pytest.mark.parametrize("scheme", ["qpsk", "16qam"])
@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_linear_model(scheme, phase):
    gain = 3.0 * numpy.exp(1j * phase)
    row = modulation.sweep(linear(gain), scheme, [-5.0])[0]
    assert row.input_dbm == -5.0
    assert row.output_dbm == pytest.approx(-5.0 + 20 * numpy.log10(3.0), abs=0.05)
    assert row.evm_pct < 0.5
    assert row.acpr_db < -40


def test_known_error_record():
    record = modulation.record("16qam", seed=5)
    error = modulation.record("qpsk", seed=6).samples
    for fraction in (0.02, 0.08):
        def model(envelope):
            return 2j * (envelope + fraction * rms(envelope) * error)

        output = model(modulation.drive(record, 0.0))
        assert modulation.evm_pct(record, output) == pytest.approx(100 * fraction, rel=0.05)


@pytest.mark.parametrize("oversampling", [8, 16])
def test_white_noise(oversampling):
    # the matched filter passes one symbol rate of the sampled band, so EVM is the noise fraction over sqrt(oversampling)
    record = modulation.record("qpsk", oversampling=oversampling, seed=7)
    generator = numpy.random.default_rng(8)
    noise = (generator.standard_normal(len(record.samples)) + 1j * generator.standard_normal(len(record.samples))) / numpy.sqrt(2)
    output = record.samples + 0.1 * noise
    assert modulation.evm_pct(record, output) == pytest.approx(10 / numpy.sqrt(oversampling), rel=0.05)


def test_conjugated_output_is_all_error():
    record = modulation.record("qpsk")
    assert modulation.evm_pct(record, numpy.conj(record.samples)) > 50


def test_spectrum_holds_the_power_and_places_a_tone():
    record = modulation.record("qpsk")
    output = 0.2 * record.samples
    frequency, density = modulation.spectrum(record, output)
    step = frequency[1] - frequency[0]
    assert numpy.sum(density) * step == pytest.approx(0.04, rel=0.02)

    frequency, density = modulation.spectrum(record, tone(record, 300e6))
    assert frequency[numpy.argmax(density)] == pytest.approx(300e6, abs=step)


def test_adjacent_tone_on_either_side():
    record = modulation.record("16qam")
    width = record.channel_hz
    upper = with_tones(record, record.samples, [(width, -30.0)])
    lower_w, main_w, upper_w = modulation.channel_powers(record, upper)
    assert main_w == pytest.approx(1.0, rel=0.02)
    assert 10 * numpy.log10(upper_w / main_w) == pytest.approx(-30.0, abs=0.2)
    assert 10 * numpy.log10(lower_w / main_w) < -50

    lower = with_tones(record, record.samples, [(-width, -30.0)])
    assert modulation.channel_powers(record, lower)[0] == pytest.approx(upper_w, rel=0.05)


def test_acpr_reports_the_worse_side_in_either_order():
    record = modulation.record("qpsk")
    width = record.channel_hz
    for louder in (width, -width):
        output = with_tones(record, record.samples, [(louder, -25.0), (-louder, -35.0)])
        assert modulation.acpr_db(record, output) == pytest.approx(-25.0, abs=0.2)


def test_compressive_model_grows_with_drive():
    for scheme in ("qpsk", "16qam"):
        rows = modulation.sweep(COMPRESSIVE, scheme, [-20.0, -15.0, -10.0, -5.0, 0.0])
        evm = [row.evm_pct for row in rows]
        acpr = [row.acpr_db for row in rows]
        assert numpy.all(numpy.diff(evm) > 0)
        assert numpy.all(numpy.diff(acpr) > 0)
        assert evm[-1] > 5 and acpr[-1] > -25
        assert numpy.all(numpy.diff([row.output_dbm for row in rows]) > 0)


def test_16qam_suffers_more_from_a_clipper():
    for output_dbm in (7.0, 9.0):
        rows = {}
        for scheme in ("qpsk", "16qam"):
            record = modulation.record(scheme)
            rows[scheme] = modulation.measure(CLIPPER, record, modulation.input_for(CLIPPER, record, output_dbm))
            assert rows[scheme].output_dbm == pytest.approx(output_dbm, abs=0.01)
        assert rows["16qam"].evm_pct > 2 * rows["qpsk"].evm_pct
        assert rows["16qam"].acpr_db > rows["qpsk"].acpr_db


def test_backed_off_inputs():
    levels = modulation.backed_off(5.0, [0.0, 3.0, 10.0])
    assert levels == pytest.approx([5.0, 2.0, -5.0])
    rows = modulation.sweep(linear(1.0), "qpsk", levels)
    assert [row.output_dbm for row in rows] == pytest.approx([5.0, 2.0, -5.0], abs=0.01)


def test_ten_powers_take_a_few_seconds():
    start = time.perf_counter()
    rows = modulation.sweep(COMPRESSIVE, "16qam", numpy.linspace(-20, 5, 10))
    assert len(rows) == 10
    assert time.perf_counter() - start < 5


@pytest.mark.parametrize("options", [
    {"scheme": "8psk"},
    {"scheme": "qpsk", "symbols": 100},
    {"scheme": "qpsk", "rolloff": 0.0},
    {"scheme": "qpsk", "rolloff": -0.35},
    {"scheme": "qpsk", "rolloff": 1.5},
    {"scheme": "qpsk", "rolloff": float("nan")},
    {"scheme": "qpsk", "span": 15},
    {"scheme": "qpsk", "oversampling": 4},
    {"scheme": "qpsk", "symbol_rate": 0.0},
])
def test_garbled_record_options(options):
    with pytest.raises(ModulationError):
        modulation.record(**options)


@pytest.mark.parametrize("garble", [
    lambda samples: samples[:-1],
    lambda samples: numpy.concatenate([samples, samples[:8]]),
    lambda samples: numpy.array([], dtype=complex),
    lambda samples: numpy.where(numpy.arange(len(samples)) == 100, numpy.nan, samples),
    lambda samples: numpy.where(numpy.arange(len(samples)) == 100, numpy.inf, samples),
    lambda samples: numpy.zeros_like(samples),
    lambda samples: numpy.stack([samples, samples]),
])
def test_garbled_output(garble):
    record = modulation.record("qpsk")
    output = garble(record.samples)
    for figure in (modulation.output_dbm, modulation.evm_pct, modulation.acpr_db):
        with pytest.raises(ModulationError):
            figure(record, output)
    with pytest.raises(ModulationError):
        modulation.measure(lambda envelope: garble(numpy.asarray(envelope)), record, 0.0)


def test_garbled_sweep_and_solve():
    record = modulation.record("qpsk")
    with pytest.raises(ModulationError):
        modulation.sweep(CLIPPER, "qpsk", [])
    with pytest.raises(ModulationError):
        modulation.drive(record, float("nan"))
    with pytest.raises(ModulationError):
        modulation.input_for(CLIPPER, record, 12.0)
    with pytest.raises(ModulationError):
        modulation.measure(lambda envelope: 0.5, record, 0.0)

import numpy
import pytest

from rfmeas import model

# a curve of about the amplifier's shape (20 dB of gain, 18.5 dBm saturated) and -5 degrees of AM-PM at +5 dBm
KNOWN = model.Model(gain=10.0, saturation=numpy.sqrt(0.07), sharpness=1.3, phase0=1.6, alpha=-40.0, beta=150.0)
DRIVES_DBM = numpy.array([-10, -6, -2, 1, 3, 6, 7])


def drive_w(levels=DRIVES_DBM):
    return 1e-3 * 10 ** (levels / 10)


def points(curve=KNOWN, levels=DRIVES_DBM):
    drive = drive_w(levels)
    return drive, curve.output_w(drive), curve.phase(numpy.sqrt(drive))


def test_fit_returns_known_parameters():
    fitted = model.fit(*points())
    assert fitted.gain == pytest.approx(KNOWN.gain, rel=1e-3)
    assert fitted.saturation == pytest.approx(KNOWN.saturation, rel=1e-3)
    assert fitted.sharpness == pytest.approx(KNOWN.sharpness, rel=1e-3)
    assert fitted.phase0 == pytest.approx(KNOWN.phase0, abs=1e-4)
    assert fitted.alpha == pytest.approx(KNOWN.alpha, rel=1e-3)
    assert fitted.beta == pytest.approx(KNOWN.beta, rel=1e-2)
    assert max(model.residuals(fitted, *points())) < 1e-6


def test_fit_does_not_depend_on_the_order_of_points():
    drive, output, phase = points()
    order = numpy.array([3, 6, 0, 5, 1, 4, 2])
    fitted = model.fit(drive[order], output[order], phase[order])
    assert fitted.saturation == pytest.approx(KNOWN.saturation, rel=1e-3)
    assert fitted.alpha == pytest.approx(KNOWN.alpha, rel=1e-3)


@pytest.mark.parametrize("alpha", [-40.0, 40.0])
def test_am_pm_keeps_its_sign(alpha):
    curve = model.Model(10.0, numpy.sqrt(0.07), 1.3, 1.6, alpha, 150.0)
    fitted = model.fit(*points(curve))
    shift = fitted.phase_shift(drive_w(numpy.array([5.0])))[0]
    assert numpy.sign(shift) == numpy.sign(alpha)
    assert shift == pytest.approx(curve.phase_shift(drive_w(numpy.array([5.0])))[0], rel=1e-3)


def test_phase_wrapped_across_pi_is_unwrapped():
    curve = model.Model(10.0, numpy.sqrt(0.07), 1.3, numpy.pi - 0.05, 40.0, 150.0)
    drive, output, phase = points(curve)
    wrapped = numpy.angle(numpy.exp(1j * phase))
    assert numpy.any(wrapped < 0)
    assert model.fit(drive, output, wrapped).alpha == pytest.approx(40.0, rel=1e-3)


def test_curve_of_known_parameters():
    # small signal, then saturation, then the closed-form compression point against a direct search
    assert 10 * numpy.log10(KNOWN.output_w(1e-7) / 1e-7) == pytest.approx(20.0, abs=1e-3)
    assert KNOWN.output_w(10.0) == pytest.approx(0.07, rel=1e-3)
    drive = numpy.geomspace(1e-6, 1e-1, 200001)
    compression = 20 - 10 * numpy.log10(KNOWN.output_w(drive) / drive)
    found = KNOWN.output_w(drive[numpy.argmin(abs(compression - 1))])
    assert KNOWN.compression_point_w() == pytest.approx(found, rel=1e-3)


def test_envelope_keeps_its_direction():
    x = numpy.array([0.01, 0.01j, -0.02, 0.0])
    y = KNOWN(x)
    assert abs(y[0]) ** 2 == pytest.approx(KNOWN.output_w(1e-4))
    assert numpy.angle(y[1] / y[0]) == pytest.approx(numpy.pi / 2 + KNOWN.phase(0.01) - KNOWN.phase(0.01))
    assert numpy.angle(y[2]) == pytest.approx(numpy.angle(numpy.exp(1j * (numpy.pi + KNOWN.phase(0.02)))))
    assert y[3] == 0


def test_parameters_round_trip():
    assert model.Model.from_json(KNOWN.to_json()) == KNOWN
    with pytest.raises(model.ModelError):
        model.Model.from_json('{"gain": 10}')
    with pytest.raises(model.ModelError):
        model.Model.from_json("gain 10")


def test_missing_or_garbled_points_fail():
    drive, output, phase = points()
    with pytest.raises(model.ModelError):
        model.fit(drive[:5], output[:5], phase[:5])
    with pytest.raises(model.ModelError):
        model.fit(drive, output[:-1], phase)
    with pytest.raises(model.ModelError):
        model.fit(drive, numpy.where(drive == drive[2], numpy.nan, output), phase)
    with pytest.raises(model.ModelError):
        model.fit(drive, -output, phase)
    with pytest.raises(model.ModelError):
        model.fit(numpy.concatenate([drive[:-1], drive[:1]]), output, phase)


def test_points_without_compression_fail():
    drive = drive_w()
    with pytest.raises(model.ModelError):
        model.fit(drive, 100 * drive, numpy.zeros_like(drive))


def test_points_compressed_by_hundredths_fail():
    # saturated 40 dB above the largest point, the gain falls by under 0.01 dB
    barely = model.Model(gain=10.0, saturation=100.0, sharpness=1.3, phase0=0.0, alpha=0.0, beta=0.0)
    with pytest.raises(model.ModelError):
        model.fit(*points(barely))

"""Modulated records through the behavioural model: QPSK and 16-QAM with root-raised-cosine shaping, and their
average output power, EVM and adjacent-channel power ratio."""

import dataclasses

import numpy

from .transient import available_w, dbm

LEAST_SYMBOLS = 256


class ModulationError(ValueError):
    pass


def constellation(scheme):
    """The points of a scheme, scaled to unit mean power."""
    if scheme == "qpsk":
        levels = numpy.array([-1.0, 1.0])
    elif scheme == "16qam":
        levels = numpy.array([-3.0, -1.0, 1.0, 3.0])
    else:
        raise ModulationError(f"unknown scheme {scheme!r}, known are qpsk and 16qam")
    points = (levels[:, None] + 1j * levels[None, :]).ravel()
    return points / numpy.sqrt(numpy.mean(numpy.abs(points) ** 2))


def root_raised_cosine(rolloff, oversampling, span):
    """Taps of unit energy over span symbols, symmetric about the middle tap."""
    time = (numpy.arange(span * oversampling + 1) - span * oversampling / 2) / oversampling
    taps = numpy.empty_like(time)
    centre = time == 0
    # the expression is 0/0 where 4 rolloff t = +-1, and there it takes its limit
    singular = numpy.isclose(numpy.abs(4 * rolloff * time), 1.0)
    regular = ~(centre | singular)
    t = time[regular]
    taps[regular] = ((numpy.sin(numpy.pi * t * (1 - rolloff)) + 4 * rolloff * t * numpy.cos(numpy.pi * t * (1 + rolloff)))
                     / (numpy.pi * t * (1 - (4 * rolloff * t) ** 2)))
    taps[centre] = 1 - rolloff + 4 * rolloff / numpy.pi
    quarter = numpy.pi / (4 * rolloff)
    taps[singular] = rolloff / numpy.sqrt(2) * ((1 + 2 / numpy.pi) * numpy.sin(quarter)
                                                 + (1 - 2 / numpy.pi) * numpy.cos(quarter))
    return taps / numpy.sqrt(numpy.sum(taps ** 2))


@dataclasses.dataclass(frozen=True, eq=False)
class Record:
    """A shaped symbol stream of unit mean power.

    The samples cover the requested number of symbol periods with the transmit filter fully loaded throughout, so
    the power is steady from the first sample to the last. The symbols are every symbol sent, one filter span more
    than the samples cover.
    """
    scheme: str
    symbols: numpy.ndarray
    samples: numpy.ndarray
    taps: numpy.ndarray
    rolloff: float
    oversampling: int
    span: int
    symbol_rate: float

    @property
    def sample_rate(self):
        return self.symbol_rate * self.oversampling

    @property
    def channel_hz(self):
        return (1 + self.rolloff) * self.symbol_rate


def record(scheme, symbols=4096, rolloff=0.35, oversampling=8, span=32, symbol_rate=200e6, seed=1):
    points = constellation(scheme)
    if not numpy.isfinite(rolloff) or not 0 < rolloff <= 1:
        raise ModulationError(f"roll-off {rolloff} is outside 0 to 1, zero excluded")
    if int(oversampling) != oversampling or int(span) != span:
        raise ModulationError(f"oversampling {oversampling} and span {span} must be whole numbers")
    oversampling, span = int(oversampling), int(span)
    if span < 2 or span % 2:
        raise ModulationError(f"filter span of {span} symbols, an even number from 2 up is needed")
    # both adjacent channels must fit below the Nyquist frequency
    if 3 * (1 + rolloff) > oversampling:
        raise ModulationError(f"{oversampling} samples a symbol do not hold the adjacent channels at roll-off {rolloff}")
    if int(symbols) != symbols or symbols < max(LEAST_SYMBOLS, 4 * span):
        raise ModulationError(f"{symbols} symbols, at least {max(LEAST_SYMBOLS, 4 * span)} are needed")
    if not numpy.isfinite(symbol_rate) or symbol_rate <= 0:
        raise ModulationError(f"symbol rate {symbol_rate} Hz")
    symbols = int(symbols)

    sent = numpy.random.default_rng(seed).choice(points, size=symbols + span)
    taps = root_raised_cosine(rolloff, oversampling, span)
    impulses = numpy.zeros(len(sent) * oversampling, dtype=complex)
    impulses[::oversampling] = sent
    shaped = numpy.convolve(impulses, taps)[span * oversampling:len(impulses)]
    samples = shaped / numpy.sqrt(numpy.mean(numpy.abs(shaped) ** 2))
    return Record(scheme, sent, samples, taps, float(rolloff), oversampling, span, float(symbol_rate))


def drive(record, input_dbm):
    """The record's envelope at an average available input power, in square-root watts."""
    if not numpy.isfinite(input_dbm):
        raise ModulationError(f"input power {input_dbm} dBm")
    return record.samples * numpy.sqrt(available_w(input_dbm))


def envelope(record, values):
    """Values as a complex envelope of the record's length, or ModulationError."""
    values = numpy.asarray(values)
    if values.ndim != 1 or len(values) != len(record.samples):
        raise ModulationError(f"envelope of shape {values.shape}, the record has {len(record.samples)} samples")
    values = values.astype(complex)
    if not numpy.all(numpy.isfinite(values)):
        raise ModulationError("the envelope holds a sample that is not a number")
    if not numpy.any(values):
        raise ModulationError("the envelope is zero throughout")
    return values


def output_dbm(record, output):
    return float(dbm(float(numpy.mean(numpy.abs(envelope(record, output)) ** 2))))


def evm_pct(record, output):
    """Root-mean-square error vector after the matched filter and one complex gain, against the sent symbols."""
    output = envelope(record, output)
    received = numpy.convolve(output, record.taps)
    # a symbol counts where both filters lie wholly inside the record
    first, last = record.span, len(record.samples) // record.oversampling
    sampled = received[first * record.oversampling:last * record.oversampling:record.oversampling]
    ideal = record.symbols[first:last]
    gain = numpy.vdot(ideal, sampled) / numpy.vdot(ideal, ideal)
    if gain == 0:
        raise ModulationError("the output holds none of the sent symbols")
    error = sampled - gain * ideal
    return float(100 * numpy.sqrt(numpy.mean(numpy.abs(error) ** 2) / (abs(gain) ** 2 * numpy.mean(numpy.abs(ideal) ** 2))))


def spectrum(record, output, segment=1024):
    """Welch estimate with a Hann window and half-overlapping segments: frequency in Hz, density in W/Hz."""
    output = envelope(record, output)
    if len(output) < 2 * segment:
        raise ModulationError(f"{len(output)} samples do not hold two segments of {segment}")
    window = numpy.hanning(segment + 1)[:segment]
    starts = range(0, len(output) - segment + 1, segment // 2)
    periodograms = [numpy.abs(numpy.fft.fft(window * output[start:start + segment])) ** 2 for start in starts]
    density = numpy.mean(periodograms, axis=0) / (record.sample_rate * numpy.sum(window ** 2))
    frequency = numpy.fft.fftfreq(segment, 1 / record.sample_rate)
    return numpy.fft.fftshift(frequency), numpy.fft.fftshift(density)


def channel_powers(record, output, segment=1024):
    """Power in W in the lower adjacent, main and upper adjacent channels."""
    frequency, density = spectrum(record, output, segment)
    width = record.channel_hz
    step = record.sample_rate / segment
    lower = (frequency >= -1.5 * width) & (frequency < -0.5 * width)
    main = (frequency >= -0.5 * width) & (frequency <= 0.5 * width)
    upper = (frequency > 0.5 * width) & (frequency <= 1.5 * width)
    return tuple(float(numpy.sum(density[band]) * step) for band in (lower, main, upper))


def acpr_db(record, output, segment=1024):
    """The worse adjacent channel against the main channel."""
    lower, main, upper = channel_powers(record, output, segment)
    if main <= 0:
        raise ModulationError("no power in the main channel")
    worse = max(lower, upper)
    if worse <= 0:
        raise ModulationError("no power in either adjacent channel")
    return float(10 * numpy.log10(worse / main))


@dataclasses.dataclass(frozen=True)
class Row:
    input_dbm: float
    output_dbm: float
    evm_pct: float
    acpr_db: float


def amplified(model, record, input_dbm):
    output = model(drive(record, input_dbm))
    if numpy.shape(output) != record.samples.shape:
        raise ModulationError(f"the model gave {numpy.shape(output)} samples for {record.samples.shape}")
    return envelope(record, output)


def measure(model, record, input_dbm):
    output = amplified(model, record, input_dbm)
    return Row(float(input_dbm), output_dbm(record, output), evm_pct(record, output), acpr_db(record, output))


def backed_off(drive_dbm, backoffs_db):
    """Average input powers that lie the given decibels below a drive."""
    return [drive_dbm - backoff for backoff in backoffs_db]


def sweep(model, scheme, inputs_dbm, **options):
    """One row a power, all from the same record; options go to record()."""
    if len(inputs_dbm) == 0:
        raise ModulationError("no input powers to sweep")
    shared = record(scheme, **options)
    return [measure(model, shared, level) for level in inputs_dbm]


def input_for(model, record, wanted_dbm, low_dbm=-60.0, high_dbm=40.0, tolerance_db=1e-3):
    """The average input power at which the model gives a wanted average output power."""
    def reached(level):
        return output_dbm(record, amplified(model, record, level))

    if not numpy.isfinite(wanted_dbm):
        raise ModulationError(f"output power {wanted_dbm} dBm")
    if not reached(low_dbm) <= wanted_dbm <= reached(high_dbm):
        raise ModulationError(f"{wanted_dbm} dBm of output lies outside what {low_dbm} to {high_dbm} dBm of input give")
    while high_dbm - low_dbm > tolerance_db:
        middle = (low_dbm + high_dbm) / 2
        if reached(middle) < wanted_dbm:
            low_dbm = middle
        else:
            high_dbm = middle
    return (low_dbm + high_dbm) / 2

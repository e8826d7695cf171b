# Counted widths to a uniform record and its SNDR

import math

import numpy

from .decode import CLOCK_PERIOD, Edge, decode_edges


class SpectrumError(ValueError):
    pass


def counted(edges, clock_period=CLOCK_PERIOD):
    """Edges moved to the clock edge at which the counter sees them, as the synchronised count does."""
    moved = [Edge(math.ceil(edge.time / clock_period) * clock_period, edge.rising) for edge in edges]
    for earlier, later in zip(moved, moved[1:]):
        if later.time <= earlier.time:
            raise SpectrumError(f"two edges at {earlier.time:.9g} s fall in one clock period")
    return moved


def lowpass(cutoff, step, length):
    """Blackman-windowed sinc, unity gain at DC, length seconds long."""
    taps = int(round(length / step)) | 1
    middle = (taps - 1) / 2
    index = numpy.arange(taps) - middle
    kernel = numpy.sinc(2 * cutoff * step * index) * numpy.blackman(taps)
    return kernel / kernel.sum()


def resample(samples, start, stop, rate, cutoff, grid=1e-6, length=4e-3):
    """Each pair's decoded input held over its span, low-passed and sampled uniformly from start.

    The record needs pairs from half the filter length before start to half after stop.
    """
    if not samples:
        raise SpectrumError("no decoded pairs")
    first = samples[0].time - (samples[0].high + samples[0].low) / 2
    last = samples[-1].time + (samples[-1].high + samples[-1].low) / 2
    if first > start - length / 2 or last < stop + length / 2:
        raise SpectrumError(f"the pairs span {first * 1e3:.3f} to {last * 1e3:.3f} ms, and the record needs "
                            f"{(start - length / 2) * 1e3:.3f} to {(stop + length / 2) * 1e3:.3f} ms")

    # hold each pair's value over its span on a fine grid
    times = numpy.arange(start - length / 2, stop + length / 2, grid)
    bounds = numpy.array([sample.time - (sample.high + sample.low) / 2 for sample in samples])
    values = numpy.array([sample.x for sample in samples])
    held = values[numpy.clip(numpy.searchsorted(bounds, times, side="right") - 1, 0, len(values) - 1)]

    # filter, then take every output sample
    filtered = numpy.convolve(held, lowpass(cutoff, grid, length), mode="same")
    count = int(round((stop - start) * rate))
    picks = numpy.rint((start + numpy.arange(count) / rate - times[0]) / grid).astype(int)
    return filtered[picks]


def powers(record, rate, frequency, band):
    """Signal power and the power of all else over 0 (DC left out) to band, of a coherent record."""
    record = numpy.asarray(record, dtype=float)
    count = len(record)
    if count < 8 or not numpy.all(numpy.isfinite(record)):
        raise SpectrumError(f"a record of {count} finite samples is too short")
    cycles = frequency * count / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise SpectrumError(f"{frequency:g} Hz makes {cycles:.4f} cycles in the record, not a whole number")
    signal_bin = int(round(cycles))
    power = numpy.abs(numpy.fft.rfft(record)) ** 2
    power[1:(count + 1) // 2] *= 2
    top = int(math.floor(band * count / rate + 1e-9))
    if signal_bin > top:
        raise SpectrumError(f"{frequency:g} Hz lies outside the {band:g} Hz band")
    rest = power[1:top + 1].sum() - power[signal_bin]
    if rest <= 0:
        raise SpectrumError("no noise or distortion in the band")
    return power[signal_bin], rest


def sndr(record, rate, frequency, band):
    """Signal to noise and distortion of a coherent record, over 0 (DC left out) to band."""
    signal, rest = powers(record, rate, frequency, band)
    return 10 * math.log10(signal / rest)


def decoded_sndr(edges, b, start, stop, rate, frequency, band, clock_period=CLOCK_PERIOD, phases=1):
    """SNDR of OUT edges, counted at the clock, decoded pair by pair and resampled.

    With several phases the count is repeated with the clock moved by equal fractions of its
    period, and the powers are averaged, because the clock runs asynchronously to OUT. Each
    phase's own SNDR is returned beside the average, with the record of the first.
    """
    if phases < 1:
        raise SpectrumError("at least one clock phase is needed")
    signals, rests, each, first = [], [], [], None
    for phase in range(phases):
        shift = phase * clock_period / phases
        moved = [Edge(edge.time + shift, edge.rising) for edge in edges]
        samples = decode_edges(counted(moved, clock_period), b)
        record = resample(samples, start + shift, stop + shift, rate, cutoff=band)
        signal, rest = powers(record, rate, frequency, band)
        signals.append(signal)
        rests.append(rest)
        each.append(10 * math.log10(signal / rest))
        first = record if first is None else first
    return 10 * math.log10(sum(signals) / sum(rests)), each, first

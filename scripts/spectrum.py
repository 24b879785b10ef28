#!/usr/bin/env python3
# ==============================================================================
# spectrum.py : SNDR, SFDR and dynamic range of a bitstream
# ==============================================================================
"""In-band figures of a modulator bitstream with a coherent test sine.

The record is windowed with a Hann window. Its sidelobes fall by 18 dB per
octave, faster than second-order shaped noise rises (12 dB per octave), so
the noise above the band does not leak into it. With a coherent sine the
window puts the whole signal into exactly three bins, signal_bin - 1 to
signal_bin + 1, and DC into bins 0 and 1. Both sets are left out of the
noise, and the three signal bins count as signal.

Full scale is a bitstream of +-1. A sine of amplitude A (units of full
scale) has a power of A^2 / 2, and 0 dBFS is amplitude 1.
"""

import argparse
import math
import sys

import numpy as np
from scipy.signal import get_window

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

WINDOW_HALF_WIDTH = 1
DC_BINS           = WINDOW_HALF_WIDTH + 1
MIN_POINTS        = 64

# Power of a bin-centred tone over its peak bin under the Hann window
# (1/4 + 2/16) / (1/4).
TONE_SHAPE = 1.5


class SpectrumError(ValueError):
    """A record or argument that cannot give a figure."""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def as_signal(bits):
    """Bits of 0/1 become -1/+1; any other finite values are taken as they are."""
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1:
        raise SpectrumError("the record must be one-dimensional")
    if values.size < MIN_POINTS:
        raise SpectrumError(f"the record holds {values.size} values, fewer than {MIN_POINTS}")
    if not np.isfinite(values).all():
        raise SpectrumError("the record holds values that are not finite")
    if np.isin(values, (0.0, 1.0)).all():
        values = 2.0 * values - 1.0
    return values


def coherent_bin(n, fs, frequency):
    """Odd bin nearest frequency that shares no factor with n.

    A sine at that bin holds a whole number of periods in n points and
    repeats no sooner, so every point of the record sees a different phase.
    """
    n = int(n)
    if n < MIN_POINTS:
        raise SpectrumError(f"a record of {n} points is too short")
    if not 0.0 < frequency < 0.5 * fs:
        raise SpectrumError(f"{frequency} Hz lies outside 0 to fs/2")
    target = frequency * n / fs
    for offset in range(n // 2):
        pair = (math.floor(target) - offset, math.ceil(target) + offset)
        for k in sorted(pair, key=lambda k: abs(k - target)):
            if 0 < k < n / 2 and k % 2 == 1 and math.gcd(k, n) == 1:
                return k
    raise SpectrumError(f"no odd bin below n/2 shares no factor with {n}")


def power_spectrum(values):
    """One-sided power per bin, scaled so that white noise sums to its variance."""
    window = get_window("hann", values.size, fftbins=True)
    spectrum = np.fft.rfft(window * values)
    return 2.0 * np.abs(spectrum) ** 2 / (values.size * np.sum(window ** 2))


def band_bins(n, fs, band, signal_bin):
    """Last in-band bin, after checking the signal's three bins fit in the band."""
    if not 0.0 < band <= 0.5 * fs:
        raise SpectrumError(f"band {band} Hz lies outside 0 to fs/2")
    last = int(math.floor(band * n / fs + 1e-9))
    signal_bin = int(signal_bin)
    if signal_bin - WINDOW_HALF_WIDTH < DC_BINS:
        raise SpectrumError(f"signal bin {signal_bin} overlaps the DC bins")
    if signal_bin + WINDOW_HALF_WIDTH > last:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band (last bin {last})")
    return last


def split_band(bits, fs, band, signal_bin):
    """Signal power and the in-band power of every other bin (DC bins zeroed)."""
    values = as_signal(bits)
    last = band_bins(values.size, fs, band, signal_bin)
    power = power_spectrum(values)[:last + 1]
    signal_bins = slice(signal_bin - WINDOW_HALF_WIDTH, signal_bin + WINDOW_HALF_WIDTH + 1)
    signal = float(power[signal_bins].sum())
    rest = power.copy()
    rest[:DC_BINS] = 0.0
    rest[signal_bins] = 0.0
    if signal <= 0.0:
        raise SpectrumError(f"no power at signal bin {signal_bin}")
    return signal, rest


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sndr_db(bits, fs, band, signal_bin):
    signal, rest = split_band(bits, fs, band, signal_bin)
    noise = float(rest.sum())
    if noise <= 0.0:
        raise SpectrumError("no noise in the band")
    return 10.0 * math.log10(signal / noise)


def sfdr_dbc(bits, fs, band, signal_bin):
    """Signal over the largest other in-band tone.

    Harmonics and folded path-rate spurs of a coherent sine fall on whole
    bins, so a spur is read as a bin-centred tone from its peak bin.
    """
    signal, rest = split_band(bits, fs, band, signal_bin)
    spur = TONE_SHAPE * float(rest.max())
    if spur <= 0.0:
        raise SpectrumError("no spur or noise in the band")
    return 10.0 * math.log10(signal / spur)


def dynamic_range_db(amplitudes_dbfs, sndr_values_db, margin_db=10.0):
    """Full scale over the input at which SNDR extrapolates to 0 dB.

    Points at least margin_db below the amplitude of peak SNDR and above
    0 dB SNDR form the slope-1 part. Their least-squares slope must lie
    within 0.85 to 1.15, and a line of slope exactly 1 through the median
    of SNDR minus amplitude gives the input of 0 dB SNDR. The median keeps
    an idle tone at one amplitude from moving the line.
    """
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    sndr = np.asarray(sndr_values_db, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != sndr.shape:
        raise SpectrumError("amplitudes and SNDR values must be two lists of one length")
    if amplitudes.size == 0 or not (np.isfinite(amplitudes).all() and np.isfinite(sndr).all()):
        raise SpectrumError("the sweep is empty or holds values that are not finite")
    peak = amplitudes[np.argmax(sndr)]
    linear = (amplitudes <= peak - margin_db) & (sndr > 0.0)
    if np.unique(amplitudes[linear]).size < 2:
        raise SpectrumError(f"fewer than two amplitudes lie {margin_db} dB below the peak "
                            "with SNDR above 0 dB")
    slope = np.polyfit(amplitudes[linear], sndr[linear], 1)[0]
    if not 0.85 <= slope <= 1.15:
        raise SpectrumError(f"the low-amplitude part has a slope of {slope:.3f}, not 1")
    return float(np.median(sndr[linear] - amplitudes[linear]))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_bits(path):
    """Bitstream file, one value a line, all 0/1 or all -1/+1."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, start=1):
        if not line:
            continue
        try:
            values.append(int(line))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: {line!r} is not a bit") from None
    if not values:
        raise SpectrumError(f"{path} holds no bits")
    levels = set(values)
    if not (levels <= {0, 1} or levels <= {-1, 1}):
        raise SpectrumError(f"{path} mixes levels {sorted(levels)}")
    return np.array(values, dtype=float)


def strongest_bin(bits, fs, band):
    """In-band bin of the largest three-bin power, for a record of unknown tone."""
    values = as_signal(bits)
    last = int(math.floor(band * values.size / fs + 1e-9))
    power = power_spectrum(values)[:last + 1]
    sums = np.convolve(power, np.ones(2 * WINDOW_HALF_WIDTH + 1), mode="same")
    first = DC_BINS + WINDOW_HALF_WIDTH
    if last - WINDOW_HALF_WIDTH < first:
        raise SpectrumError("the band is too narrow for this record")
    return first + int(np.argmax(sums[first:last - WINDOW_HALF_WIDTH + 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a bitstream file")
    parser.add_argument("file")
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge in Hz")
    parser.add_argument("--signal-bin", type=int, help="FFT bin of the test sine")
    arguments = parser.parse_args(argv)
    try:
        bits = read_bits(arguments.file)
        signal_bin = arguments.signal_bin
        if signal_bin is None:
            signal_bin = strongest_bin(bits, arguments.fs, arguments.band)
        sndr = sndr_db(bits, arguments.fs, arguments.band, signal_bin)
        sfdr = sfdr_dbc(bits, arguments.fs, arguments.band, signal_bin)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    print(f"points = {bits.size}")
    print(f"signal_bin = {signal_bin}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_dbc = {sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

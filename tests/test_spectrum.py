# ==============================================================================
# test_spectrum.py : known answers of the spectrum script
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import spectrum  # noqa: E402

FS    = 320e6
BAND  = 2.5e6
N     = 2 ** 18
SIGMA = 1e-3


def sine(amplitude, k, n=N):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + 0.3)


def noise(n=N, sigma=SIGMA, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, n)


def expected_sndr(amplitude, n=N, sigma=SIGMA):
    """White noise in the counted bins: the band less DC and signal bins."""
    counted = math.floor(BAND * n / FS) + 1 - spectrum.DC_BINS - 3
    return 10 * math.log10((amplitude ** 2 / 2) / (counted * 2 * sigma ** 2 / n))


# ------------------------------------------------------------------------------
# Coherent bin
# ------------------------------------------------------------------------------

def test_coherent_bin_nearest_odd():
    assert spectrum.coherent_bin(65536, FS, 500e3) == 103
    assert spectrum.coherent_bin(65536, FS, 490e3) == 101


def test_coherent_bin_shares_no_factor():
    k = spectrum.coherent_bin(1000, 1000.0, 125.0)
    assert k % 2 == 1 and math.gcd(k, 1000) == 1
    assert abs(k - 125) == 2


def test_coherent_bin_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(65536, FS, 0.6 * FS)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_sndr_known_snr(amplitude):
    k = spectrum.coherent_bin(N, FS, 700e3)
    value = spectrum.sndr_db(sine(amplitude, k) + noise(), FS, BAND, k)
    assert value == pytest.approx(expected_sndr(amplitude), abs=0.2)


def test_sndr_amplitude_factor_of_two():
    k = spectrum.coherent_bin(N, FS, 700e3)
    full = spectrum.sndr_db(sine(0.5, k) + noise(), FS, BAND, k)
    half = spectrum.sndr_db(sine(0.25, k) + noise(), FS, BAND, k)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sndr_wrong_signal_bin():
    k = spectrum.coherent_bin(N, FS, 700e3)
    record = sine(0.5, k) + noise()
    wrong = spectrum.sndr_db(record, FS, BAND, k + 20)
    assert wrong < -40
    assert spectrum.sndr_db(record, FS, BAND, k) > 60


def test_bits_zero_one_equal_plus_minus_one():
    k = spectrum.coherent_bin(4096, FS, 2e6)
    bits = (sine(0.5, k, 4096) + noise(4096, 0.3) > 0).astype(int)
    assert spectrum.sndr_db(bits, FS, 20e6, k) == pytest.approx(
        spectrum.sndr_db(2 * bits - 1, FS, 20e6, k), abs=1e-9)


@pytest.mark.parametrize("signal_bin", [1, 2, 3000])
def test_signal_bin_outside_band_fails(signal_bin):
    record = sine(0.5, 101) + noise()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, FS, BAND, signal_bin)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_larger_spur(order):
    k = spectrum.coherent_bin(N, FS, 300e3)
    first, second = order
    record = sine(0.5, k) + sine(first, 3 * k) + sine(second, 1013) + noise(sigma=1e-6)
    value = spectrum.sfdr_dbc(record, FS, BAND, k)
    assert value == pytest.approx(20 * math.log10(0.5 / 3e-3), abs=0.05)


# ------------------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------------------

SWEEP_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, 0]
SWEEP_SNDR = [-30, -20, -10, 0.4, 9.8, 20.1, 29.9, 40.2, 49.9, 58, 61, 59, 35]


def test_dynamic_range_known():
    assert spectrum.dynamic_range_db(SWEEP_DBFS, SWEEP_SNDR) == pytest.approx(70.0, abs=0.1)


def test_dynamic_range_any_order():
    value = spectrum.dynamic_range_db(SWEEP_DBFS[::-1], SWEEP_SNDR[::-1])
    assert value == pytest.approx(70.0, abs=0.1)


def test_dynamic_range_shifted_curve():
    shifted = [value - 6 for value in SWEEP_SNDR]
    assert spectrum.dynamic_range_db(SWEEP_DBFS, shifted) == pytest.approx(64.0, abs=0.2)


@pytest.mark.parametrize("amplitudes, values", [
    ([-60, -40, -20], [10, 50, 90]),
    ([-60, -40], [10]),
    ([], []),
    ([-60, -40, -20, -6], [float("nan"), 30, 50, 60]),
])
def test_dynamic_range_bad_sweep_fails(amplitudes, values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range_db(amplitudes, values)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return str(path)


def test_command_line_figures(tmp_path, capsys):
    k = spectrum.coherent_bin(N, FS, 700e3)
    bits = (sine(0.5, k) + noise(sigma=0.5) > 0).astype(int)
    path = write_lines(tmp_path / "bits.txt", bits)
    assert spectrum.main([path, "--fs", "320e6", "--band", "2.5e6", "--signal-bin", str(k)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(spectrum.sndr_db(bits, FS, BAND, k), abs=0.01)
    assert float(printed["sfdr_dbc"]) == pytest.approx(spectrum.sfdr_dbc(bits, FS, BAND, k), abs=0.01)


def test_command_line_finds_signal_bin(tmp_path, capsys):
    k = spectrum.coherent_bin(N, FS, 700e3)
    bits = np.where(sine(0.5, k) + noise(sigma=0.5) > 0, 1, -1)
    path = write_lines(tmp_path / "bits.txt", bits)
    assert spectrum.main([path, "--fs", "320e6", "--band", "2.5e6"]) == 0
    assert f"signal_bin = {k}" in capsys.readouterr().out


@pytest.mark.parametrize("lines", [[], ["1", "0", "x1"] * 40, ["1", "0", "2"] * 40,
                                   ["1", "0", "-1"] * 40, ["1", "0"] * 10])
def test_command_line_bad_file_fails(tmp_path, lines):
    path = write_lines(tmp_path / "bits.txt", lines)
    assert spectrum.main([path, "--fs", "320e6", "--band", "2.5e6"]) != 0


def test_command_line_missing_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "spectrum.py"),
                             str(tmp_path / "absent.txt"), "--fs", "320e6", "--band", "2.5e6"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


# ------------------------------------------------------------------------------
# Cross-check on a pydsm bitstream
# ------------------------------------------------------------------------------

def sine_fit_sndr(bits, k, band=BAND, fs=FS):
    """SNDR from a least-squares sine fit and a Blackman-Harris periodogram of the rest."""
    from scipy.signal import periodogram

    values = 2.0 * np.asarray(bits, dtype=float) - 1.0 if set(np.unique(bits)) <= {0, 1} \
        else np.asarray(bits, dtype=float)
    n = values.size
    phase = 2 * np.pi * k * np.arange(n) / n
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(n)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    signal = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    frequency, density = periodogram(residual, fs=fs, window="blackmanharris")
    inside = (frequency >= 4 * fs / n) & (frequency <= band)
    return 10 * math.log10(signal / (density[inside].sum() * frequency[1]))


# The two estimators weight the steep noise near the band edge differently
# (Blackman-Harris spreads each bin over nine, Hann over three), which moved
# them apart by up to 0.3 dB on records of 2^16 points.
CROSS_CHECK_DB = 0.5


@pytest.mark.parametrize("amplitude, frequency", [(0.5, BAND / 3), (0.25, BAND / 5)])
def test_pydsm_second_order(amplitude, frequency):
    from pydsm.delsig import simulateDSM, synthesizeNTF

    n = 2 ** 16
    k = spectrum.coherent_bin(n, FS, frequency)
    ntf = synthesizeNTF(2, 64, 0)
    bits = np.ravel(simulateDSM(sine(amplitude, k, n), ntf, 2)[0])
    assert set(np.unique(bits)) == {-1.0, 1.0}
    measured = spectrum.sndr_db(bits, FS, BAND, k)
    assert measured == pytest.approx(sine_fit_sndr(bits, k), abs=CROSS_CHECK_DB)
    assert 55 < measured < 75

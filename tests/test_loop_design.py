# ==============================================================================
# test_loop_design.py : loop filter arithmetic, lags and SQNR
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_design  # noqa: E402


def test_values_give_the_coefficients():
    k0, k1, k2 = loop_design.coefficients(loop_design.values())
    assert k0 == pytest.approx(loop_design.K0, rel=1e-9)
    assert k1 == pytest.approx(loop_design.K1, rel=1e-9)
    assert k2 == pytest.approx(loop_design.K2, rel=1e-9)


def test_full_scale_resistor_ratio():
    parts = loop_design.values()
    assert parts["rin"] == pytest.approx(2 * parts["rd1"])


@pytest.mark.parametrize("level", [-0.5, 0.25])
def test_ideal_loop_density(level):
    bits, _, _ = loop_design.ideal_loop(np.full(4096, level), loop_design.values())
    assert 2 * bits[64:].mean() - 1 == pytest.approx(level, abs=0.003)


def test_resonator_leaves_a_dead_zone():
    parts = loop_design.values()
    share = loop_design.resonator_share(parts)
    assert loop_design.dead_zone(parts, share, step=0.0004, count=2, slots=16384) >= 0.0004
    assert loop_design.dead_zone(parts, 0.0, step=0.0004, count=2, slots=16384) == 0.0


def test_longer_windows_read_closer():
    short = loop_design.window_error(16, levels=5, slots=600)
    long = loop_design.window_error(24, levels=5, slots=600)
    assert 0.0 < long < short < 0.02


def test_loop_start_adds_nothing_to_the_window_error():
    worst = loop_design.guard_error((0, 8, 128), levels=13, slots=300)
    assert all(0.001 < error < 0.004 for error in worst.values())
    assert abs(worst[8] - worst[128]) < 0.001


def test_guard_needs_room_for_the_window():
    with pytest.raises(ValueError):
        loop_design.guard_error((250,), levels=1, slots=300)


# ------------------------------------------------------------------------------
# Loop lags and their compensation
# ------------------------------------------------------------------------------

def test_circuit_values_give_the_circuit_coefficients():
    parts = loop_design.values(*loop_design.CIRCUIT_K, rd2=loop_design.RD2)
    assert parts["rd2"] == loop_design.RD2
    for got, wanted in zip(loop_design.coefficients(parts), loop_design.CIRCUIT_K):
        assert got == pytest.approx(wanted, rel=1e-9)


def test_ideal_pulse_response_is_the_ntf_loop_filter():
    response = loop_design.pulse_response(loop_design.values(), count=6)
    target = loop_design.target_response(6)
    assert target[0] == pytest.approx(loop_design.K1)
    assert target[1] - target[0] == pytest.approx(loop_design.K2)
    assert response == pytest.approx(target, abs=0.005)


def test_lags_delay_the_first_coefficients():
    lagged = loop_design.pulse_response(loop_design.values(), loop_design.LAGS, count=4)
    assert lagged[0] < 0.6
    rows = loop_design.patterns(loop_design.values(), loop_design.LAGS, levels=(-0.5, 0.5), slots=600)
    assert max(longest for _, _, longest, _ in rows) > 4


def test_circuit_coefficients_restore_the_loop():
    parts = loop_design.values(*loop_design.CIRCUIT_K, rd2=loop_design.RD2)
    response = loop_design.pulse_response(parts, loop_design.LAGS, count=4)
    assert response == pytest.approx(loop_design.target_response(4), abs=0.03)
    rows = loop_design.patterns(parts, loop_design.LAGS, levels=(-0.5, 0.5), slots=400)
    assert all(longest <= 4 for _, _, longest, _ in rows)


def test_corner_lags_keep_the_circuit_loop_near_the_ntf():
    parts = loop_design.values(*loop_design.CIRCUIT_K, rd2=loop_design.RD2)
    sqnr, sfdr = loop_design.sine_figures(parts, loop_design.CORNER_LAGS["ss_cold"], count=4096,
                                          tone_bin=11)
    assert sqnr > 60.0
    assert sfdr > sqnr


# ------------------------------------------------------------------------------
# In-band SQNR
# ------------------------------------------------------------------------------

def noisy_tone(amplitude, sigma, count=1 << 16, cycles=101, seed=7):
    noise = np.random.default_rng(seed).normal(0.0, sigma, count)
    return 0.5 + 0.5 * (amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count) + noise)


def test_sqnr_known_answer():
    count, band = 1 << 16, 4096
    sigma = 1e-3
    # white noise of variance sigma^2 puts band / (count / 2) of it in band
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * band / (count / 2)))
    assert loop_design.in_band_sqnr(noisy_tone(0.5, sigma), band) == pytest.approx(expected, abs=0.3)


def test_sqnr_sees_twice_the_amplitude():
    band = 512
    small = loop_design.in_band_sqnr(noisy_tone(0.25, 1e-3), band)
    large = loop_design.in_band_sqnr(noisy_tone(0.5, 1e-3), band)
    assert large - small == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("bits", [[], np.zeros((64, 64)), np.full(8192, 2.0), np.full(8192, np.nan)])
def test_sqnr_refuses_garbled_input(bits):
    with pytest.raises(ValueError):
        loop_design.in_band_sqnr(bits, 512)

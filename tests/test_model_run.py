# ==============================================================================
# test_model_run.py : parameter and figure reading of the model benches
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_run  # noqa: E402

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def test_figures_of_a_log():
    log = "noise\ndelay_ns = 0.795\nrz_drop   =  5.8e-02\ndelay_ns = -1.5e-1\ntext = abc\n"
    figures = model_run.parse_figures(log)
    assert figures == {"delay_ns": -0.15, "rz_drop": 0.058}


def test_inner_nets_of_an_extraction():
    text = "save v(xa.xunit0.outp) v(xa.xunit7.xswitch.dn) v(xdut.ck0)"
    assert model_run.rename_inner_nets(text) == \
        "save v(xa.xunit0_outp) v(xa.xunit7_xswitch_dn) v(xdut.ck0)"


def test_missing_edit_fails(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.make_deck("model_comparator.sp", "h", "n", edits=[("no such text", "x")])


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_integrator_parameters():
    first = {"forward_slope_v_per_us": 64.0, "feedback_slope_v_per_us": -32.0}
    second = {"forward_slope_v_per_us": 13.0, "feedback_slope_v_per_us": -14.0,
              "r2_ohm": 20e3, "rz_ohm": 10e3, "rd2_ohm": 80e3}
    loop1 = {"dc_gain_db": 60.0, "crossover_mhz": 400.0}
    loop2 = {"dc_gain_db": 40.0, "crossover_mhz": 300.0}
    parameters = model_run.derive_integrators(first, second, loop1, loop2)
    assert parameters["g1_forward"] == pytest.approx(64e6)
    assert parameters["g1_feedback"] == pytest.approx(32e6)
    assert parameters["g2_forward"] == pytest.approx(65e6)
    assert parameters["gain1"] == pytest.approx(1000.0)
    assert parameters["gain2"] == pytest.approx(100.0)
    assert parameters["fc2"] == pytest.approx(300e6)
    assert parameters["leak_ratio2"] == pytest.approx(0.25)
    # Rz C2 = Rz / (R2 g2)
    assert parameters["tz"] == pytest.approx(10e3 / (20e3 * 65e6))


def test_comparator_law():
    parameters = model_run.derive_comparator(
        {"delay_ns": 0.8, "delay_0p1mv_ns": 1.0, "clk_to_tg_ns": 1.1, "decision_errors": 0})
    assert parameters["delay_1mv"] == pytest.approx(0.8e-9)
    assert parameters["tau"] == pytest.approx(0.2e-9 / math.log(10.0))
    assert parameters["tg_delay"] == pytest.approx(0.3e-9)


def test_comparator_slower_at_1mv_fails():
    with pytest.raises(model_run.BenchError):
        model_run.derive_comparator(
            {"delay_ns": 1.0, "delay_0p1mv_ns": 0.8, "clk_to_tg_ns": 1.1, "decision_errors": 0})


def test_window_shifts():
    figures = {}
    for path in range(8):
        figures[f"open{path}_ps"] = 100.0 + (2.0 if path == 3 else 0.0)
        figures[f"close{path}_ps"] = 100.0 + 3125.0 + (-1.0 if path == 5 else 0.0)
    shifts = model_run.derive_windows(figures)
    assert shifts["open3"] == pytest.approx(2e-12 - 0.25e-12)
    assert shifts["open0"] == pytest.approx(-0.25e-12)
    assert shifts["close5"] == pytest.approx(-1e-12 - 0.25e-12)
    assert shifts["close3"] == pytest.approx(-0.25e-12)


def test_band_noise(tmp_path):
    frequency = model_run.FIRST_NOISE_HZ * 10 ** (np.arange(25) / 10.0)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([frequency, np.full(25, 50e-9)]))
    assert model_run.band_noise(str(path)) == pytest.approx(2.5e-15)


def test_band_noise_short_sweep_fails(tmp_path):
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([[1e4, 1e6], [50e-9, 50e-9]]))
    with pytest.raises(model_run.BenchError):
        model_run.band_noise(str(path))


def test_band_noise_missing_file_fails(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.band_noise(str(tmp_path / "none.txt"))


def test_resistor_noise_sources():
    log = "".join(f"onoise_n.xint1.xnetwork.{name}.nr1: voltage-density\n"
                  for name in ("xrin1p", "xrin2p", "xrin1n", "xrin2n", "xrd1p", "xrd1n"))
    assert model_run.count_resistor_sources(log) == 6
    with pytest.raises(model_run.BenchError):
        model_run.count_resistor_sources(log.replace("xrd1n", "xtgpn").replace("onoise_n.xint1.xnetwork.xrd1p", "x"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_model_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(model_run.read_model_bits(str(path))) == [0, 1, 1, 0]
    path.write_text("01x0\n")
    with pytest.raises(model_run.BenchError):
        model_run.read_model_bits(str(path))
    with pytest.raises(model_run.BenchError):
        model_run.read_model_bits(str(tmp_path / "none.txt"))


def first_order_bits(levels, block):
    """Bits of an ideal first-order loop, block bits at each level."""
    bits, state = [], 0.0
    for level in levels:
        for _ in range(block):
            state += (1.0 + level) / 2.0
            bit = int(state >= 1.0)
            state -= bit
            bits.append(bit)
    return np.array(bits)


def test_ramp_follows_and_dead_zone_shows():
    blocks, block = 16, 16384
    centres = -1e-3 + 2e-3 * (np.arange(blocks) + 0.5) / blocks
    follow = first_order_bits(centres, block)
    error = model_run.ramp_error(model_run.ramp_densities(follow, block), -1e-3, 1e-3)
    assert error < 1.3e-4

    # a dead zone of +-0.5e-3 holds the density at zero
    held = np.where(np.abs(centres) < 0.5e-3, 0.0, centres)
    stuck = first_order_bits(held, block)
    error = model_run.ramp_error(model_run.ramp_densities(stuck, block), -1e-3, 1e-3)
    assert 0.4e-3 < error < 0.5e-3


def test_ramp_sign_matters():
    densities = np.linspace(-1e-3, 1e-3, 8)
    assert model_run.ramp_error(densities, -1e-3, 1e-3) < 2e-4
    assert model_run.ramp_error(densities, 1e-3, -1e-3) > 1.5e-3


def test_idle_tone():
    rng = np.random.default_rng(2)
    count = 1 << 14
    noise = rng.normal(0.0, 0.1, count)
    quiet = model_run.idle_tone_db(noise)
    tone = noise + 0.02 * np.sin(2 * np.pi * 51 * np.arange(count) / count)
    loud = model_run.idle_tone_db(tone)
    assert quiet < 15.0
    # peak bin (0.02^2 / 2) / 1.5 over the median of white noise, 0.69 of its mean
    assert 20.0 < loud < 23.5


def test_nominal_header_drops_only_the_mismatch_sections():
    header = (".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n"
              ".lib /pdk/cornerRES.lib res_wcs_mismatch\n"
              ".lib /pdk/cornerDIO.lib dio_ss\n"
              ".option seed=3\n")
    nominal = model_run.nominal_header(header)
    assert ".lib /pdk/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /pdk/cornerRES.lib res_wcs\n" in nominal
    assert ".lib /pdk/cornerDIO.lib dio_ss\n" in nominal
    assert "mismatch" not in nominal
    assert model_run.nominal_header(nominal) == nominal

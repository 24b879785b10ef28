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


def decision_figures(tau=60e-12, first=800e-12, errors=0):
    """TG edge times on the law, path n and dn 10 ps and 20 ps later."""
    figures = {"decision_errors": errors}
    for gate, extra in (("up", 0.0), ("dn", 20e-12)):
        for path in range(8):
            for level in (1, 2, 4, 10):
                seconds = first + extra + 1e-12 * path + tau * math.log(1.0 / level)
                figures[f"{gate}{path}_{level}mv_ps"] = seconds * 1e12
    return figures


def test_comparator_law():
    parameters = model_run.derive_comparator(decision_figures())
    assert parameters["tau"] == pytest.approx(60e-12, rel=1e-6)
    assert parameters["decide_up0"] == pytest.approx(800e-12)
    assert parameters["decide_up7"] == pytest.approx(807e-12)
    assert parameters["decide_dn3"] == pytest.approx(823e-12)


def test_comparator_fit_of_scattered_points():
    # +-2 ps alternating about a law of 40 ps leaves the common slope near it
    figures = decision_figures(tau=40e-12)
    for name in figures:
        if name.endswith("_2mv_ps"):
            figures[name] += 2.0
        if name.endswith("_4mv_ps"):
            figures[name] -= 2.0
    tau = model_run.derive_comparator(figures)["tau"]
    assert 35e-12 < tau < 45e-12


def test_comparator_points_out_of_order_fail():
    figures = decision_figures()
    figures["dn5_4mv_ps"], figures["dn5_2mv_ps"] = figures["dn5_2mv_ps"], figures["dn5_4mv_ps"]
    with pytest.raises(model_run.BenchError, match="dn5"):
        model_run.derive_comparator(figures)


def test_comparator_slower_on_larger_inputs_fails():
    with pytest.raises(model_run.BenchError):
        model_run.derive_comparator(decision_figures(tau=-30e-12))


def test_comparator_missing_or_wrong_decision_fails():
    figures = decision_figures()
    del figures["up6_10mv_ps"]
    with pytest.raises(model_run.BenchError, match="up6"):
        model_run.derive_comparator(figures)
    with pytest.raises(model_run.BenchError):
        model_run.derive_comparator(decision_figures(errors=1))
    figures = decision_figures()
    del figures["decision_errors"]
    with pytest.raises(model_run.BenchError):
        model_run.derive_comparator(figures)


def test_offset_sources():
    offsets = [1e-3 * (path + 1) for path in range(8)]
    edits = model_run.offset_sources(offsets)
    assert [old for old, _ in edits] == ["voffp    inpo   inps   dc 0", "voffn    inno   inns   dc 0"]
    values = edits[0][1].split("pwl(")[1].rstrip(")").split()
    times, levels = [float(item) for item in values[0::2]], [float(item) for item in values[1::2]]
    assert all(np.diff(times) > 0.0)
    assert levels[0] == pytest.approx(0.5e-3)
    # path 3 of frame 1 is clocked at 1 ns + 11 Ts and sees its own offset
    clock = 1e-9 + 11 * 3.125e-9
    assert np.interp(clock, times, levels) == pytest.approx(2e-3)
    assert np.interp(clock - 1.2e-9, times, levels) == pytest.approx(1.5e-3)
    negative = edits[1][1].split("pwl(")[1].split()
    assert float(negative[1]) == pytest.approx(-0.5e-3)


def window_figures():
    figures = {"lost_edges": 0}
    for gate in ("up", "dn"):
        for path in range(8):
            figures[f"{gate}{path}_open_ps"] = 1700.0
            figures[f"{gate}{path}_close_ps"] = 4825.0
    figures["dn3_open_ps"] = 1702.0
    figures["up5_close_ps"] = 4824.0
    return figures


def test_window_times():
    times = model_run.derive_windows(window_figures())
    assert times["open_up0"] == pytest.approx(1700e-12)
    assert times["open_dn3"] == pytest.approx(1702e-12)
    assert times["open_up3"] == pytest.approx(1700e-12)
    assert times["close_up5"] == pytest.approx(4824e-12)
    assert times["close_dn5"] == pytest.approx(4825e-12)
    assert len(times) == 32


def test_window_lost_or_missing_edges_fail():
    figures = window_figures()
    figures["lost_edges"] = 1
    with pytest.raises(model_run.BenchError):
        model_run.derive_windows(figures)
    figures = window_figures()
    figures["up2_close_ps"] = 1000.0
    with pytest.raises(model_run.BenchError, match="up2"):
        model_run.derive_windows(figures)
    figures = window_figures()
    del figures["dn7_open_ps"]
    with pytest.raises(model_run.BenchError, match="dn7"):
        model_run.derive_windows(figures)


def test_model_names_cover_the_timing():
    for name in ("open_up7", "close_dn0", "decide_dn4", "weight1_0", "weight2_7", "tau"):
        assert name in model_run.MODEL_NAMES
    for name in ("delay_1mv", "tg_delay", "open0", "close7"):
        assert name not in model_run.MODEL_NAMES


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

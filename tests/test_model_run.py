# ==============================================================================
# test_model_run.py : parameter and figure reading of the model benches
# ==============================================================================

import math
import os
import re
import subprocess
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
            for level in model_run.DECISION_LEVELS_MV:
                seconds = first + extra + 1e-12 * path + tau * math.log(1.0 / level)
                figures[f"{gate}{path}_{level}mv_ps"] = seconds * 1e12
    return figures


def test_comparator_law():
    parameters = model_run.derive_comparator(decision_figures())
    assert parameters["tau"] == pytest.approx(60e-12, rel=1e-6)
    assert parameters["decide_up0"] == pytest.approx(800e-12)
    assert parameters["decide_up7"] == pytest.approx(807e-12)
    assert parameters["decide_dn3"] == pytest.approx(823e-12)


def test_comparator_levels_span_a_decade():
    assert model_run.DECISION_LEVELS_MV[0] == 1
    assert model_run.DECISION_LEVELS_MV[-1] == 10
    assert model_run.FRAMES == 1 + 2 * len(model_run.DECISION_LEVELS_MV)


def test_comparator_fit_of_scattered_points():
    # 10 mV points +-4.6 ps off a law of 40 ps, alternating by path, leave the
    # common slope on it; all of them 4.6 ps late take 2 ps off it
    figures = decision_figures(tau=40e-12)
    for name in figures:
        if name.endswith("_10mv_ps"):
            figures[name] += 4.6 if int(name[2]) % 2 else -4.6
    assert model_run.derive_comparator(figures)["tau"] == pytest.approx(40e-12, rel=1e-6)
    for name in figures:
        if name.endswith("_10mv_ps") and not int(name[2]) % 2:
            figures[name] += 9.2
    assert model_run.derive_comparator(figures)["tau"] == pytest.approx(38e-12, rel=1e-3)


def test_comparator_points_out_of_order_fail():
    figures = decision_figures()
    figures["dn5_10mv_ps"], figures["dn5_1mv_ps"] = figures["dn5_1mv_ps"], figures["dn5_10mv_ps"]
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
    # the last path of the last frame keeps its own offset
    last = 1e-9 + (8 * model_run.FRAMES - 1) * 3.125e-9
    assert times[-1] == pytest.approx(last - 0.9e-9)
    assert levels[-1] == pytest.approx(4e-3)


def window_figures():
    figures = {"lost_edges": 0}
    for gate in ("up", "dn"):
        for path in range(8):
            figures[f"{gate}{path}_open_ps"] = 1700.0
            figures[f"{gate}{path}_close_ps"] = 4825.0
            figures[f"{gate}{path}_clock_ps"] = 0.0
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


def test_window_times_on_the_common_grid():
    # path 4's clock 3 ps late: its gates open and close 3 ps later on the grid,
    # and its decisions, timed with ideal clocks, move with it
    figures = window_figures()
    figures["up4_clock_ps"] = 3.0
    figures["dn4_clock_ps"] = 3.0
    figures["dn6_clock_ps"] = -2.0
    times = model_run.derive_windows(figures)
    assert times["open_up4"] == pytest.approx(1703e-12)
    assert times["close_dn4"] == pytest.approx(4828e-12)
    assert times["open_dn6"] == pytest.approx(1698e-12)
    assert times["open_up3"] == pytest.approx(1700e-12)

    class Runner:
        def run(self, name, source, edits, needed):
            assert name == "windows" and "dn7_clock_ps" in needed
            return figures

    parameters = {f"decide_{gate}{path}": 1.0e-9 for gate in ("up", "dn") for path in range(8)}
    model_run.window_parameters(Runner(), parameters)
    assert parameters["decide_up4"] == pytest.approx(1.003e-9)
    assert parameters["decide_dn6"] == pytest.approx(0.998e-9)
    assert parameters["decide_up6"] == pytest.approx(1.0e-9)
    assert parameters["open_up4"] == pytest.approx(1703e-12)
    del parameters["decide_dn2"]
    with pytest.raises(model_run.BenchError, match="decide_dn2"):
        model_run.window_parameters(Runner(), parameters)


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
    figures = window_figures()
    del figures["up1_clock_ps"]
    with pytest.raises(model_run.BenchError, match="up1 clock"):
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
    assert model_run.band_noise(str(path)) == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_band_noise_short_sweep_fails(tmp_path):
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([[1e4, 1e6], [50e-9, 50e-9]]))
    with pytest.raises(model_run.BenchError):
        model_run.band_noise(str(path))


def test_band_noise_missing_file_fails(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.band_noise(str(tmp_path / "none.txt"))


# ------------------------------------------------------------------------------
# Noise floor, fit and the model's noise
# ------------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")
TT_SPECTRUM = os.path.join(CASES, "model_noise_tt.txt")
TT_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
          "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
RESISTORS = {"rin_p_ohm": 20e3, "rin_n_ohm": 20e3, "rd1_p_ohm": 10e3, "rd1_n_ohm": 10e3}


def test_thermal_floor():
    # 24 kT Rin with Rin = 20 kohm
    assert model_run.thermal_floor(RESISTORS, 27.0) == pytest.approx(1.98913e-15, rel=1e-5, abs=0)
    assert model_run.thermal_floor(RESISTORS, -40.0) == pytest.approx(1.54511e-15, rel=1e-5, abs=0)
    swapped = {"rin_p_ohm": 10e3, "rin_n_ohm": 10e3, "rd1_p_ohm": 20e3, "rd1_n_ohm": 20e3}
    assert model_run.thermal_floor(swapped, 27.0) == pytest.approx(0.25 * 1.98913e-15, rel=1e-5, abs=0)


def test_thermal_floor_of_a_bad_resistance_fails():
    for name in RESISTORS:
        with pytest.raises(model_run.BenchError):
            model_run.thermal_floor(dict(RESISTORS, **{name: math.nan}), 27.0)
        with pytest.raises(model_run.BenchError):
            model_run.thermal_floor(dict(RESISTORS, **{name: -10e3}), 27.0)


def test_analysis_temperature():
    assert model_run.analysis_temperature(TT_LOG) == 27.0
    assert model_run.analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM") == -40.0
    for log in ("no temperature\n", TT_LOG + "Doing analysis at TEMP = 105.000000\n"):
        with pytest.raises(model_run.BenchError):
            model_run.analysis_temperature(log)


class NoiseRunner:
    """Stands in for the noise deck with a stored spectrum and log."""

    def __init__(self, folder, log=TT_LOG, scale=1.0, figures=None):
        self.folder = str(folder)
        self.log = log
        self.scale = scale
        self.figures = dict(RESISTORS, noise_points=25.0) if figures is None else figures

    def run(self, name, source, edits=(), needed=()):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        data = np.loadtxt(TT_SPECTRUM)
        data[:, 1] *= math.sqrt(self.scale)
        np.savetxt(os.path.join(folder, "input_noise.txt"), data)
        with open(os.path.join(folder, "deck.log"), "w") as handle:
            handle.write(self.log)
        missing = [item for item in needed if item not in self.figures]
        if missing:
            raise model_run.BenchError(f"no figure {missing}")
        return self.figures


def test_noise_of_a_run(tmp_path):
    noise, _ = model_run.noise_parameters(NoiseRunner(tmp_path))
    assert noise["noise_psd"] == pytest.approx(8.01e-15, rel=2e-3, abs=0)
    assert noise["noise_floor_psd"] == pytest.approx(1.98913e-15, rel=1e-5, abs=0)
    # between 2.2838e-13 at 9952.7 Hz and 1.8202e-13 at 12530 Hz
    assert noise["noise_10khz_psd"] == pytest.approx(2.2734e-13, rel=2e-3, abs=0)
    assert noise["noise_flicker"] == pytest.approx(0.623, abs=0.005)
    assert noise["noise_corner_hz"] == pytest.approx(7.4e5, rel=0.02, abs=0)
    assert noise["noise_fit_error_pct"] < 1.0


def test_noise_under_the_floor_fails(tmp_path):
    # the open DAC nodes of a first drawing gave 1.44e-15 V2/Hz
    with pytest.raises(model_run.BenchError, match="floor"):
        model_run.noise_parameters(NoiseRunner(tmp_path, scale=1.44e-15 / 8.01e-15))
    hot = TT_LOG.replace("27.000000", "105.000000")
    noise, _ = model_run.noise_parameters(NoiseRunner(tmp_path, log=hot, scale=0.33))
    assert noise["noise_floor_psd"] == pytest.approx(1.98913e-15 * 378.15 / 300.15, rel=1e-5, abs=0)
    with pytest.raises(model_run.BenchError, match="floor"):
        model_run.noise_parameters(NoiseRunner(tmp_path, log=hot, scale=0.30))


def test_noise_without_temperature_or_resistors_fails(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.noise_parameters(NoiseRunner(tmp_path, log="Circuit: model_noise testbench\n"))
    with pytest.raises(model_run.BenchError):
        model_run.noise_parameters(NoiseRunner(tmp_path, figures={"noise_points": 25.0}))


def test_fit_of_white_and_flicker():
    frequency = model_run.FIRST_NOISE_HZ * 10 ** (np.arange(25) / 10.0)
    white, k = 3e-15, 2.2e-9
    span = model_run.BAND - model_run.FIRST_NOISE_HZ
    average = white + k * math.log(model_run.BAND / model_run.FIRST_NOISE_HZ) / span
    fit = model_run.fit_noise(frequency, white + k / frequency, average)
    assert fit["noise_white_psd"] == pytest.approx(white, rel=1e-9, abs=0)
    assert fit["noise_flicker_k"] == pytest.approx(k, rel=1e-9, abs=0)
    assert fit["noise_corner_hz"] == pytest.approx(k / white, rel=1e-9, abs=0)
    assert fit["noise_flicker"] == pytest.approx(1.0 - white / average, rel=1e-9, abs=0)
    assert fit["noise_fit_error_pct"] < 1e-6
    white_only = model_run.fit_noise(frequency, np.full(25, 4e-15), 4e-15)
    assert white_only["noise_flicker"] == pytest.approx(0.0, abs=1e-9)


def test_fit_of_a_foreign_shape_fails():
    frequency = model_run.FIRST_NOISE_HZ * 10 ** (np.arange(25) / 10.0)
    bump = 3e-15 * (1.0 + 4.0 * np.exp(-np.log(frequency / 2e5) ** 2))
    with pytest.raises(model_run.BenchError):
        model_run.fit_noise(frequency, bump, float(np.mean(bump)))
    with pytest.raises(model_run.BenchError):
        model_run.fit_noise(frequency, np.zeros(25), 1e-15)


def model_constant(name):
    with open(os.path.join(os.path.dirname(__file__), "..", "model", "kpath_modulator.sv")) as handle:
        text = handle.read()
    match = re.search(rf"localparam\s+\w+\s+{name}\s*=\s*([-+0-9.eE]+);", text)
    assert match, name
    return float(match.group(1))


def test_noise_sections_are_the_models():
    assert model_constant("NOISE_SECTIONS") == model_run.NOISE_SECTIONS
    assert model_constant("NOISE_POLE_LOW") == pytest.approx(model_run.NOISE_POLE_LOW, rel=1e-9, abs=0)
    assert model_constant("NOISE_POLE_RATIO") == pytest.approx(model_run.NOISE_POLE_RATIO, rel=1e-9, abs=0)
    assert model_constant("NOISE_LOW") == pytest.approx(model_run.FIRST_NOISE_HZ, rel=1e-9, abs=0)
    assert model_constant("NOISE_HIGH") == pytest.approx(model_run.BAND, rel=1e-9, abs=0)
    assert model_constant("SLOT") == pytest.approx(model_run.SLOT_S, rel=1e-9, abs=0)


def band_mean(frequency, psd):
    return float(np.trapezoid(psd, frequency) / (frequency[-1] - frequency[0]))


def test_model_noise_follows_the_fit(tmp_path):
    noise, _ = model_run.noise_parameters(NoiseRunner(tmp_path))
    frequency = np.linspace(model_run.FIRST_NOISE_HZ, model_run.BAND, 200001)
    shaped = model_run.model_noise_psd(frequency, noise["noise_psd"], noise["noise_flicker"])
    assert band_mean(frequency, shaped) == pytest.approx(noise["noise_psd"], rel=0.01, abs=0)
    fit = noise["noise_white_psd"] + noise["noise_flicker_k"] / frequency
    assert np.max(np.abs(shaped / fit - 1.0)) < 0.01
    # K/f holds down to the lowest bin of a 2^18-bit record
    lowest = np.logspace(math.log10(model_run.FS / 2 ** 18), math.log10(model_run.FIRST_NOISE_HZ), 50)
    shaped = model_run.model_noise_psd(lowest, noise["noise_psd"], noise["noise_flicker"])
    fit = noise["noise_white_psd"] + noise["noise_flicker_k"] / lowest
    assert np.max(np.abs(shaped / fit - 1.0)) < 0.01
    at_10khz = model_run.model_noise_psd([1e4], noise["noise_psd"], noise["noise_flicker"])[0]
    assert at_10khz == pytest.approx(noise["noise_10khz_psd"], rel=0.02, abs=0)

    # white noise of the same band average, and none
    white = model_run.model_noise_psd(frequency, noise["noise_psd"], 0.0)
    assert np.max(np.abs(white / noise["noise_psd"] - 1.0)) < 1e-3
    assert not model_run.model_noise_psd(frequency, 0.0, 0.6).any()


def model_noise_sequence(noise_psd, flicker, slots, seed=1):
    """The model's noise averaged over each slot, drawn as the model draws it.

    Each section moves once a slot as x = rho x + kick g. The white part is
    drawn every Ts/16 step, and its mean over a slot has the variance of one
    draw over 16.
    """
    from scipy.signal import lfilter

    rng = np.random.default_rng(seed)
    white, poles, variances = model_run.noise_sections(noise_psd, flicker)
    step = model_run.SLOT_S / 16.0
    sequence = rng.standard_normal(slots) * math.sqrt(white / (2.0 * step) / 16.0)
    for pole, variance in zip(poles, variances):
        rho = math.exp(-2.0 * math.pi * pole * model_run.SLOT_S)
        kick = math.sqrt(variance * (1.0 - rho * rho))
        start = math.sqrt(variance) * rng.standard_normal()
        sequence += lfilter([kick], [1.0, -rho], rng.standard_normal(slots),
                            zi=[rho * start])[0]
    return sequence


def test_model_noise_sequence_has_the_fitted_spectrum(tmp_path):
    from scipy.signal import welch

    noise, _ = model_run.noise_parameters(NoiseRunner(tmp_path))
    sequence = model_noise_sequence(noise["noise_psd"], noise["noise_flicker"], 1 << 22)
    frequency, psd = welch(sequence, fs=model_run.FS, nperseg=1 << 17)
    inside = (frequency >= model_run.FIRST_NOISE_HZ) & (frequency <= model_run.BAND)
    expected = model_run.model_noise_psd(frequency[inside], noise["noise_psd"], noise["noise_flicker"])
    assert band_mean(frequency[inside], psd[inside]) == \
        pytest.approx(band_mean(frequency[inside], expected), rel=0.03, abs=0)
    near = (frequency > 7e3) & (frequency < 14e3)
    expected = np.mean(noise["noise_white_psd"] + noise["noise_flicker_k"] / frequency[near])
    assert np.mean(psd[near]) == pytest.approx(expected, rel=0.15, abs=0)

    # white noise of the same band average, flat at 10 kHz
    flat = model_noise_sequence(noise["noise_psd"], 0.0, 1 << 22)
    frequency, psd = welch(flat, fs=model_run.FS, nperseg=1 << 17)
    assert band_mean(frequency[inside], psd[inside]) == pytest.approx(noise["noise_psd"], rel=0.03, abs=0)
    assert np.mean(psd[near]) == pytest.approx(noise["noise_psd"], rel=0.15, abs=0)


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


def test_weight_parameters_missing_gds(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.weight_parameters(str(tmp_path / "none.gds"))


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice stand-in on PATH that runs a shell body in the deck's folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    osdi = tmp_path / "osdi"
    osdi.mkdir()
    monkeypatch.setattr(model_run, "OSDI_DIR", str(osdi))
    return model_run.Runner(str(tmp_path / "run"), str(header), str(netlist))


def test_runner_runs_decks_one_after_another_and_keeps_each_cpu(tmp_path, monkeypatch):
    # each deck burns CPU for a while, notes its start and end, and prints the
    # folder's name as a figure
    log = tmp_path / "order.txt"
    runner = fake_ngspice(tmp_path, monkeypatch,
                          f'echo "start $(basename $PWD)" >> {log}\n'
                          'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\n'
                          f'echo "end $(basename $PWD)" >> {log}\n'
                          'echo "deck_$(basename $PWD) = 7"')
    assert runner.run("windows", "window_mismatch.sp", needed=["deck_windows"])["deck_windows"] == 7.0
    assert runner.run("noise", "model_noise.sp", needed=["deck_noise"])["deck_noise"] == 7.0
    assert runner.run("offsets", "array_offset.sp", needed=["deck_offsets"])["deck_offsets"] == 7.0
    assert log.read_text().split("\n")[:-1] == ["start windows", "end windows", "start noise",
                                                "end noise", "start offsets", "end offsets"]
    assert set(runner.cpu) == {"windows", "noise", "offsets"}
    assert all(seconds > 0.01 for seconds in runner.cpu.values())
    with pytest.raises(model_run.BenchError, match="run twice"):
        runner.run("noise", "model_noise.sp")


def test_runner_failed_or_silent_deck_fails(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, 'echo "x = 1"; exit 3')
    with pytest.raises(model_run.BenchError, match="exited with 3"):
        runner.run("noise", "model_noise.sp", needed=["x"])
    second = tmp_path / "second"
    second.mkdir()
    runner = fake_ngspice(second, monkeypatch, 'echo "x = nan"')
    with pytest.raises(model_run.BenchError, match="no figure x"):
        runner.run("noise", "model_noise.sp", needed=["x"])


def test_runner_interrupted_ends_its_deck(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, 'exec sleep 30')
    started = []
    popen = model_run.subprocess.Popen

    def keep(*args, **kwargs):
        started.append(popen(*args, **kwargs))
        return started[-1]

    def interrupted(pid, options):
        raise KeyboardInterrupt

    monkeypatch.setattr(model_run.subprocess, "Popen", keep)
    monkeypatch.setattr(model_run.os, "wait4", interrupted)
    with pytest.raises(KeyboardInterrupt):
        runner.run("windows", "window_mismatch.sp")
    assert started[0].poll() is not None


# ------------------------------------------------------------------------------
# Decks of the benches
# ------------------------------------------------------------------------------

def test_loop_decks_run_the_differential_loop_alone():
    for stage in ("1", "2"):
        name, source, edits, needed = model_run.loop_deck(stage)
        deck = model_run.make_deck(source, "h", "n", edits=edits)
        assert "let common_mode = 0" in deck and "let common_mode = 1" not in deck
        assert "ac dec 8 1k 20g" in deck and "ac dec 20" not in deck
        assert ".options klu" not in deck
        assert set(needed) == {"crossover_mhz", "dc_gain_db"}
        # the loop bench itself keeps both common-mode sweeps
        with open(os.path.join(model_run.ROOT, "benches", source)) as handle:
            bench = handle.read()
        assert bench.count("ac dec 20 1k 20g") == 4 and "let common_mode = 1" in bench


class BlockRunner(NoiseRunner):
    """Stands in for every block deck of the model bench and keeps their order."""

    def __init__(self, folder):
        super().__init__(folder)
        self.decks = []

    def run(self, name, source, edits=(), needed=()):
        self.decks.append(name)
        if name == "noise":
            return super().run(name, source, edits, needed)
        figures = {"integrator1": {"forward_slope_v_per_us": 64.0, "feedback_slope_v_per_us": -32.0},
                   "integrator2": {"forward_slope_v_per_us": 13.0, "feedback_slope_v_per_us": -14.0,
                                   "r2_ohm": 20e3, "rz_ohm": 10e3, "rd2_ohm": 80e3},
                   "integrator1_loop": {"dc_gain_db": 60.0, "crossover_mhz": 400.0},
                   "integrator2_loop": {"dc_gain_db": 40.0, "crossover_mhz": 300.0},
                   "comparator": decision_figures(),
                   "windows": window_figures()}[name]
        assert all(item in figures for item in needed)
        return figures


def test_block_parameters_hold_every_timing_parameter(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "weight_parameters", lambda: {"weight1_0": 1.0})
    runner = BlockRunner(tmp_path)
    parameters, noise = model_run.block_parameters(runner)
    assert runner.decks == ["integrator1", "integrator2", "integrator1_loop", "integrator2_loop",
                            "comparator", "noise", "windows"]
    for kind in ("open_up", "close_up", "open_dn", "close_dn", "decide_up", "decide_dn"):
        for path in range(8):
            assert f"{kind}{path}" in parameters
    assert parameters["open_dn3"] == pytest.approx(1702e-12)
    assert parameters["decide_dn3"] == pytest.approx(823e-12)
    assert parameters["noise_psd"] == noise["noise_psd"]
    assert not set(parameters) - set(model_run.MODEL_NAMES)


# ------------------------------------------------------------------------------
# Model executable
# ------------------------------------------------------------------------------

def run_executable(tmp_path, arguments):
    # make builds the executable, so a missing one fails here
    assert os.access(model_run.EXECUTABLE, os.X_OK), f"{model_run.EXECUTABLE} is missing; run make"
    path = tmp_path / "bits.txt"
    command = [model_run.EXECUTABLE, "+count=256", "+settle=64", "+level=0.25", f"+out={path}"]
    result = subprocess.run(command + arguments, cwd=tmp_path, text=True, timeout=60,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return result, path


def timing_arguments(skip=None):
    arguments = []
    for path in range(8):
        for gate in ("up", "dn"):
            values = {"decide": 1.2e-9, "open": 1.4e-9, "close": 4.5e-9}
            for kind, value in values.items():
                name = f"{kind}_{gate}{path}"
                if name != skip:
                    arguments.append(f"+{name}={value}")
    return arguments


def test_model_refuses_a_run_without_its_timing(tmp_path):
    result, path = run_executable(tmp_path, timing_arguments())
    assert result.returncode == 0, result.stdout
    bits = model_run.read_model_bits(str(path))
    assert bits.size == 256 and 0.55 < bits.mean() < 0.70

    for missing in ("open_up3", "close_dn7", "decide_dn0"):
        result, _ = run_executable(tmp_path, timing_arguments(skip=missing))
        assert result.returncode != 0
        assert f"no {missing} given" in result.stdout
        assert "1 window and decision times missing" in result.stdout

    result, _ = run_executable(tmp_path, [])
    assert result.returncode != 0 and "48 window and decision times missing" in result.stdout

    # the ideal loop asks for its own timing
    result, path = run_executable(tmp_path, ["+ideal_timing"])
    assert result.returncode == 0, result.stdout
    assert 0.55 < model_run.read_model_bits(str(path)).mean() < 0.70

# ==============================================================================
# test_density.py : known answers of the density script
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import density  # noqa: E402

VDD = 1.2


def first_order(x, count, state=0.0):
    """Ideal first-order modulator bits for a DC input x."""
    bits = []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += x - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


# ------------------------------------------------------------------------------
# Density
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x", [-0.5, -0.25, 0.0, 0.3, 0.5])
def test_density_known_answer(x):
    value, ones, start = density.density(first_order(x, 400))
    assert value == pytest.approx(x, abs=0.005)
    assert start == 0
    assert ones == pytest.approx((x + 1) / 2 * density.sinc3_weights().size, abs=2)


def test_density_sign_and_scale():
    value, _, _ = density.density(first_order(0.25, 400))
    assert abs(value - 0.5) > 0.2
    assert abs(value + 0.25) > 0.4


def test_weights_are_sinc3():
    weights = density.sinc3_weights()
    boxcar = density.BOXCAR_BITS
    assert weights.size == 3 * boxcar - 2
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(1 / boxcar**3)
    assert weights == pytest.approx(weights[::-1])
    assert weights.argmax() in (weights.size // 2 - 1, weights.size // 2)


def test_saturated_start_is_excluded():
    bits = np.concatenate([np.ones(60, int), first_order(0.0, 300)])
    value, _, start = density.density(bits)
    assert start >= 60
    assert value == pytest.approx(0.0, abs=0.005)


def test_saturated_start_that_leaves_no_room_fails():
    size = density.sinc3_weights().size
    bits = np.concatenate([np.zeros(100, int), first_order(0.0, size - 1)])
    with pytest.raises(density.RunError):
        density.density(bits)


def test_window_must_fit():
    size = density.sinc3_weights().size
    density.density(first_order(0.0, size))
    with pytest.raises(density.RunError):
        density.density(first_order(0.0, size - 1))
    with pytest.raises(density.RunError):
        density.density(first_order(0.0, size + 10), first=11)


@pytest.mark.parametrize("bad", [[], [0, 1, 2] * 60, [[0, 1]] * 80])
def test_density_garbled_bits(bad):
    with pytest.raises(density.RunError):
        density.density(np.array(bad))


# ------------------------------------------------------------------------------
# Bit strobing
# ------------------------------------------------------------------------------

def synthetic_paths(bits, step=25e-12):
    """Clock and latch waveforms of eight paths that decided the given bits."""
    slots = len(bits) + 8
    time = np.arange(0.0, slots * density.SLOT_S, step)
    clocks = np.zeros((8, time.size))
    outputs = np.zeros((8, time.size))
    for index, bit in enumerate(bits):
        path = index % 8
        edge = (index + 1) * density.SLOT_S
        high = (time >= edge) & (time < edge + 2.5 * density.SLOT_S)
        clocks[path][high] = VDD
        after = time >= edge + 0.5e-9
        outputs[path][after] = VDD if bit else 0.0
    return time, clocks, outputs


def test_bitstream_order():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    time, clocks, outputs = synthetic_paths(bits)
    got, decided, strobes = density.bitstream(time, clocks, outputs, VDD)
    assert list(got) == bits
    assert np.diff(decided) == pytest.approx(density.SLOT_S, rel=0.02)
    assert strobes - decided == pytest.approx(2.5 * density.SLOT_S, rel=0.02)


def test_cut_first_clock_pulse_is_skipped():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    time, clocks, outputs = synthetic_paths(bits)
    cut = (time >= 0.5 * density.SLOT_S) & (time < 1.5 * density.SLOT_S)
    clocks[7][cut] = VDD
    got, _, _ = density.bitstream(time, clocks, outputs, VDD)
    assert list(got) == bits


def test_bitstream_missing_path_fails():
    time, clocks, outputs = synthetic_paths([1, 0] * 12)
    clocks[3][:] = 0.0
    with pytest.raises(density.RunError):
        density.bitstream(time, clocks, outputs, VDD)


def test_bitstream_without_clocks_fails():
    time = np.linspace(0, 1e-7, 100)
    flat = [np.zeros(100)] * 8
    with pytest.raises(density.RunError):
        density.bitstream(time, flat, flat, VDD)


# ------------------------------------------------------------------------------
# Start-up and power
# ------------------------------------------------------------------------------

def settling(time, settle, vcm=0.6):
    return np.where(time < settle, 0.0, vcm + 0.001)


@pytest.mark.parametrize("first, second", [(0.15e-6, 0.22e-6), (0.22e-6, 0.15e-6)])
def test_startup_takes_the_later_common_mode(first, second):
    time = np.linspace(0, 1e-6, 10001)
    modes = [settling(time, first), settling(time, second)]
    value = density.startup_time(time, modes, 0.6, 0.1e-6)
    assert value == pytest.approx(0.12e-6 + density.SLOT_S, abs=1e-9)


@pytest.mark.parametrize("settle, loop_start, expected", [
    (0.15e-6, 0.30e-6, 0.20e-6),
    (0.30e-6, 0.15e-6, 0.20e-6 + density.SLOT_S),
])
def test_startup_ends_no_earlier_than_the_loop_start(settle, loop_start, expected):
    time = np.linspace(0, 1e-6, 10001)
    value = density.startup_time(time, [settling(time, settle)], 0.6, 0.1e-6, loop_start)
    assert value == pytest.approx(expected, abs=1e-9)


def test_enable_time_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    enable = np.clip((time - 40e-9) / 100e-12, 0, 1) * VDD
    assert density.enable_time(time, enable, VDD) == pytest.approx(40.05e-9, abs=2e-12)


@pytest.mark.parametrize("shape", ["never", "twice", "falls"])
def test_enable_that_does_not_rise_once_fails(shape):
    time = np.linspace(0, 100e-9, 1001)
    if shape == "never":
        enable = np.zeros(time.size)
    elif shape == "twice":
        enable = np.where((time > 20e-9) & (time < 30e-9) | (time > 60e-9), VDD, 0.0)
    else:
        enable = np.where(time > 20e-9, 0.0, VDD)
    with pytest.raises(density.RunError):
        density.enable_time(time, enable, VDD)


def test_startup_ignores_a_kickback_spike():
    time = np.linspace(0, 1e-6, 100001)
    mode = settling(time, 0.15e-6)
    mode[(time > 0.5e-6) & (time < 0.5001e-6)] += 0.040
    assert density.startup_time(time, [mode], 0.6, 0.1e-6) == pytest.approx(
        0.05e-6 + density.SLOT_S, abs=1e-9)


def test_startup_sees_a_lasting_excursion():
    time = np.linspace(0, 1e-6, 100001)
    mode = settling(time, 0.15e-6)
    mode[(time > 0.5e-6) & (time < 0.51e-6)] += 0.040
    assert density.startup_time(time, [mode], 0.6, 0.1e-6) == pytest.approx(0.41e-6, abs=2e-9)


def test_slot_average_known_answer():
    time = np.linspace(0, 10 * density.SLOT_S, 1001)
    times, mean = density.slot_average(time, 2.0 * time / density.SLOT_S)
    assert mean == pytest.approx(2.0 * times / density.SLOT_S - 1.0)


def test_startup_never_settled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(density.RunError):
        density.startup_time(time, [np.zeros(101)], 0.6, 0.1e-6)


def test_mean_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    energy = 5e-3 * time
    assert density.mean_power(time, energy, 0.2e-6, 0.8e-6) == pytest.approx(5e-3)
    with pytest.raises(density.RunError):
        density.mean_power(time, energy, 0.8e-6, 0.2e-6)
    with pytest.raises(density.RunError):
        density.mean_power(time, energy, 0.5e-6, 1.5e-6)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

PIN_RATES = {"vrefp": 0.5e-3, "vrefn": -0.2e-3, "vcm": 0.05e-3, "ibias": 0.012e-3,
             "input": 0.3e-3}


def write_run(folder, bits, xin, energy_rate=4e-3, info=True, enable_at=0.5 * density.SLOT_S):
    time, clocks, outputs = synthetic_paths(bits)
    names = ["time"] + [f"v(ck{n})" for n in range(8)] + [f"v(y{n})" for n in range(8)]
    names += ["v(en)", "v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)", "energy"]
    names += [f"energy_{pin}" for pin in PIN_RATES]
    cm = np.full(time.size, 0.6)
    out1p, out1n = cm + 0.05, cm - 0.03
    enable = np.where(time > enable_at, VDD, 0.0)
    pins = [rate * time for rate in PIN_RATES.values()]
    data = np.column_stack([time, *clocks, *outputs, enable, out1p, out1n, cm, cm,
                            energy_rate * time, *pins])
    with open(os.path.join(folder, "modulator.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    if info:
        with open(os.path.join(folder, "modulator_info.txt"), "w") as handle:
            handle.write(f"xin = {xin}\nvcm = 0.6\nvdd = {VDD}\nramp_end = 0\n")


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path, first_order(0.5, 260), 0.5)
    result = density.figures(str(tmp_path))
    assert result["density"] == pytest.approx(0.5, abs=0.01)
    assert result["density_error_pct"] < 1.0
    assert result["power_mw"] == pytest.approx(4.0, rel=1e-3)
    assert result["power_vrefp_mw"] == pytest.approx(0.5, rel=1e-3)
    assert result["power_vrefn_mw"] == pytest.approx(-0.2, rel=1e-3)
    assert result["power_vcm_mw"] == pytest.approx(0.05, rel=1e-3)
    assert result["power_ibias_mw"] == pytest.approx(0.012, rel=1e-3)
    assert result["power_input_mw"] == pytest.approx(0.3, rel=1e-3)
    assert result["power_total_mw"] == pytest.approx(4.362, rel=1e-3)
    assert result["out1_enable_v"] == pytest.approx(0.08)
    assert result["out1_cm_enable_mv"] == pytest.approx(10.0)
    assert result["out2_enable_v"] == pytest.approx(0.0)
    assert result["enable_us"] == pytest.approx(0.5 * density.SLOT_S * 1e6, abs=1e-4)
    # the first full clock rises one slot in and lasts 2.5 slots
    assert result["startup_us"] == pytest.approx(3.5 * density.SLOT_S * 1e6, abs=1e-4)


def test_window_opens_at_the_first_decision_after_startup(tmp_path):
    bits = first_order(0.41, 260)
    write_run(tmp_path, bits, 0.41)
    result = density.figures(str(tmp_path))
    # start-up ends 3.5 slots in, and bit 3 is decided 4 slots in
    assert result["window_start_us"] == pytest.approx(4 * density.SLOT_S * 1e6, abs=3e-5)
    assert result["density"] == pytest.approx(density.density(bits, 3)[0], abs=1e-12)
    for other in (0, 4):
        assert abs(result["density"] - density.density(bits, other)[0]) > 1e-4


@pytest.mark.parametrize("count, fits", [(73, True), (72, False)])
def test_run_must_hold_the_window_after_startup(tmp_path, count, fits):
    write_run(tmp_path, first_order(0.0, count), 0.0)
    assert density.main(["density.py", str(tmp_path)]) == (0 if fits else 1)


def test_decision_before_the_enable_fails(tmp_path):
    write_run(tmp_path, first_order(0.5, 260), 0.5, enable_at=2 * density.SLOT_S)
    with pytest.raises(density.RunError):
        density.figures(str(tmp_path))


def test_figures_of_a_run_with_the_wrong_sign(tmp_path):
    write_run(tmp_path, first_order(0.5, 260), -0.5)
    assert density.figures(str(tmp_path))["density_error_pct"] == pytest.approx(100, abs=1)


def test_missing_info_fails(tmp_path):
    write_run(tmp_path, first_order(0.0, 260), 0.0, info=False)
    assert density.main(["density.py", str(tmp_path)]) == 1


def test_missing_run_fails(tmp_path):
    assert density.main(["density.py", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, first_order(0.0, 260), 0.0)
    with open(os.path.join(tmp_path, "modulator.txt"), "a") as handle:
        handle.write("1e-6 garbage\n")
    assert density.main(["density.py", str(tmp_path)]) == 1


def test_garbled_info_fails(tmp_path):
    write_run(tmp_path, first_order(0.0, 260), 0.0)
    with open(os.path.join(tmp_path, "modulator_info.txt"), "a") as handle:
        handle.write("xin 0.5\n")
    assert density.main(["density.py", str(tmp_path)]) == 1


def test_density_error_of_an_exact_match_is_zero():
    assert density.density_error_pct(0.1 + 0.2, 0.3) == 0.0
    assert density.density_error_pct(0.49, 0.5) == pytest.approx(1.0)
    assert density.density_error_pct(0.5, 0.49) == pytest.approx(1.0)
    assert density.density_error_pct(-0.5, 0.5) == pytest.approx(100.0)

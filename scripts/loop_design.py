#!/usr/bin/env python3
# ==============================================================================
# loop_design.py : loop filter values and ideal-loop checks
# ==============================================================================

import argparse
import collections
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Loop coefficients and scaling
# ------------------------------------------------------------------------------

SLOT_S     = 3.125e-9
K0         = 0.360        # proportional step across Rz
K1         = 0.775        # single integration, per slot
K2         = 0.2165       # double integration, per slot squared
UNIT1_V    = 0.2          # integrator1 output, volts differential per unit slot
UNIT2_V    = 0.2          # comparator input, volts differential per unit
REF_SPAN_V = 0.25         # each reference from VCM
RIN        = 20e3
R2         = 20e3
RESONATOR_MHZ = 1.44      # the zero frequency an Rg would give

# Rd2 is held where the array's DAC2 switches stay under 1 % of it at
# ss_cold, and R2 follows from the coefficients.
RD2        = 70e3
CZ         = 15e-15

# Loop lags of the circuit, from integrator1_loop and integrator2_loop at tt
# with the extracted array as load (unity loop-gain frequency and margin).
LAGS = {"ota1_hz": 439.6e6, "ota1_pm": 62.8, "ota2_hz": 327.8e6, "ota2_pm": 62.5, "cz": CZ}

# Loop lags at each corner and crossing, from the same benches on commit
# 24ae00f (schematic OTAs, extracted array). The crossings keep their own
# passives, which these lags alone do not carry into the loop.
CORNER_LAGS = {
    "tt":              {"ota1_hz": 439.97e6, "ota1_pm": 62.75, "ota2_hz": 328.79e6, "ota2_pm": 62.95, "cz": CZ},
    "ss_cold":         {"ota1_hz": 436.74e6, "ota1_pm": 65.16, "ota2_hz": 310.47e6, "ota2_pm": 65.46, "cz": CZ},
    "ff_hot":          {"ota1_hz": 437.10e6, "ota1_pm": 62.16, "ota2_hz": 336.55e6, "ota2_pm": 60.09, "cz": CZ},
    "slow_cold":       {"ota1_hz": 430.40e6, "ota1_pm": 62.92, "ota2_hz": 311.72e6, "ota2_pm": 60.87, "cz": CZ},
    "fast_hot_low":    {"ota1_hz": 394.07e6, "ota1_pm": 62.23, "ota2_hz": 303.62e6, "ota2_pm": 59.04, "cz": CZ},
    "ss_rc_fast_cold": {"ota1_hz": 427.58e6, "ota1_pm": 60.53, "ota2_hz": 318.16e6, "ota2_pm": 55.86, "cz": CZ},
    "ss_rc_fast_hot":  {"ota1_hz": 336.56e6, "ota1_pm": 63.45, "ota2_hz": 262.74e6, "ota2_pm": 59.53, "cz": CZ},
    "ff_rc_slow_cold": {"ota1_hz": 615.28e6, "ota1_pm": 60.19, "ota2_hz": 434.22e6, "ota2_pm": 65.50, "cz": CZ},
    "ff_rc_slow_hot":  {"ota1_hz": 453.28e6, "ota1_pm": 66.68, "ota2_hz": 332.14e6, "ota2_pm": 70.04, "cz": CZ},
    "sf":              {"ota1_hz": 425.83e6, "ota1_pm": 63.22, "ota2_hz": 320.89e6, "ota2_pm": 63.57, "cz": CZ},
    "fs":              {"ota1_hz": 457.76e6, "ota1_pm": 62.23, "ota2_hz": 338.00e6, "ota2_pm": 62.32, "cz": CZ},
}
OTA2_SWEEP_HZ = (150e6, 200e6, 250e6, 300e6, 330e6, 400e6)

# Coefficients of the circuit, fitted by compensate() in two passes on the
# schematic array with Rc of OTA2 at 3 kohm (OTA2 at 292 MHz and 67 deg).
# With the extracted array and 6 kohm, compensate(LAGS) gives k0 = 0.602,
# 3 % below the circuit's, which is within the model's accuracy.
CIRCUIT_K  = (0.6209, 0.8224, 0.2178)


def values(k0=K0, k1=K1, k2=K2, rd2=None):
    """Resistors and capacitors of both integrators for k0, k1 and k2.

    With rd2 unset, R2 is fixed and Rd2 is the larger root. With rd2 given,
    R2 is the smaller root, which keeps the second summing node's impedance
    and so the second loop's bandwidth near that of the first design.
    """
    rd1 = RIN / 2.0
    c1 = 2.0 * (REF_SPAN_V / rd1) * SLOT_S / UNIT1_V
    gain1 = 2.0 * REF_SPAN_V / rd1 * SLOT_S / c1
    r2c2 = gain1 * SLOT_S / (k2 * UNIT2_V)
    rz_over_rd2 = k0 * UNIT2_V / (2.0 * REF_SPAN_V)
    if rd2 is None:
        # K1 * UNIT2 = 2 REF_SPAN Ts / (Rd2 C2) + UNIT1 Rz / R2, with Rz = ratio Rd2
        r2 = R2
        c2 = r2c2 / r2
        a = UNIT1_V * rz_over_rd2 / r2
        b = -k1 * UNIT2_V
        c = 2.0 * REF_SPAN_V * SLOT_S / c2
        rd2 = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    else:
        # the same with C2 = r2c2 / R2, a quadratic in R2
        a = 2.0 * REF_SPAN_V * SLOT_S / (rd2 * r2c2)
        b = -k1 * UNIT2_V
        c = gain1 * rz_over_rd2 * rd2
        r2 = (-b - math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
        c2 = r2c2 / r2
    return {"rin": RIN, "rd1": rd1, "c1": c1, "r2": r2, "c2": c2, "rd2": rd2,
            "rz": rz_over_rd2 * rd2}


def coefficients(parts):
    """K0, K1 and K2 that a set of parts gives, for a check of values()."""
    gain1 = 2.0 * (REF_SPAN_V / parts["rd1"]) * SLOT_S / parts["c1"]
    gain2 = SLOT_S / (parts["r2"] * parts["c2"])
    direct = 2.0 * REF_SPAN_V * SLOT_S / (parts["rd2"] * parts["c2"])
    k2 = gain1 * gain2 / UNIT2_V
    k1 = (direct + gain1 * parts["rz"] / parts["r2"]) / UNIT2_V
    k0 = 2.0 * REF_SPAN_V * parts["rz"] / parts["rd2"] / UNIT2_V
    return k0, k1, k2


# ------------------------------------------------------------------------------
# Loop in circuit form
# ------------------------------------------------------------------------------

def matrix_exp(matrix):
    """exp(matrix) by scaling and squaring of the Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def closed_loop(crossover_hz, margin_deg, dt):
    """Step matrices of T/(1 + T) for a loop gain T with one more pole.

    T = wc / s / (1 + s / w2), with w2 set by the phase margin. An active-RC
    integrator gives its ideal output times this factor.
    """
    wc = 2.0 * math.pi * crossover_hz
    w2 = wc / math.tan(math.radians(90.0 - margin_deg))
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = np.array([[0.0, 1.0], [-wc * w2, -w2]]) * dt
    augmented[:2, 2] = np.array([0.0, wc * w2]) * dt
    step = matrix_exp(augmented)
    return step[:2, :2], step[:2, 2]


LoopRun = collections.namedtuple("LoopRun", "bits samples low1 high1 peak2")


def run_loop(inputs, parts, lags=None, resonator=0.0, forced=None, steps=16):
    """Bits of the loop for one input value a slot.

    States are the differential volts on C1 and C2. The feedback of the
    decision made at n Ts flows from (n + 0.5) Ts to (n + 1.5) Ts. resonator
    is Rin / Rg, the share of the second output fed back to the first
    integrator's input. lags gives each OTA's loop crossover and margin and
    the lead capacitor across Rz, whose Rz Cz delays the proportional step.
    forced replaces the decisions, for pulse responses.
    """
    dt = SLOT_S / steps
    rin, rd1, c1 = parts["rin"], parts["rd1"], parts["c1"]
    r2, c2, rd2, rz = parts["r2"], parts["c2"], parts["rd2"], parts["rz"]
    if lags:
        step1 = closed_loop(lags["ota1_hz"], lags["ota1_pm"], dt)
        step2 = closed_loop(lags["ota2_hz"], lags["ota2_pm"], dt)
        lead = math.exp(-dt / (rz * lags["cz"]))
    lag1 = np.zeros(2)
    lag2 = np.zeros(2)
    state1 = state2 = step_z = 0.0
    output1 = output2 = 0.0
    previous = 1.0 if forced is None else forced[0]
    bits = np.zeros(len(inputs), dtype=int)
    samples = np.zeros(len(inputs))
    low1 = np.zeros(len(inputs))
    high1 = np.zeros(len(inputs))
    peak2 = 0.0
    for slot, value in enumerate(inputs):
        samples[slot] = output2
        if forced is None:
            decision = 1.0 if output2 > 0.0 else -1.0
        else:
            decision = forced[slot]
        bits[slot] = 1 if decision > 0 else 0
        low1[slot] = high1[slot] = output1
        for step in range(steps):
            feedback = decision if step >= steps // 2 else previous
            current1 = value / rin - feedback * 2 * REF_SPAN_V / rd1 - resonator * output2 / rin
            # each lag takes its input at mid-step, for second-order accuracy
            state1 += current1 * dt / c1
            if lags:
                lag1 = step1[0] @ lag1 + step1[1] * (state1 - 0.5 * current1 * dt / c1)
                output1 = lag1[0]
            else:
                output1 = state1
            current2 = output1 / r2 - feedback * 2 * REF_SPAN_V / rd2
            state2 += current2 * dt / c2
            if lags:
                step_old = step_z
                step_z = lead * step_z + (1.0 - lead) * current2 * rz
                lag2 = step2[0] @ lag2 + step2[1] * (state2 - 0.5 * current2 * dt / c2
                                                     + 0.5 * (step_old + step_z))
                output2 = lag2[0]
            else:
                output2 = state2 + current2 * rz
            low1[slot] = min(low1[slot], output1)
            high1[slot] = max(high1[slot], output1)
            peak2 = max(peak2, abs(output2))
        previous = decision
    return LoopRun(bits, samples, low1, high1, peak2)


def ideal_loop(inputs, parts, resonator=0.0, steps=16):
    """Bits and output peaks of the loop with ideal integrators."""
    run = run_loop(inputs, parts, resonator=resonator, steps=steps)
    return run.bits, max(-run.low1.min(), run.high1.max()), run.peak2


# ------------------------------------------------------------------------------
# Compensation of the loop lags
# ------------------------------------------------------------------------------

def target_response(count):
    """Comparator input, in units, at the n-th decision after one +1 pulse.

    The loop filter of the NTF is (K1 z^-1 + (K2 - K1) z^-2) / (1 - z^-1)^2,
    whose impulse response is K2 n + K1 - K2 for n >= 1.
    """
    index = np.arange(1, count + 1)
    return K2 * index + K1 - K2


def pulse_response(parts, lags=None, count=14, steps=64):
    """Comparator input, in units, after one +1 decision among -1 decisions."""
    slots = count + 4
    base = -np.ones(slots)
    pulse = base.copy()
    pulse[2] = 1.0
    with_pulse = run_loop(np.zeros(slots), parts, lags, forced=pulse, steps=steps).samples
    without = run_loop(np.zeros(slots), parts, lags, forced=base, steps=steps).samples
    # a +1 decision drives the comparator input negative
    return -(with_pulse - without)[3:3 + count] / 2.0 / UNIT2_V


def compensate(lags, rd2=RD2, count=14, passes=8):
    """k0, k1 and k2 whose lagged pulse response matches the NTF's.

    Gauss-Newton on the sampled pulse response, with the first three
    decisions weighted up, since they set the NTF's high-frequency gain.
    """
    target = target_response(count)
    weights = np.ones(count)
    weights[:3] = 4.0
    k = np.array([K0, K1, K2])
    for _ in range(passes):
        response = pulse_response(values(*k, rd2=rd2), lags, count)
        jacobian = np.zeros((count, 3))
        for index in range(3):
            moved = k.copy()
            moved[index] *= 1.01
            jacobian[:, index] = (pulse_response(values(*moved, rd2=rd2), lags, count)
                                  - response) * weights / (0.01 * k[index])
        k = k + np.linalg.lstsq(jacobian, -(response - target) * weights, rcond=None)[0]
    return tuple(float(value) for value in k)


def in_band_sqnr(bits, band_bins):
    """SQNR in dB of a bitstream with one coherent tone, Hann-windowed.

    Bits lie in [0, 1] and stand for 2 b - 1. The tone takes its bin and
    three on each side, and the noise is the rest of bins 1 to band_bins.
    """
    bits = np.asarray(bits, dtype=float)
    if (bits.ndim != 1 or bits.size < 8 * band_bins or not np.isfinite(bits).all()
            or bits.min() < 0.0 or bits.max() > 1.0):
        raise ValueError("a bitstream in [0, 1] longer than eight bands is needed")
    power = np.abs(np.fft.rfft((2.0 * bits - 1.0) * np.hanning(bits.size))) ** 2
    tone = int(np.argmax(power[4:band_bins + 1])) + 4
    signal = power[tone - 3:tone + 4].sum()
    noise = power[1:band_bins + 1].sum() - signal
    return 10.0 * math.log10(signal / noise)


def resonator_share(parts, zero_mhz=RESONATOR_MHZ):
    """Rin / Rg that puts the NTF zeros at zero_mhz."""
    gain1 = SLOT_S / (parts["rin"] * parts["c1"])
    gain2 = SLOT_S / (parts["r2"] * parts["c2"])
    omega = 2.0 * math.pi * zero_mhz * 1e6 * SLOT_S
    return omega * omega / (gain1 * gain2)


def dead_zone(parts, resonator, step=0.0002, count=8, slots=32768):
    """Largest DC input, in share of full scale, whose density stays at zero.

    A density counts as zero when the ones and zeros over the run differ by
    at most one bit, which a loop with infinite DC gain gives only for
    inputs below 2 / slots.
    """
    largest = 0.0
    for index in range(1, count + 1):
        level = index * step
        bits, _, _ = ideal_loop(np.full(slots, level), parts, resonator)
        if abs(2 * int(bits.sum()) - slots) <= 1:
            largest = level
    return largest


def window_error(boxcar, levels=97, slots=1500, settle=100, stride=5, stages=3):
    """Worst density error, in share of full scale, of a window of stages
    equal boxcars (sinc3 for three) on the ideal loop, over DC inputs from
    -0.6 to 0.6 and window positions."""
    import density

    if stages == 3:
        weights = density.sinc3_weights(boxcar)
    else:
        weights = np.ones(1)
        for _ in range(stages):
            weights = np.convolve(weights, np.ones(boxcar))
        weights = weights / weights.sum()
    parts = values()
    worst = 0.0
    for level in np.linspace(-0.6, 0.6, levels):
        bits, _, _ = ideal_loop(np.full(slots, level), parts)
        for start in range(settle, slots - weights.size, stride):
            value = float(np.dot(weights, 2.0 * bits[start:start + weights.size] - 1.0))
            worst = max(worst, abs(value - level))
    return worst


def guard_error(guards, levels=49, slots=400, steps=16):
    """Worst density error of the sinc3 window for each guard, on the
    circuit's loop with its lags.

    The loop starts from both integrators at zero, as it leaves reset, and
    the window opens from guard to guard + 7 slots after its first decision,
    since where the run places it within one round of the eight paths is not
    set. DC inputs run from -0.6 to 0.6 of full scale.
    """
    import density

    weights = density.sinc3_weights()
    for guard in guards:
        if guard + 7 + weights.size > slots:
            raise ValueError(f"a guard of {guard} slots leaves no room for the window")
    parts = values(*CIRCUIT_K, rd2=RD2)
    worst = dict.fromkeys(guards, 0.0)
    for level in np.linspace(-0.6, 0.6, levels):
        bits = run_loop(np.full(slots, level), parts, LAGS, steps=steps).bits
        signs = 2.0 * bits - 1.0
        for guard in guards:
            for start in range(guard, guard + 8):
                value = float(np.dot(weights, signs[start:start + weights.size]))
                worst[guard] = max(worst[guard], abs(value - level))
    return worst


def sine_figures(parts, lags, level_db=-6.0, count=16384, tone_bin=43):
    """In-band SQNR and SFDR of the lagged loop, as spectrum.py reads the model."""
    import spectrum

    sine = 10 ** (level_db / 20) * np.sin(2.0 * math.pi * tone_bin / count * np.arange(count))
    bits = run_loop(sine, parts, lags, steps=32).bits
    band = count // 128 / count / SLOT_S
    return (spectrum.sndr_db(bits, 1.0 / SLOT_S, band, tone_bin),
            spectrum.sfdr_dbc(bits, 1.0 / SLOT_S, band, tone_bin))


def patterns(parts, lags, levels=(-0.5, 0.0, 0.5), slots=600, settle=100, shown=48):
    """Bit pattern, longest run and first integrator span at each DC input."""
    rows = []
    for level in levels:
        run = run_loop(np.full(slots, level), parts, lags, steps=32)
        kept = run.bits[settle:]
        edges = np.flatnonzero(np.diff(kept)) + 1
        longest = int(np.diff(np.concatenate(([0], edges, [kept.size]))).max())
        span = run.high1[settle:].max() - run.low1[settle:].min()
        rows.append((level, "".join(map(str, kept[:shown])), longest, span))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dead-zone", action="store_true", help="run DC inputs near zero with and without Rg")
    parser.add_argument("--window", action="store_true", help="worst DC error of sinc3 density windows")
    parser.add_argument("--lags", action="store_true",
                        help="bit patterns and SQNR of the loop with the circuit's lags")
    parser.add_argument("--compensate", action="store_true",
                        help="fit the circuit coefficients to the measured lags")
    parser.add_argument("--corners", action="store_true",
                        help="coefficients and -6 dBFS figures at each corner's lags")
    options = parser.parse_args(argv[1:])

    parts = values()
    print("Loop filter values")
    for name, unit, scale in (("rin", "kohm", 1e-3), ("rd1", "kohm", 1e-3), ("c1", "fF", 1e15),
                              ("r2", "kohm", 1e-3), ("c2", "fF", 1e15), ("rd2", "kohm", 1e-3),
                              ("rz", "kohm", 1e-3)):
        print(f"  {name:4s} {parts[name] * scale:9.3f} {unit}")
    k0, k1, k2 = coefficients(parts)
    print(f"  check  k0 = {k0:.4f}  k1 = {k1:.4f}  k2 = {k2:.4f}")

    count = 16384
    tone = 2.0 * math.pi * 43 / count
    for level_db in (-6.0, -2.0):
        sine = 10 ** (level_db / 20) * np.sin(tone * np.arange(count))
        _, peak1, peak2 = ideal_loop(sine, parts)
        print(f"  {level_db:+.0f} dBFS sine: integrator1 peak {peak1:.3f} V, "
              f"comparator input peak {peak2:.3f} V differential")

    if options.dead_zone:
        share = resonator_share(parts)
        print(f"DC inputs near zero, Rin/Rg = {share:.3e}")
        print(f"  with Rg    zero density up to {dead_zone(parts, share) * 100:.3f} % of full scale")
        print(f"  without Rg zero density up to {dead_zone(parts, 0.0) * 100:.3f} % of full scale")
    if options.window:
        print("Worst DC error of a sinc3 window on the ideal loop")
        for boxcar in (16, 24, 32, 40, 48):
            print(f"  three {boxcar}-bit boxcars ({3 * boxcar - 2} bits): "
                  f"{window_error(boxcar) * 100:.3f} % of full scale")
        for boxcar in (40, 64):
            print(f"  two {boxcar}-bit boxcars ({2 * boxcar - 1} bits): "
                  f"{window_error(boxcar, stages=2) * 100:.3f} % of full scale")
        print("Worst DC error of the 70-bit window against the slots between the loop's")
        print("start from reset and the window, circuit coefficients with the lags")
        for guard, error in guard_error((0, 8, 16, 32, 64, 128, 256)).items():
            print(f"  {guard:3d} to {guard + 7:3d} slots: {error * 100:.3f} % of full scale")
    if options.compensate:
        k = compensate(LAGS)
        fitted = values(*k, rd2=RD2)
        print(f"Coefficients for the measured lags: k0 = {k[0]:.4f}  k1 = {k[1]:.4f}  k2 = {k[2]:.4f}")
        print(f"  r2 {fitted['r2'] * 1e-3:.3f} kohm  c2 {fitted['c2'] * 1e15:.2f} fF  "
              f"rd2 {fitted['rd2'] * 1e-3:.3f} kohm  rz {fitted['rz'] * 1e-3:.3f} kohm")
    if options.corners:
        circuit = values(*CIRCUIT_K, rd2=RD2)
        print("Coefficients fitted at each corner's lags, and SQNR and SFDR at -6 dBFS")
        print(f"  {'corner':16s} {'k0':>7s} {'k1':>7s} {'k2':>7s}   circuit coefficients   fitted coefficients")
        for corner, lags in CORNER_LAGS.items():
            k = compensate(lags)
            fixed = sine_figures(circuit, lags)
            fitted = sine_figures(values(*k, rd2=RD2), lags)
            print(f"  {corner:16s} {k[0]:7.4f} {k[1]:7.4f} {k[2]:7.4f}   "
                  f"{fixed[0]:5.1f} dB {fixed[1]:5.1f} dBc    {fitted[0]:5.1f} dB {fitted[1]:5.1f} dBc")
        print("OTA2 crossover at the ss_cold lags, circuit coefficients")
        for crossover in OTA2_SWEEP_HZ:
            lags = dict(CORNER_LAGS["ss_cold"], ota2_hz=crossover)
            sqnr, sfdr = sine_figures(circuit, lags)
            print(f"  {crossover * 1e-6:5.0f} MHz  {sqnr:5.1f} dB {sfdr:5.1f} dBc")
    if options.lags:
        circuit = values(*CIRCUIT_K, rd2=RD2)
        cases = (("ideal loop", parts, None), ("lags, first coefficients", parts, LAGS),
                 ("lags, circuit coefficients", circuit, LAGS))
        target = target_response(4)
        print("Pulse response at the first four decisions, units")
        print(f"  {'NTF':28s}" + " ".join(f"{value:7.4f}" for value in target))
        for label, case, lags in cases:
            response = pulse_response(case, lags, 4)
            print(f"  {label:28s}" + " ".join(f"{value:7.4f}" for value in response))
        print("DC inputs: first 48 bits after 100 slots, longest run, integrator1 span")
        for label, case, lags in cases:
            for level, pattern, longest, span in patterns(case, lags):
                print(f"  {label:28s} {level:+.1f}  {pattern}  {longest}  {span:.3f} V")
        print(f"SQNR at -6 dBFS, {count} slots, 2.5 MHz band")
        sine = 0.5 * np.sin(tone * np.arange(count))
        for label, case, lags in cases:
            run = run_loop(sine, case, lags, steps=32)
            print(f"  {label:28s} {in_band_sqnr(run.bits, count // 128):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

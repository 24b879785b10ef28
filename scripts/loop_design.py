#!/usr/bin/env python3
# ==============================================================================
# loop_design.py : loop filter values and ideal-loop checks
# ==============================================================================

import argparse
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


def values():
    """Resistors and capacitors of both integrators from K0, K1 and K2."""
    rd1 = RIN / 2.0
    c1 = 2.0 * (REF_SPAN_V / rd1) * SLOT_S / UNIT1_V
    gain2 = K2 * UNIT2_V / UNIT1_V
    c2 = SLOT_S / (gain2 * R2)
    rz_over_rd2 = K0 * UNIT2_V / (2.0 * REF_SPAN_V)
    # K1 * UNIT2 = 2 REF_SPAN Ts / (Rd2 C2) + UNIT1 Rz / R2, with Rz = ratio Rd2
    a = UNIT1_V * rz_over_rd2 / R2
    b = -K1 * UNIT2_V
    c = 2.0 * REF_SPAN_V * SLOT_S / c2
    rd2 = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    rz = rz_over_rd2 * rd2
    return {"rin": RIN, "rd1": rd1, "c1": c1, "r2": R2, "c2": c2, "rd2": rd2, "rz": rz}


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
# Ideal loop in circuit form
# ------------------------------------------------------------------------------

def ideal_loop(inputs, parts, resonator=0.0, steps=16):
    """Bits of the ideal loop for one input value a slot.

    States are the differential volts on C1 and C2. The feedback of the
    decision made at n Ts flows from (n + 0.5) Ts to (n + 1.5) Ts.
    resonator is Rin / Rg, the share of the second output fed back to the
    first integrator's input.
    """
    dt = SLOT_S / steps
    rin, rd1, c1 = parts["rin"], parts["rd1"], parts["c1"]
    r2, c2, rd2, rz = parts["r2"], parts["c2"], parts["rd2"], parts["rz"]
    state1 = state2 = 0.0
    feedback = 1.0
    bits = np.zeros(len(inputs), dtype=int)
    peak1 = peak2 = 0.0
    for slot, value in enumerate(inputs):
        output2 = state2 + state1 * rz / r2 - feedback * 2 * REF_SPAN_V * rz / rd2
        decision = 1.0 if output2 > 0.0 else -1.0
        bits[slot] = 1 if decision > 0 else 0
        for step in range(steps):
            if step == steps // 2:
                feedback = decision
            output2 = state2 + state1 * rz / r2 - feedback * 2 * REF_SPAN_V * rz / rd2
            current1 = value / rin - feedback * 2 * REF_SPAN_V / rd1 - resonator * output2 / rin
            state1 += current1 * dt / c1
            state2 += (state1 / r2 - feedback * 2 * REF_SPAN_V / rd2) * dt / c2
            peak2 = max(peak2, abs(output2))
        peak1 = max(peak1, abs(state1))
    return bits, peak1, peak2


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


def window_error(boxcar, levels=25, slots=1200, settle=100, stride=37):
    """Worst density error, in share of full scale, of a sinc3 window of three
    boxcars on the ideal loop, over DC inputs from -0.6 to 0.6 and window
    positions."""
    import density

    weights = density.sinc3_weights(boxcar)
    parts = values()
    worst = 0.0
    for level in np.linspace(-0.6, 0.6, levels):
        bits, _, _ = ideal_loop(np.full(slots, level), parts)
        for start in range(settle, slots - weights.size, stride):
            value = float(np.dot(weights, 2.0 * bits[start:start + weights.size] - 1.0))
            worst = max(worst, abs(value - level))
    return worst


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dead-zone", action="store_true", help="run DC inputs near zero with and without Rg")
    parser.add_argument("--window", action="store_true", help="worst DC error of sinc3 density windows")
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
        for boxcar in (16, 24, 32, 48):
            print(f"  three {boxcar}-bit boxcars ({3 * boxcar - 2} bits): "
                  f"{window_error(boxcar) * 100:.3f} % of full scale")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

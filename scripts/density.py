#!/usr/bin/env python3
# ==============================================================================
# density.py : bitstream density, start-up and power of a modulator run
# ==============================================================================
"""Figures of one modulator run.

The run folder holds modulator.txt, written by the deck with wr_singlescale
and wr_vecnames, and modulator_info.txt with the DC input, VCM and the time at
which the supply edge ends.
"""

import os
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

PATHS           = 8
SLOT_S          = 3.125e-9
BOXCAR_BITS     = 24
CM_TOLERANCE_V  = 0.030
MAX_RUN_BITS    = 16
MIN_CLOCK_SLOTS = 2.25

# The window opens with the first decision after the start-up figure, with no
# guard. The loop leaves reset with both integrators at zero, and on the lagged
# loop the window reads DC as well from its first decisions as 256 slots later
# (scripts/loop_design.py --window), so a guard would only lengthen the run.

# Pins whose power is printed beside the supply's. The input's is the signal
# source's and stays out of the total.
POWER_PINS = ("vrefp", "vrefn", "vcm", "ibias", "input")


class RunError(Exception):
    """A run whose data cannot give a figure."""


# ------------------------------------------------------------------------------
# Decimation window
# ------------------------------------------------------------------------------

def sinc3_weights(boxcar=BOXCAR_BITS):
    box = np.ones(boxcar)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def last_saturated_bit(bits, max_run=MAX_RUN_BITS):
    """Index just past the last run of more than max_run equal bits, or 0."""
    end = 0
    run = 1
    for index in range(1, len(bits)):
        run = run + 1 if bits[index] == bits[index - 1] else 1
        if run > max_run:
            end = index + 1
    return end


def density(bits, first=0, boxcar=BOXCAR_BITS, max_run=MAX_RUN_BITS):
    """Sinc3-weighted density d = 2 p - 1 of the bits from index first on.

    The window also starts after the last saturated run, so that an
    integrator still leaving its rail is not counted.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise RunError("no bits")
    if not np.isin(bits, (0, 1)).all():
        raise RunError("bits other than 0 and 1")
    weights = sinc3_weights(boxcar)
    start = max(int(first), last_saturated_bit(bits, max_run))
    stop = start + weights.size
    if stop > bits.size:
        raise RunError(f"window of {weights.size} bits from bit {start} "
                       f"does not fit in {bits.size} bits")
    window = bits[start:stop]
    value = float(np.dot(weights, 2.0 * window - 1.0))
    return value, int(window.sum()), start


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    w0, w1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def bitstream(time, clocks, outputs, vdd):
    """Serial bits y[8k+n], each read from path n at the falling edge of ck_n.

    The SR latch of path n holds its decision from shortly after the rising
    edge of ck_n until the next one, so its reset edge is a safe strobe. A
    clock pulse shorter than MIN_CLOCK_SLOTS is the cut first pulse after
    the enable rises and is skipped. Returns the bits in time order, the
    time of each decision and the strobe of each.
    """
    if len(clocks) != PATHS or len(outputs) != PATHS:
        raise RunError("eight clocks and eight outputs are needed")
    level = 0.5 * vdd
    events = []
    for path in range(PATHS):
        rises = crossings(time, clocks[path], level, rising=True)
        falls = crossings(time, clocks[path], level, rising=False)
        for rise in rises:
            later = falls[falls > rise]
            if later.size == 0:
                continue
            strobe = later[0]
            if strobe - rise < MIN_CLOCK_SLOTS * SLOT_S:
                continue
            value = np.interp(strobe, time, outputs[path])
            events.append((rise, path, 1 if value > level else 0, strobe))
    if not events:
        raise RunError("no comparator clock edges")
    events.sort()
    spacing = np.diff([event[0] for event in events])
    if spacing.size and (spacing.min() < 0.5 * SLOT_S or spacing.max() > 1.5 * SLOT_S):
        raise RunError("decisions are not one slot apart: "
                       f"{spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns")
    bits = np.array([event[2] for event in events])
    decided = np.array([event[0] for event in events])
    strobes = np.array([event[3] for event in events])
    return bits, decided, strobes


def enable_time(time, enable, vdd):
    """Time at which the enable rises through half the supply, once."""
    rises = crossings(time, enable, 0.5 * vdd, rising=True)
    falls = crossings(time, enable, 0.5 * vdd, rising=False)
    if rises.size != 1 or falls.size != 0:
        raise RunError(f"the enable rises {rises.size} times and falls {falls.size} times")
    return float(rises[0])


def slot_average(time, wave, span=SLOT_S):
    """Mean of wave over the preceding span, from time[0] + span on."""
    wave = np.asarray(wave, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    later = time >= time[0] + span
    earlier = np.interp(time[later] - span, time, integral)
    return time[later], (integral[later] - earlier) / span


def startup_time(time, common_modes, vcm, ramp_end, loop_start=None,
                 tolerance=CM_TOLERANCE_V):
    """Time from ramp_end until every common mode stays within tolerance of vcm.

    The figure never ends before loop_start, the end of the first full
    comparator clock after the enable, so the loop's own start is timed.
    Each common mode is averaged over one slot first. The comparators kick
    both second-integrator outputs by about 15 mV for under 0.2 ns at every
    clock edge, which is the sampling disturbance of the loop and not the
    settling of the common-mode feedback.
    """
    last = ramp_end if loop_start is None else max(ramp_end, loop_start)
    for wave in common_modes:
        times, mean = slot_average(time, wave)
        outside = np.nonzero(np.abs(mean - vcm) > tolerance)[0]
        if outside.size == 0:
            continue
        if outside[-1] == len(times) - 1:
            raise RunError("a common mode is still outside the band at the end of the run")
        last = max(last, times[outside[-1] + 1])
    return last - ramp_end


def mean_power(time, energy, start, stop):
    """Mean power from the running supply energy between two times."""
    if not stop > start:
        raise RunError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise RunError("power window outside the run")
    return (np.interp(stop, time, energy) - np.interp(start, time, energy)) / (stop - start)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file with one scale column and a header line."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RunError(f"{path}: {error}") from None
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise RunError(f"{path}: header of {len(header)} names does not match the data")
    if not np.isfinite(data).all():
        raise RunError(f"{path}: values that are not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_info(path):
    """name = value pairs written by the deck."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    info = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise RunError(f"{path}: unparsed line {line.strip()!r}")
            try:
                info[name.strip()] = float(value)
            except ValueError:
                raise RunError(f"{path}: unparsed value {line.strip()!r}") from None
    for name in ("xin", "vcm", "vdd", "ramp_end"):
        if name not in info:
            raise RunError(f"{path}: no {name}")
    return info


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise RunError(f"no column {name}")


def read_run(folder):
    """Info, table, time axis, bits, decision and strobe times of one run folder."""
    info = read_info(os.path.join(folder, "modulator_info.txt"))
    table = read_table(os.path.join(folder, "modulator.txt"))
    time = column(table, "time")
    clocks = [column(table, f"ck{path}") for path in range(PATHS)]
    outputs = [column(table, f"y{path}") for path in range(PATHS)]
    bits, decided, strobes = bitstream(time, clocks, outputs, info["vdd"])
    return info, table, time, bits, decided, strobes


def density_error_pct(density, xin):
    """|d - x| in percent of full scale, rounded to 1e-9 so that an exact
    match prints 0 and not a rounding residue such as 1.3e-16."""
    return round(abs(density - xin) * 100.0, 9)


def figures(folder):
    info, table, time, bits, decided, strobes = read_run(folder)
    common_modes = [0.5 * (column(table, "out1p") + column(table, "out1n")),
                    0.5 * (column(table, "out2p") + column(table, "out2n"))]

    enable = enable_time(time, column(table, "en"), info["vdd"])
    if decided[0] < enable:
        raise RunError("a comparator decided before the enable rose")
    startup = startup_time(time, common_modes, info["vcm"], info["ramp_end"], strobes[0])

    # density window
    first = int(np.searchsorted(decided, info["ramp_end"] + startup))
    value, ones, start = density(bits, first)
    window = sinc3_weights().size
    stop = decided[start + window - 1] + SLOT_S

    # power of each pin over the window
    powers = {pin: mean_power(time, column(table, f"energy_{pin}"), decided[start], stop)
              for pin in POWER_PINS}
    supply = mean_power(time, column(table, "energy"), decided[start], stop)
    total = supply + sum(powers[pin] for pin in POWER_PINS if pin != "input")

    # integrator state as the loop starts
    held = {}
    for stage in ("1", "2"):
        plus = np.interp(enable, time, column(table, f"out{stage}p"))
        minus = np.interp(enable, time, column(table, f"out{stage}n"))
        held[f"out{stage}_enable_v"] = plus - minus
        held[f"out{stage}_cm_enable_mv"] = (0.5 * (plus + minus) - info["vcm"]) * 1e3

    result = {
        "density": value,
        "ones": ones,
        "window_bits": window,
        "window_start_us": decided[start] * 1e6,
        "density_error_pct": density_error_pct(value, info["xin"]),
        "enable_us": enable * 1e6,
        "loop_start_us": strobes[0] * 1e6,
        "startup_us": startup * 1e6,
        "power_mw": supply * 1e3,
    }
    result.update(held)
    for pin in POWER_PINS:
        result[f"power_{pin}_mw"] = powers[pin] * 1e3
    result["power_total_mw"] = total * 1e3
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except RunError as error:
        print(f"density.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ==============================================================================
# model_run.py : block benches, then the real-number model
# ==============================================================================
"""Command benches of the real-number model.

Each bench simulates the blocks that set the model's parameters through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner and sample it runs at,
then runs the model executable on those parameters and prints its figures.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXECUTABLE = os.path.join(ROOT, "build", "model", "verilator", "Vkpath_modulator_tb")
OSDI_DIR   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice", "osdi")

SLOT_S     = 3.125e-9
FS         = 1.0 / SLOT_S
BAND       = 2.5e6
PATHS      = 8
FIRST_NOISE_HZ = 2.5e6 / 10 ** 2.4    # the noise sweep's first point, 24 points below the band edge
BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15

# flicker sections of the model's noise, as in model/kpath_modulator.sv
NOISE_SECTIONS   = 10
NOISE_POLE_LOW   = 10 ** 2.5       # Hz, a quarter of the 2^18-bit record's bin
NOISE_POLE_RATIO = 10 ** 0.5
NOISE_FIT_LIMIT  = 0.10            # largest deviation of the fit from .noise

# integrator2's lead capacitor against C2, 15.01 fF and 491.05 fF drawn
CZ_OVER_C2 = 15.01 / 491.05

# sweep of the model bench
SWEEP_DBFS    = (-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -12.0, -9.0, -6.0, -4.0, -3.0, -2.0)
# 2^18 bits hold the SNDR of one level within 0.1 dB over seeds 1 to 3 at tt,
# where 2^16 bits spread it over 1 dB at -6 dBFS.
SWEEP_BITS    = 1 << 18
SETTLE_BITS   = 1024
TONE_HZ       = 600e3
JITTER_S      = 1e-12

# dead zone: ramp and its step limit
RAMP_SPAN     = 1e-2        # full scale, from -RAMP_SPAN/2 to +RAMP_SPAN/2
RAMP_BITS     = 1 << 18
RAMP_BLOCK    = 16384       # bits a density point, 2/16384 = 0.012 %FS apart

# idle tones
IDLE_LEVELS   = (0.0, 1e-4, 1e-3, 5e-3)
IDLE_BITS     = 1 << 16

# ideal run
IDEAL_BITS    = 1 << 14
IDEAL_BIN     = 43


class BenchError(Exception):
    """A block run or model run that cannot give a figure."""


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def parse_figures(text):
    """name = number lines of a run log; a repeated name keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def extracted(netlist_path):
    """True when the array in the netlist is an extraction with flat net names."""
    with open(netlist_path) as handle:
        return "xunit0_outp" in handle.read()


def rename_inner_nets(text):
    """Inner array nets as the extraction names them (xa.xunit0_xswitch_up)."""
    text = re.sub(r"\b(x\w+)\.xunit(\d)\.xswitch\.(\w+)", r"\1.xunit\2_xswitch_\3", text)
    return re.sub(r"\b(x\w+)\.xunit(\d)\.(\w+)", r"\1.xunit\2_\3", text)


def make_deck(source, header, netlist, flat=False, edits=()):
    """A deck of the project's benches/ with the run's models and cells.

    edits are (old, new) pairs, each of which must be found.
    """
    path = os.path.join(ROOT, "benches", source)
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for old, new in edits:
        if old not in body:
            raise BenchError(f"{source}: {old!r} not found")
        body = body.replace(old, new)
    if flat:
        body = rename_inner_nets(body)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


class Runner:
    """Runs the decks of one bench one after another, keeping each deck's CPU time.

    signoff counts a command bench as one core, so no two ngspice of one
    bench run at once. Each ngspice runs on one thread; its CPU time comes
    from its own wait4.
    """

    def __init__(self, folder, header, netlist):
        self.folder = os.path.abspath(folder)
        self.header = header
        self.netlist = netlist
        self.flat = extracted(netlist)
        self.cpu = {}

    def run(self, name, source, edits=(), needed=()):
        if name in self.cpu:
            raise BenchError(f"{name}: run twice")
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            for osdi in sorted(os.listdir(OSDI_DIR)):
                if osdi.endswith(".osdi"):
                    handle.write(f"osdi {os.path.join(OSDI_DIR, osdi)}\n")
            handle.write("set num_threads=1\n")
        deck = make_deck(source, self.header, self.netlist, self.flat, edits)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        with open(os.path.join(folder, "deck.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)

        # A bench stopped while waiting (a time-out, a signal) leaves no ngspice behind.
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime

        with open(os.path.join(folder, "deck.log")) as handle:
            text = handle.read()
        if process.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {process.returncode} (see {folder}/deck.log)")
        figures = parse_figures(text)
        missing = [item for item in needed if not math.isfinite(figures.get(item, math.nan))]
        if missing:
            raise BenchError(f"{name}: no figure {', '.join(missing)} (see {folder}/deck.log)")
        return figures


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def nominal_header(header):
    """The header with the kit's mismatch sections swapped for the plain ones."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", header, flags=re.MULTILINE)


def integrator_parameters(runner):
    """Gains, DC gains, bandwidths and the Rz step of both integrators."""
    first = runner.run("integrator1", "model_integrator1.sp",
                       needed=("forward_slope_v_per_us", "feedback_slope_v_per_us"))
    second = runner.run("integrator2", "model_integrator2.sp",
                        needed=("forward_slope_v_per_us", "feedback_slope_v_per_us",
                                "r2_ohm", "rz_ohm", "rd2_ohm"))
    loops = {}
    for stage in ("1", "2"):
        loops[stage] = runner.run(*loop_deck(stage))
    return derive_integrators(first, second, loops["1"], loops["2"])


def loop_deck(stage):
    """Name, source, edits and needed figures of a loop deck, differential loop only.

    The operating points of the two differential sweeps take most of the
    deck's time. At ss_cold Sparse 1.3 finds them by gmin stepping in a ninth
    of the iterations that KLU takes on the second loop, where KLU drops to a
    transient operating point on the first. At tt and ff_hot both solvers
    give the same crossovers and gains in about the same time.
    """
    edits = [("ac dec 20 1k 20g", "ac dec 8 1k 20g"),
             ("let common_mode = 1", "let common_mode = 0"),
             (".options klu", "* Sparse 1.3")]
    return (f"integrator{stage}_loop", f"integrator{stage}_loop.sp", edits,
            ("crossover_mhz", "dc_gain_db"))


def derive_integrators(first, second, loop1, loop2):
    """Model parameters from the integrator figures.

    The first bench drives 1.0 V differential, the second 0.2 V, and both
    DACs full scale. C2 follows from the forward slope and R2, and Rz C2
    from that.
    """
    g2_forward = abs(second["forward_slope_v_per_us"]) * 1e6 / 0.2
    c2 = 1.0 / (g2_forward * second["r2_ohm"])
    return {
        "g1_forward": abs(first["forward_slope_v_per_us"]) * 1e6,
        "g1_feedback": abs(first["feedback_slope_v_per_us"]) * 1e6,
        "leak_ratio1": 2.0,
        "gain1": 10 ** (loop1["dc_gain_db"] / 20.0),
        "fc1": loop1["crossover_mhz"] * 1e6,
        "g2_forward": g2_forward,
        "g2_feedback": abs(second["feedback_slope_v_per_us"]) * 1e6,
        "leak_ratio2": second["r2_ohm"] / second["rd2_ohm"],
        "gain2": 10 ** (loop2["dc_gain_db"] / 20.0),
        "fc2": loop2["crossover_mhz"] * 1e6,
        "tz": second["rz_ohm"] * c2,
        "tlead": second["rz_ohm"] * c2 * CZ_OVER_C2,
    }


# tau is the chord of the log law from 1 to 10 mV. The least-squares fit over
# 1, 2, 4 and 10 mV gave the same tau within 0.03 % at ss_cold and took nine
# frames of the comparator deck instead of five.
DECISION_LEVELS_MV = (1, 10)
GATES              = ("up", "dn")
FRAMES             = 1 + 2 * len(DECISION_LEVELS_MV)


def offset_sources(offsets):
    """Edits of model_comparator.sp that add each path's offset in its slot.

    Path n of frame f is clocked at 1 ns + (8 f + n) Ts, and its input steps
    1.1 ns before that, over 0.2 ns, after path n - 1 has decided.
    """
    edits = []
    for side, sign in (("p", 0.5), ("n", -0.5)):
        points = [f"0 {sign * offsets[0]:.6g}"]
        for slot in range(1, FRAMES * PATHS):
            step = 1e-9 + slot * SLOT_S - 1.1e-9
            points.append(f"{step:.6g} {sign * offsets[(slot - 1) % PATHS]:.6g}")
            points.append(f"{step + 0.2e-9:.6g} {sign * offsets[slot % PATHS]:.6g}")
        old = f"voff{side}    in{side}o   in{side}s   dc 0"
        edits.append((old, old.replace("dc 0", f"pwl({' '.join(points)})")))
    return edits


def comparator_parameters(runner, offsets=None):
    """Clock edge to TG gates of every path and sign, and the regeneration law.

    offsets, in volts by path, are added to each path's input in its own slot,
    so that every path sees 1 to 10 mV of overdrive in a mismatch sample.
    """
    figures = runner.run(*comparator_deck(offsets))
    return derive_comparator(figures)


def comparator_deck(offsets=None):
    """Name, source, edits and needed figures of the comparator deck."""
    edits = offset_sources(offsets) if offsets is not None else []
    names = [f"{gate}{path}_{level}mv_ps" for level in DECISION_LEVELS_MV for gate in GATES
             for path in range(PATHS)] + ["decision_errors"]
    return "comparator", "model_comparator.sp", edits, names


def fit_regeneration(times):
    """Common tau of the law t = t(1 mV) + tau ln(1 mV/|v|), least squares.

    times maps each path and sign to its TG edge times, in seconds, at the
    inputs of DECISION_LEVELS_MV; each set keeps its own t(1 mV).
    """
    x = np.log(1.0 / np.array(DECISION_LEVELS_MV, dtype=float))
    numerator = denominator = 0.0
    for name, values in times.items():
        values = np.asarray(values, dtype=float)
        if values.size != x.size or not np.isfinite(values).all():
            raise BenchError(f"comparator: {name} has no time at every input")
        if not np.all(np.diff(values) < 0.0):
            raise BenchError(f"comparator: {name} does not decide faster on larger inputs "
                             f"({', '.join(f'{value * 1e12:.1f}' for value in values)} ps)")
        numerator += float(np.sum((x - x.mean()) * (values - values.mean())))
        denominator += float(np.sum((x - x.mean()) ** 2))
    tau = numerator / denominator if denominator > 0.0 else math.nan
    if not tau > 0.0:
        raise BenchError(f"comparator: regeneration time constant {tau:.3g} s is not positive")
    return tau


def derive_comparator(figures):
    if figures.get("decision_errors") != 0.0:
        raise BenchError(f"comparator: {figures.get('decision_errors')} wrong or lost decisions")
    times = {}
    for gate in GATES:
        for path in range(PATHS):
            times[f"{gate}{path}"] = [figures.get(f"{gate}{path}_{level}mv_ps", math.nan) * 1e-12
                                      for level in DECISION_LEVELS_MV]
    parameters = {"tau": fit_regeneration(times)}
    for gate in GATES:
        for path in range(PATHS):
            parameters[f"decide_{gate}{path}"] = times[f"{gate}{path}"][0]
    return parameters


NOISE_FIGURES = ("noise_points", "rin_p_ohm", "rin_n_ohm", "rd1_p_ohm", "rd1_n_ohm")


def noise_parameters(runner):
    """Input-referred noise of the first integrator: band average, fit and floor.

    The band average may not fall below the thermal noise of Rin and Rd1,
    which an open DAC node or a noiseless resistor would bring about.
    """
    figures = runner.run(*noise_deck())
    folder = os.path.join(runner.folder, "noise")
    with open(os.path.join(folder, "deck.log")) as handle:
        temperature = analysis_temperature(handle.read())
    path = os.path.join(folder, "input_noise.txt")
    frequency, psd = read_noise_spectrum(path)
    average = band_average(frequency, psd)
    floor = thermal_floor(figures, temperature)
    if not average >= floor:
        raise BenchError(f"noise: band average {average:.3g} V2/Hz below the thermal floor "
                         f"{floor:.3g} V2/Hz of Rin and Rd1 at {temperature:g} C")
    noise = {"noise_psd": average, "noise_floor_psd": floor,
             "noise_10khz_psd": density_at(frequency, psd, 1e4),
             "noise_temperature_c": temperature}
    noise.update(fit_noise(frequency, psd, average))
    return noise, figures


TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def noise_deck():
    """Name, source, edits and needed figures of the noise deck."""
    return "noise", "model_noise.sp", [], NOISE_FIGURES


def analysis_temperature(log):
    """The one temperature, in C, at which ngspice ran every analysis of a log."""
    values = {float(value) for value in TEMPERATURE.findall(log)}
    if len(values) != 1:
        raise BenchError(f"noise: {len(values)} analysis temperatures in the log, not one")
    return values.pop()


def thermal_floor(figures, temperature):
    """Thermal noise of Rin and Rd1 at the input, V2/Hz differential.

    Each side gives 4kT (Rin + Rin^2/Rd1), because Rd1's noise reaches the
    input through the gain Rin/Rd1. With Rin = 2 Rd1 both sides give
    24 kT Rin.
    """
    kt = BOLTZMANN * (temperature + KELVIN)
    floor = 0.0
    for side in ("p", "n"):
        rin, rd1 = figures[f"rin_{side}_ohm"], figures[f"rd1_{side}_ohm"]
        if not (rin > 0.0 and rd1 > 0.0):
            raise BenchError(f"noise: Rin {rin:g} and Rd1 {rd1:g} ohm on side {side}")
        floor += 4.0 * kt * (rin + rin * rin / rd1)
    return floor


def read_noise_spectrum(path, first=FIRST_NOISE_HZ, last=BAND):
    """Frequencies and power densities of a wrdata file of V/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.isfinite(data).all():
        raise BenchError(f"{path}: no noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] > first * 1.001 or frequency[-1] < last * 0.999:
        raise BenchError(f"{path}: the spectrum does not span {first:.4g} to {last:.4g} Hz")
    inside = (frequency >= first * 0.999) & (frequency <= last * 1.001)
    return frequency[inside], density[inside] ** 2


def band_average(frequency, psd):
    """Mean power density over the span of a spectrum."""
    power = np.trapezoid(psd, frequency)
    return float(power / (frequency[-1] - frequency[0]))


def band_noise(path, first=FIRST_NOISE_HZ, last=BAND):
    """Mean power density from first to last of a wrdata file of V/sqrt(Hz)."""
    return band_average(*read_noise_spectrum(path, first, last))


def density_at(frequency, psd, target):
    """Power density at target, interpolated on logarithmic scales."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"noise: {target:g} Hz outside the spectrum")
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(psd))))


def fit_noise(frequency, psd, average, first=FIRST_NOISE_HZ, last=BAND):
    """S(f) = white + K/f with the band average of the spectrum.

    K minimises the relative error at the spectrum's points, and the white
    part takes the rest of the average. flicker is K/f's share of the band
    average, which the model takes with noise_psd.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 3 or not average > 0.0 or not (psd > 0.0).all():
        raise BenchError("noise: no spectrum to fit")
    mean_inverse = math.log(last / first) / (last - first)
    offset = average / psd - 1.0
    slope = (1.0 / frequency - mean_inverse) / psd
    k = float(np.clip(-np.sum(offset * slope) / np.sum(slope * slope), 0.0, average / mean_inverse))
    white = average - k * mean_inverse
    error = float(np.max(np.abs((white + k / frequency) / psd - 1.0)))
    if error > NOISE_FIT_LIMIT:
        raise BenchError(f"noise: white + K/f misses the spectrum by {100.0 * error:.1f} %")
    return {"noise_flicker": k * mean_inverse / average, "noise_white_psd": white,
            "noise_flicker_k": k, "noise_corner_hz": k / white if white > 0.0 else math.inf,
            "noise_fit_error_pct": 100.0 * error}


def noise_sections(noise_psd, flicker, first=FIRST_NOISE_HZ, last=BAND):
    """White density, poles and variances of the model's noise sections.

    Sections of equal variance K ln(r), one every ratio r of frequency, sum
    to K/f between their poles. The lowest takes the variance of the
    sections below it, and the white part the density of those above.
    """
    k = noise_psd * flicker * (last - first) / math.log(last / first)
    ratio = NOISE_POLE_RATIO
    poles = NOISE_POLE_LOW * ratio ** np.arange(NOISE_SECTIONS)
    variances = np.full(NOISE_SECTIONS, k * math.log(ratio))
    variances[0] *= ratio / (ratio - 1.0)
    above = 2.0 * math.log(ratio) / math.pi * k / (poles[-1] * (ratio - 1.0))
    return noise_psd * (1.0 - flicker) + above, poles, variances


def model_noise_psd(frequency, noise_psd, flicker):
    """One-sided density of the model's noise sequence.

    The white part is drawn every Ts/16 step and each section every slot,
    both held over their interval.
    """
    frequency = np.asarray(frequency, dtype=float)
    white, poles, variances = noise_sections(noise_psd, flicker)
    step = SLOT_S / 16.0
    psd = white * np.sinc(frequency * step) ** 2
    angle = 2.0 * math.pi * frequency * SLOT_S
    for pole, variance in zip(poles, variances):
        rho = math.exp(-2.0 * math.pi * pole * SLOT_S)
        psd = psd + (2.0 * SLOT_S * variance * (1.0 - rho * rho)
                     / (1.0 - 2.0 * rho * np.cos(angle) + rho * rho)
                     * np.sinc(frequency * SLOT_S) ** 2)
    return psd


def offset_parameters(runner):
    figures = runner.run(*offset_deck())
    return {f"offset{path}": figures[f"offset{path}_mv"] * 1e-3 for path in range(PATHS)}


def offset_deck():
    """Name, source, edits and needed figures of the offset deck."""
    return "offsets", "array_offset.sp", [], [f"offset{path}_mv" for path in range(PATHS)]


def window_parameters(runner, parameters):
    """Window-driven opening and closing of the TG gates of each path and sign.

    The model samples every path on the ideal grid. A path's clock line that
    runs early or late moves its sampling instant, which the loop shapes and
    the model leaves out, and moves its decision with it, which the model
    keeps: each decision time from the comparator deck, where every clock is
    ideal, is moved by that path's clock offset from the window deck.
    """
    figures = runner.run(*window_deck())
    parameters.update(derive_windows(figures))
    for name, offset in clock_offsets(figures).items():
        if f"decide_{name}" not in parameters:
            raise BenchError(f"windows: no decision time decide_{name} to refer to the grid")
        parameters[f"decide_{name}"] += offset


def window_deck():
    """Name, source, edits and needed figures of the window deck."""
    return "windows", "window_mismatch.sp", [], ["lost_edges"] + [
        f"{gate}{path}_{edge}_ps" for gate in GATES for path in range(PATHS)
        for edge in ("open", "close", "clock")]


def clock_offsets(figures):
    """Each path's clock edge against the mean of the eight, in seconds, by gate."""
    offsets = {}
    for gate in GATES:
        for path in range(PATHS):
            value = figures.get(f"{gate}{path}_clock_ps", math.nan)
            if not abs(value) < 100.0:
                raise BenchError(f"windows: {gate}{path} clock offset {value} ps")
            offsets[f"{gate}{path}"] = value * 1e-12
    return offsets


def derive_windows(figures):
    """Opening and closing on the common grid: from each path's clock edge,
    the common delay kept, plus that clock's offset from the mean of the eight."""
    if figures.get("lost_edges") != 0.0:
        raise BenchError(f"windows: {figures.get('lost_edges')} TG edges outside their slot")
    offsets = clock_offsets(figures)
    parameters = {}
    for gate in GATES:
        for path in range(PATHS):
            offset = offsets[f"{gate}{path}"]
            opening = figures.get(f"{gate}{path}_open_ps", math.nan) * 1e-12 + offset
            closing = figures.get(f"{gate}{path}_close_ps", math.nan) * 1e-12 + offset
            if not 0.0 < opening < closing < 3.0 * SLOT_S:
                raise BenchError(f"windows: {gate}{path} opens at {opening * 1e12:.1f} ps and "
                                 f"closes at {closing * 1e12:.1f} ps")
            parameters[f"open_{gate}{path}"] = opening
            parameters[f"close_{gate}{path}"] = closing
    return parameters


def weight_parameters(gds=None):
    """Each path's DAC1 and DAC2 weight from the array's drawn series resistance."""
    gds = gds or os.path.join(ROOT, "build", "gds", "kpath_array.gds")
    if not os.path.isfile(gds):
        raise BenchError(f"{gds} is missing; make builds it")
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import series_resistance
    try:
        first, second = series_resistance.dac_weights(gds, ROOT)
    except Exception as error:
        raise BenchError(f"series resistance: {error}") from None
    parameters = {}
    for path in range(PATHS):
        parameters[f"weight1_{path}"] = float(first[path])
        parameters[f"weight2_{path}"] = float(second[path])
    return parameters


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def plusargs(parameters):
    arguments = []
    for name, value in parameters.items():
        if name == "seed":
            arguments.append(f"+seed={int(value)}")
        else:
            arguments.append(f"+{name}={value:.9g}")
    return arguments


MODEL_NAMES = ("g1_forward", "g1_feedback", "gain1", "leak_ratio1", "fc1", "g2_forward",
               "g2_feedback", "gain2", "leak_ratio2", "fc2", "tz", "tlead", "tau",
               "jitter", "noise_psd", "noise_flicker", "seed") + tuple(
    f"{kind}{path}" for kind in ("offset", "decide_up", "decide_dn", "open_up", "close_up",
                                 "open_dn", "close_dn", "weight1_", "weight2_")
    for path in range(PATHS))


class Model:
    """The model executable, run once for each stimulus.

    The model stops when a window or decision time is missing, unless
    ideal_timing asks for the ideal loop's times.
    """

    def __init__(self, executable, folder, parameters, ideal_timing=False):
        if not os.access(executable, os.X_OK):
            raise BenchError(f"{executable} is missing; make builds it")
        unknown = sorted(set(parameters) - set(MODEL_NAMES))
        if unknown:
            raise BenchError(f"unknown model parameters {', '.join(unknown)}")
        self.executable = os.path.abspath(executable)
        self.folder = os.path.abspath(folder)
        self.parameters = dict(parameters)
        self.ideal_timing = ideal_timing
        self.cpu = 0.0
        self.runs = 0
        os.makedirs(self.folder, exist_ok=True)

    def bits(self, count, amplitude=0.0, frequency=0.0, level=0.0, slope=0.0, seed=None):
        parameters = dict(self.parameters)
        if seed is not None:
            parameters["seed"] = seed
        path = os.path.join(self.folder, f"bits{self.runs}.txt")
        self.runs += 1
        command = [self.executable, f"+count={count}", f"+settle={SETTLE_BITS}",
                   f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}",
                   f"+level={level:.12g}", f"+slope={slope:.12g}", f"+out={path}"]
        command += plusargs(parameters)
        if self.ideal_timing:
            command.append("+ideal_timing")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=self.folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if result.returncode != 0:
            raise BenchError(f"model run failed: {result.stdout[-400:]}")
        bits = read_model_bits(path)
        os.remove(path)
        if bits.size != count:
            raise BenchError(f"model run gave {bits.size} bits, not {count}")
        return bits


def read_model_bits(path):
    """One line of 0 and 1 characters."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read().strip()
    if not text or set(text) - {"0", "1"}:
        raise BenchError(f"{path} is not a line of bits")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def sine(model, level_dbfs, count=SWEEP_BITS, seed=None):
    """Bits and signal bin of a coherent sine near TONE_HZ."""
    signal_bin = spectrum.coherent_bin(count, FS, TONE_HZ)
    frequency = signal_bin * FS / count
    bits = model.bits(count, amplitude=10 ** (level_dbfs / 20.0), frequency=frequency, seed=seed)
    return bits, signal_bin


def sweep(model):
    """SNDR at each amplitude of SWEEP_DBFS."""
    results = []
    for level in SWEEP_DBFS:
        bits, signal_bin = sine(model, level)
        results.append(spectrum.sndr_db(bits, FS, BAND, signal_bin))
    return results


# ------------------------------------------------------------------------------
# Dead zone and idle tones
# ------------------------------------------------------------------------------

def ramp_densities(bits, block=RAMP_BLOCK):
    """Density of each block of a ramp record."""
    bits = np.asarray(bits, dtype=float)
    blocks = bits.size // block
    if blocks < 4:
        raise BenchError("a ramp record of fewer than four blocks")
    return 2.0 * bits[:blocks * block].reshape(blocks, block).mean(axis=1) - 1.0


def ramp_error(densities, start, stop):
    """Largest deviation, in full scale, of block densities from the ramp.

    Block k averages the input over its own span, whose mean lies on a
    straight line from start to stop. A dead zone holds the density at zero
    while the input passes through it, which shows as a deviation of about
    the zone's half width.
    """
    densities = np.asarray(densities, dtype=float)
    count = densities.size
    centres = start + (stop - start) * (np.arange(count) + 0.5) / count
    return float(np.max(np.abs(densities - centres)))


def idle_tone_db(bits, fs=FS, band=BAND):
    """Largest in-band tone above the median noise bin, in dB.

    Noise bins scatter by about 5.6 dB (chi-square of two degrees of
    freedom, 99.9 % point over the median is 8.4 dB for one bin), so an
    idle tone shows as a bin well above that.
    """
    values = spectrum.as_signal(bits)
    power = spectrum.power_spectrum(values)
    last = int(math.floor(band * values.size / fs))
    inband = power[spectrum.DC_BINS:last + 1]
    floor = float(np.median(inband))
    if floor <= 0.0:
        raise BenchError("no noise in the band")
    return 10.0 * math.log10(float(inband.max()) / floor)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def seed_of_run():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.isdigit() else 1


def block_parameters(runner):
    """Every block parameter of the model at the run's corner, and the noise figures."""
    parameters = integrator_parameters(runner)
    parameters.update(comparator_parameters(runner))
    noise, _ = noise_parameters(runner)
    parameters["noise_psd"] = noise["noise_psd"]
    parameters["noise_flicker"] = noise["noise_flicker"]
    window_parameters(runner, parameters)
    parameters.update(weight_parameters())
    parameters["jitter"] = JITTER_S
    parameters["seed"] = seed_of_run()
    return parameters, noise


def bench_model(executable):
    header, netlist, folder = environment()
    runner = Runner(folder, header, netlist)
    parameters, noise = block_parameters(runner)
    model = Model(executable, os.path.join(folder, "model"), parameters)

    started = time.process_time()
    values = sweep(model)
    peak = max(values)
    figures = {"peak_sndr_db": peak,
               "peak_level_dbfs": SWEEP_DBFS[int(np.argmax(values))]}

    # A sweep whose low end does not follow the input (idle tones, a noise
    # floor) gives no dynamic range. The stretch row then reads not measured,
    # and the reason goes to the log, while the other figures still count.
    try:
        figures["dynamic_range_db"] = spectrum.dynamic_range_db(SWEEP_DBFS, values)
    except spectrum.SpectrumError as error:
        print(f"dynamic range not measured: {error}", file=sys.stderr)
    for level, value in zip(SWEEP_DBFS, values):
        figures[f"sndr_{abs(level):g}dbfs_db"] = value

    # dead zone on a slow ramp through zero
    slope = RAMP_SPAN / ((RAMP_BITS + 0.0) * SLOT_S)
    bits = model.bits(RAMP_BITS, level=-RAMP_SPAN / 2, slope=slope)
    figures["ramp_error_pct"] = 100.0 * ramp_error(ramp_densities(bits), -RAMP_SPAN / 2,
                                                   RAMP_SPAN / 2)

    # idle tones of DC inputs near zero
    tones = [idle_tone_db(model.bits(IDLE_BITS, level=level)) for level in IDLE_LEVELS]
    figures["idle_tone_db"] = max(tones)

    figures.update({name: value for name, value in parameters.items()})
    figures.update({name: value for name, value in noise.items() if name not in parameters})
    for name, seconds in runner.cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_model_s"] = model.cpu + (time.process_time() - started)
    print_figures(figures)


def bench_mismatch(executable):
    header, netlist, folder = environment()
    runner = Runner(folder, header, netlist)

    # Only the array and the phase generator take the sample's mismatch. An
    # OTA's offset moves the open-loop AC and noise benches off their operating
    # point (the second loop read a DC gain of -26.8 dB in a sample), and the
    # row asks for path offsets and window widths alone.
    with open(header) as handle:
        text = handle.read()
    plain = os.path.join(os.path.dirname(os.path.abspath(header)), "header_nominal.spice")
    with open(plain, "w") as handle:
        handle.write(nominal_header(text))
    nominal = Runner(folder, plain, netlist)
    parameters = integrator_parameters(nominal)
    noise, _ = noise_parameters(nominal)
    offsets = offset_parameters(runner)
    parameters.update(offsets)
    parameters.update(comparator_parameters(
        runner, offsets=[offsets[f"offset{path}"] for path in range(PATHS)]))
    window_parameters(runner, parameters)
    runner.cpu.update(nominal.cpu)
    parameters["noise_psd"] = noise["noise_psd"]
    parameters["noise_flicker"] = noise["noise_flicker"]
    parameters.update(weight_parameters())
    parameters["jitter"] = JITTER_S
    parameters["seed"] = seed_of_run()
    model = Model(executable, os.path.join(folder, "model"), parameters)

    started = time.process_time()
    bits, signal_bin = sine(model, -6.0)
    figures = {"sfdr_dbc": spectrum.sfdr_dbc(bits, FS, BAND, signal_bin),
               "sndr_db": spectrum.sndr_db(bits, FS, BAND, signal_bin)}
    figures.update(parameters)
    figures.update({name: value for name, value in noise.items() if name not in parameters})
    for name, seconds in runner.cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_model_s"] = model.cpu + (time.process_time() - started)
    print_figures(figures)


def bench_agreement(executable, level=0.5):
    """Density at a DC input from the model on the model bench's parameters and from
    the transistor modulator."""
    header, netlist, folder = environment()
    runner = Runner(folder, header, netlist)
    modulator = ("modulator", "modulator.sp",
                 [(".param xin      = 0", f".param xin      = {level}")])
    parameters, _ = block_parameters(runner)
    model = Model(executable, os.path.join(folder, "model"), parameters)
    started = time.process_time()
    bits = model.bits(SWEEP_BITS, level=level)
    model_density = 2.0 * float(np.mean(bits)) - 1.0
    model_cpu = model.cpu + (time.process_time() - started)
    runner.run(*modulator)

    import density
    try:
        transistor = density.figures(os.path.join(folder, "modulator"))
    except density.RunError as error:
        raise BenchError(f"modulator: {error}") from None

    figures = {"density_difference_pct": 100.0 * abs(model_density - transistor["density"]),
               "model_density": model_density,
               "transistor_density": transistor["density"],
               "transistor_density_error_pct": transistor["density_error_pct"]}
    figures.update(parameters)
    for name, seconds in runner.cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_model_s"] = model_cpu
    print_figures(figures)


def bench_ideal(executable, folder):
    """Ideal blocks at -6 dBFS against the Python loop of the same coefficients."""
    import loop_design

    model = Model(executable, folder, {}, ideal_timing=True)
    frequency = IDEAL_BIN * FS / IDEAL_BITS
    bits = model.bits(IDEAL_BITS, amplitude=0.5, frequency=frequency)
    inputs = 0.5 * np.sin(2.0 * math.pi * IDEAL_BIN / IDEAL_BITS * np.arange(IDEAL_BITS))
    python_bits = loop_design.run_loop(inputs, loop_design.values()).bits
    print_figures({"sqnr_db": spectrum.sndr_db(bits, FS, BAND, IDEAL_BIN),
                   "loop_design_sqnr_db": spectrum.sndr_db(python_bits, FS, BAND, IDEAL_BIN),
                   "cpu_model_s": model.cpu})


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "model_mismatch", "model_agreement", "ideal"))
    parser.add_argument("--executable", default=EXECUTABLE)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model", "ideal"))
    options = parser.parse_args(argv[1:])
    try:
        if options.bench == "model":
            bench_model(options.executable)
        elif options.bench == "model_mismatch":
            bench_mismatch(options.executable)
        elif options.bench == "model_agreement":
            bench_agreement(options.executable)
        else:
            bench_ideal(options.executable, options.folder)
    except (BenchError, spectrum.SpectrumError, OSError) as error:
        print(f"model_run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ==============================================================================
# model_study.py : model runs with changed parameters
# ==============================================================================
"""Runs the model on the parameters that a model bench printed, with some of
them replaced, and prints the SNDR at three levels and the idle tones.

    python3 scripts/model_study.py build/.../model/ss_cold/command.log tau=60e-12
    python3 scripts/model_study.py LOG --ideal noise_psd=1.44e-15
    python3 scripts/model_study.py LOG --first-order
    python3 scripts/model_study.py LOG --sfdr fc2=250e6
"""

import argparse
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402
import spectrum   # noqa: E402

LEVELS_DBFS = (-2.0, -6.0, -60.0)


def read_parameters(path):
    """Every model parameter printed as 'name = number' in a bench log."""
    if not os.path.isfile(path):
        raise model_run.BenchError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    figures = model_run.parse_figures(text)
    parameters = {name: figures[name] for name in model_run.MODEL_NAMES if name in figures}
    if "g1_forward" not in parameters or "tau" not in parameters:
        raise model_run.BenchError(f"{path} holds no model parameters")
    return parameters


def first_order_bits(level, count, noise_psd, seed=1, settle=model_run.SETTLE_BITS):
    """Bits of a discrete first-order loop with the same input noise a sample."""
    sigma = math.sqrt(noise_psd * model_run.FS / 2.0)
    noise = sigma * np.random.default_rng(seed).standard_normal(count + settle)
    state, bits = 0.0, np.empty(count + settle, dtype=np.uint8)
    for index in range(count + settle):
        bit = state >= 0.0
        state += level + noise[index] - (1.0 if bit else -1.0)
        bits[index] = bit
    return bits[settle:]


def changes(items):
    result = {}
    for item in items:
        name, _, value = item.partition("=")
        if name not in model_run.MODEL_NAMES or not value:
            raise model_run.BenchError(f"not a model parameter setting: {item}")
        result[name] = float(value)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log")
    parser.add_argument("settings", nargs="*", help="name=value")
    parser.add_argument("--ideal", action="store_true", help="ideal blocks before the settings")
    parser.add_argument("--first-order", action="store_true",
                        help="idle tones of a first-order loop with the log's noise")
    parser.add_argument("--sfdr", action="store_true",
                        help="SFDR and SNDR at -6 dBFS only, as the model bench reads them")
    parser.add_argument("--executable", default=model_run.EXECUTABLE)
    arguments = parser.parse_intermixed_args(argv)

    try:
        parameters = read_parameters(arguments.log)
        if arguments.ideal:
            parameters = {"seed": parameters.get("seed", 1)}
        parameters.update(changes(arguments.settings))
        if arguments.first_order:
            for level in model_run.IDLE_LEVELS:
                bits = first_order_bits(level, model_run.IDLE_BITS, parameters.get("noise_psd", 0.0),
                                        int(parameters.get("seed", 1)))
                print(f"first_order_idle_tone_{level:g}_db = {model_run.idle_tone_db(bits):.2f}")
            return 0
        with tempfile.TemporaryDirectory() as folder:
            model = model_run.Model(arguments.executable, folder, parameters,
                                    ideal_timing=arguments.ideal)
            if arguments.sfdr:
                bits, signal_bin = model_run.sine(model, -6.0)
                sfdr = spectrum.sfdr_dbc(bits, model_run.FS, model_run.BAND, signal_bin)
                sndr = spectrum.sndr_db(bits, model_run.FS, model_run.BAND, signal_bin)
                print(f"sfdr_6dbfs_dbc = {sfdr:.2f}")
                print(f"sndr_6dbfs_db = {sndr:.2f}")
                return 0
            for level in LEVELS_DBFS:
                bits, signal_bin = model_run.sine(model, level)
                value = spectrum.sndr_db(bits, model_run.FS, model_run.BAND, signal_bin)
                print(f"sndr_{abs(level):g}dbfs_db = {value:.2f}")
            for level in model_run.IDLE_LEVELS:
                tone = model_run.idle_tone_db(model.bits(model_run.IDLE_BITS, level=level))
                print(f"idle_tone_{level:g}_db = {tone:.2f}")
    except (model_run.BenchError, spectrum.SpectrumError) as error:
        print(f"model_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh : Icarus run of the sequencer's self-checking bench
# ==============================================================================

root=$(cd "$(dirname "$0")/../.." && pwd)
# The bench checks the counter's windows and clocks through the model, so the
# model runs with its windows and decisions on the ideal slots.
PLUSARGS=+ideal_timing exec "$root/tests/sequencer/run_icarus.sh" bench "checks failures" \
    "$root/rtl/kpath_sequencer.sv" \
    "$root/model/kpath_modulator.sv" \
    "$root/tests/sequencer/kpath_sequencer_bench.sv"

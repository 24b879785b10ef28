#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh : Icarus run of the sequencer's self-checking bench
# ==============================================================================

root=$(cd "$(dirname "$0")/../.." && pwd)
exec "$root/tests/sequencer/run_icarus.sh" bench "checks failures" \
    "$root/rtl/kpath_sequencer.sv" \
    "$root/model/kpath_modulator.sv" \
    "$root/tests/sequencer/kpath_sequencer_bench.sv"

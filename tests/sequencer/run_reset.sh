#!/usr/bin/env bash
# ==============================================================================
# run_reset.sh : Icarus reset test of the sequencer
# ==============================================================================

root=$(cd "$(dirname "$0")/../.." && pwd)
exec "$root/tests/sequencer/run_icarus.sh" reset_tb "unknown_outputs cycles_checked failures" \
    "$root/rtl/kpath_sequencer.sv" \
    "$root/tests/sequencer/kpath_sequencer_tb.sv"

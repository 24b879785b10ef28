#!/usr/bin/env bash
# ==============================================================================
# run_reset.sh : Icarus reset test of the sequencer
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work="${SIGNOFF_DIR:-$root/build/sequencer}"
mkdir -p "$work"

# Compile and run
if ! iverilog -g2012 -o "$work/reset_tb.vvp" \
        "$root/rtl/kpath_sequencer.sv" \
        "$root/tests/sequencer/kpath_sequencer_tb.sv"; then
    echo "error: iverilog could not compile the reset test" >&2
    exit 2
fi

if ! vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1; then
    cat "$work/reset_tb.log" >&2
    echo "error: vvp failed" >&2
    exit 2
fi

# Figures
grep '^FAIL' "$work/reset_tb.log"
status=0
for figure in unknown_outputs cycles_checked failures; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/reset_tb.log")
    if [ -z "$line" ]; then
        echo "error: $figure missing from $work/reset_tb.log" >&2
        status=2
    else
        echo "$line"
    fi
done
exit $status

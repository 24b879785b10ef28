#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh : Icarus run of the sequencer's self-checking bench
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work="${SIGNOFF_DIR:-$root/build/sequencer}"
mkdir -p "$work"

sources=(
    "$root/rtl/kpath_sequencer.sv"
    "$root/model/kpath_modulator.sv"
    "$root/tests/sequencer/kpath_sequencer_bench.sv"
)

# Compile and run
if ! iverilog -g2012 -o "$work/bench.vvp" "${sources[@]}"; then
    echo "error: iverilog could not compile the bench" >&2
    exit 2
fi

if ! vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1; then
    cat "$work/bench.log" >&2
    echo "error: vvp failed" >&2
    exit 2
fi

# Figures
grep '^FAIL' "$work/bench.log"
status=0
for figure in checks failures; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/bench.log")
    if [ -z "$line" ]; then
        echo "error: $figure missing from $work/bench.log" >&2
        status=2
    else
        echo "$line"
    fi
done
exit $status

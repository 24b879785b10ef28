#!/usr/bin/env bash
# ==============================================================================
# run_icarus.sh : Icarus run of one sequencer testbench
# ==============================================================================
# usage: [PLUSARGS="+NAME ..."] run_icarus.sh NAME "FIGURE ..." SOURCE ...

set -u

name=$1
figures=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
work="${SIGNOFF_DIR:-$root/build/sequencer}"
mkdir -p "$work"

# Compile and run
if ! iverilog -g2012 -o "$work/$name.vvp" "$@"; then
    echo "error: iverilog could not compile $name" >&2
    exit 2
fi

if ! vvp -n "$work/$name.vvp" ${PLUSARGS:-} > "$work/$name.log" 2>&1; then
    cat "$work/$name.log" >&2
    echo "error: vvp failed" >&2
    exit 2
fi

# Figures
grep '^FAIL' "$work/$name.log"
status=0
for figure in $figures; do
    line=$(grep -E "^$figure = [0-9]+$" "$work/$name.log")
    if [ -z "$line" ]; then
        echo "error: $figure missing from $work/$name.log" >&2
        status=2
    else
        echo "$line"
    fi
done
exit $status

#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_blocks.sh    Block testbenches in ngspice batch mode
# -----------------------------------------------------------------------------
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$(dirname "$here")")"
logs="$root/build/blocks"
ngspice="${NGSPICE:-ngspice}"

if ! command -v "$ngspice" >/dev/null; then
    echo "run_blocks: $ngspice not found on PATH" >&2
    exit 1
fi

decks=("$here"/*_tb.sp)
if [[ ! -e "${decks[0]}" ]]; then
    echo "run_blocks: no *_tb.sp in $here" >&2
    exit 1
fi

mkdir -p "$logs"

# --- Run ----------------------------------------------------------------------

# ngspice exits 0 after a failed meas or an invalid let, so every log is
# also searched for those messages and for the hsa note of the .spiceinit.
status=0
for deck in "${decks[@]}"; do
    name="$(basename "$deck" .sp)"
    log="$logs/$name.log"
    echo "---- $name"

    if ! (cd "$here" && "$ngspice" -b "$name.sp") > "$log" 2>&1; then
        echo "run_blocks: $name: ngspice failed, see $log" >&2
        tail -n 5 "$log" >&2
        status=1
        continue
    fi
    if ! grep -q '^Note: Compatibility modes selected: hs a' "$log"; then
        echo "run_blocks: $name: ngbehavior=hsa was not set, see $log" >&2
        status=1
        continue
    fi
    if grep -E 'failed!$|^Error|^Warning from checkvalid' "$log" >&2; then
        echo "run_blocks: $name: a measurement failed, see $log" >&2
        status=1
        continue
    fi

    results="$(grep -E '^[a-z0-9_]+ = ' "$log" || true)"
    if [[ -z "$results" ]]; then
        echo "run_blocks: $name: no results printed, see $log" >&2
        status=1
        continue
    fi
    echo "$results"
    if grep -iE '= +-?(nan|inf)' <<< "$results" >&2; then
        echo "run_blocks: $name: a result is not finite" >&2
        status=1
    fi
done
exit "$status"

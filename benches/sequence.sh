#!/usr/bin/env bash
# ============================================================================
#  sequence.sh           search at one corner, operate at another
# ============================================================================
set -euo pipefail

searched="$1"
operated="$2"
out="build/sequence/${searched}_then_${operated}"
mkdir -p build/sequence

signoff sim signoff/ikat_qtank.toml system --corner "$searched" --samples 0 --out "$out/system" | tee "$out.system.log"
code=$(sed -n "s/^system $searched: .*latched_code=\([0-9][0-9]*\).*/\1/p" "$out.system.log")
if [[ -z "$code" ]]; then
    echo "sequence: the system run at $searched printed no latched code" >&2
    exit 1
fi

QTANK_LATCHED_CODE="$code" signoff sim benches/crossings.toml latched --corner "$operated" --samples 0 \
    --out "$out/latched" | tee "$out.latched.log"
grep -q "^latched $operated: " "$out.latched.log" || { echo "sequence: no figures at $operated" >&2; exit 1; }

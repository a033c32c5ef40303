#!/usr/bin/env bash
# Shows that the startup and wake benches catch a bias that never starts.
# A copy of the project gets tests/faults/no_startup.patch (a deliberate test bug that removes
# the start-up); bias_startup and wake_bias must then print nan or a figure over the limit.
# The product is never patched. Usage: tests/faults/no_startup.sh [CORNER]   (default ss_cold)
set -euo pipefail
cd "$(dirname "$0")/../.."
corner=${1:-ss_cold}
case "$corner" in tt|ss_cold|ff_hot) ;; *) echo "unknown corner: $corner (tt, ss_cold or ff_hot)" >&2; exit 2 ;; esac

copy=$(mktemp -d "${TMPDIR:-/tmp}/no_startup.XXXXXX")
git ls-files -z | rsync -a --from0 --files-from=- ./ "$copy/"
cd "$copy"
patch -p1 --quiet < tests/faults/no_startup.patch
make --quiet all >/dev/null

# figure NAME printed by BENCH, or "missing"
figure() {
    local bench=$1 name=$2 value
    signoff sim signoff/mica_delta.toml "$bench" --corner "$corner" --out "build/$bench" \
        > "build/$bench.log" 2>&1 || true
    value=$(grep -rhoE "^$name = [^ ]+" "build/$bench/spec" 2>/dev/null | head -1 | cut -d' ' -f3)
    echo "${value:-missing}"
}

startup=$(figure startup bias_error_pct)
wake=$(figure wake bias_settle_pct)
echo "with the start-up removed, at $corner: bias_error_pct = $startup, bias_settle_pct = $wake"

# caught when the figure is nan or over its 2% limit; a missing figure is a failed check
caught() {
    case "$1" in
        missing) echo "no figure: see $copy/build" >&2; return 2 ;;
        nan|NaN) return 0 ;;
        *) python3 -c "import sys; sys.exit(0 if abs(float('$1')) > 2 else 1)" ;;
    esac
}
status=0
caught "$startup" || { echo "bias_startup did not catch the missing start-up" >&2; status=1; }
caught "$wake" || { echo "wake_bias did not catch the missing start-up" >&2; status=1; }
[ $status -eq 0 ] && echo "both rows caught the missing start-up" && rm -rf "$copy"
exit $status

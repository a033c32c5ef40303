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

# signoff's own line for ROW after running BENCH at the corner
row_line() {
    local bench=$1 row=$2
    signoff sim signoff/mica_delta.toml "$bench" --corner "$corner" --out "build/$bench" \
        > "build/$bench.log" 2>&1 || true
    grep -m1 "^row $row," "build/$bench.log" || echo "row $row, no line from signoff"
}

startup=$(row_line startup bias_startup)
wake=$(row_line wake wake_bias)
echo "with the start-up removed, at $corner:"
echo "  $startup"
echo "  $wake"

# A row is caught when signoff does not find it met: its figure misses, or is nan (signoff says
# "has no value"). A run that ngspice stopped is no catch, since the fault must move the figure.
caught() {
    case "$1" in
        *"met on"*|*"ngspice:"*|*"no line from signoff"*) return 1 ;;
        *) return 0 ;;
    esac
}
status=0
caught "$startup" || { echo "bias_startup did not catch the missing start-up" >&2; status=1; }
caught "$wake" || { echo "wake_bias did not catch the missing start-up" >&2; status=1; }
[ $status -eq 0 ] && echo "both rows caught the missing start-up" && rm -rf "$copy"
[ $status -ne 0 ] && echo "runs kept in $copy/build" >&2
exit $status

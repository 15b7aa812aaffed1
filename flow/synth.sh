#!/bin/sh
# Generic Yosys synthesis of every module of the logic; fails on a latch, a warning or an error.
# usage: flow/synth.sh [SOURCE_DIR [OUT_DIR]], rtl and build/synth by default
set -eu
cd "$(dirname "$0")/.."
source_dir=${1:-rtl}
out=${2:-build/synth}
mkdir -p "$out"
export TMPDIR=/tmp

command -v yosys >/dev/null 2>&1 || { echo "synth: yosys is not installed" >&2; exit 1; }

# packages first, then the modules
packages=$(grep -l '^package ' "$source_dir"/*.sv || true)
others=$(grep -L '^package ' "$source_dir"/*.sv || true)
sources=$(echo $packages $others)
modules=$(sed -n 's/^module \([A-Za-z0-9_]*\).*/\1/p' "$source_dir"/*.sv | sort)
[ -n "$modules" ] || { echo "synth: no module in $source_dir" >&2; exit 1; }

# each module on its own, with its default parameters
: > "$out/synth.ys"
for module in $modules; do
    cat >> "$out/synth.ys" <<SCRIPT
design -reset
log === SYNTH $module
read_slang $sources --top $module
hierarchy -check -top $module
synth -flatten -top $module
check -assert
select -assert-none t:\$*latch* t:\$_DLATCH* t:\$_SR_*
tee -a $out/stat.txt stat
SCRIPT
done
: > "$out/stat.txt"

status=0
yosys -q -l "$out/yosys.log" "$out/synth.ys" >/dev/null 2>&1 || status=1

latches=$(grep -c -E 'Latch inferred|Assertion failed: selection is not empty' "$out/yosys.log" || true)
loops=$(grep -c 'found logic loop' "$out/yosys.log" || true)
warnings=$(grep -c -E '^Warning:' "$out/yosys.log" || true)
synthesised=$(grep -c '^=== SYNTH' "$out/yosys.log" || true)
grep -E '^(Warning|ERROR):|Latch inferred' "$out/yosys.log" >&2 || true
echo "modules = $(echo $modules | wc -w)"
echo "synthesised = $synthesised"
echo "latches = $latches"
echo "loops = $loops"
echo "warnings = $warnings"
[ "$status" -eq 0 ] || echo "synth: yosys stopped, see $out/yosys.log" >&2
[ "$latches" -eq 0 ] && [ "$loops" -eq 0 ] && [ "$warnings" -eq 0 ] || status=1
exit $status

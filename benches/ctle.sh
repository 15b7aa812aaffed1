#!/bin/sh
set -e
cd "$(dirname "$0")/.."
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || { echo "ctle: $name is not set" >&2; exit 1; }
done
root=$(pwd)

# DECKS
# the corner's header and cells, then the deck with its includes from this tree; one deck for
# each transient of ctle.sp and one for the noise runs
deck() {
    { cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"; sed -e "s#\$ROOT#$root#g" -e "s/^set part = 0$/set part = $2/" -e "s/^.param step=0 sine=0 tones=0$/$3/" "benches/$1.sp"; }
}
deck ctle 1 ".param step=1 sine=0 tones=0" > "$SIGNOFF_DIR/ctle_1.sp"
deck ctle 2 ".param step=0 sine=1 tones=0" > "$SIGNOFF_DIR/ctle_2.sp"
deck ctle 3 ".param step=0 sine=0 tones=1" > "$SIGNOFF_DIR/ctle_3.sp"
deck ctle_noise 0 "" > "$SIGNOFF_DIR/ctle_noise.sp"

# RUNS
cd "$SIGNOFF_DIR"
pids=""
for run in ctle_1 ctle_2 ctle_3 ctle_noise; do
    ngspice -b $run.sp > $run.log 2>&1 &
    pids="$pids $!"
done
status=0
for pid in $pids; do
    wait $pid || status=1
done
[ $status -eq 0 ] || { echo "ctle: ngspice failed; see the logs in $SIGNOFF_DIR" >&2; exit 1; }

# FIGURES
# peaking is the gain at 8 GHz over the settled gain of the step, in dB
grep -h '^cal share\|^eq ' ctle_3.log ctle_noise.log || true
figures=$(grep -h '^[a-z0-9_]* = [-+0-9.e]*$' ctle_1.log ctle_2.log ctle_3.log ctle_noise.log)
for name in dc_gain_c0_db dc_gain_c7_db gain_8g_c0_db gain_8g_c7_db cal_share_pct noise_rms_mv; do
    [ "$(echo "$figures" | grep -c "^$name = ")" -eq 1 ] || { echo "ctle: no single $name in the logs in $SIGNOFF_DIR" >&2; exit 1; }
done
echo "$figures"
echo "$figures" | awk '
    { value[$1] = $3 }
    END {
        printf "peaking_min_db = %.4f\n", value["gain_8g_c0_db"] - value["dc_gain_c0_db"]
        printf "peaking_max_db = %.4f\n", value["gain_8g_c7_db"] - value["dc_gain_c7_db"]
    }'

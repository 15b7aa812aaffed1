#!/bin/sh
set -e
cd "$(dirname "$0")/.."
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || { echo "rl: $name is not set" >&2; exit 1; }
done
root=$(pwd)

# the corner's header and cells, then rl.sp with its includes from this tree
deck() {
    { cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
      sed -e "s#\$ROOT#$root#g" -e "s/^set part = 0$/set part = $1/" -e "s/^.param port=0$/.param port=$(($1 - 1))/" -e "s/^set best = 0$/set best = $2/" benches/rl.sp; }
}

# TRIM SEARCH
deck 1 0 > "$SIGNOFF_DIR/rl_search.sp"
cd "$SIGNOFF_DIR"
ngspice -b rl_search.sp > rl_search.log 2>&1 || { echo "rl: the trim search failed; see rl_search.log in $SIGNOFF_DIR" >&2; exit 1; }
grep '^trim code ' rl_search.log || true
code=$(sed -n 's/^trim_code = \([0-9][0-9]*\)$/\1/p' rl_search.log)
[ "$(echo "$code" | grep -c .)" -eq 1 ] || { echo "rl: the trim search gave no single trim_code" >&2; exit 1; }

# RETURN LOSS
cd "$root"
deck 2 "$code" > "$SIGNOFF_DIR/rl_loss.sp"
cd "$SIGNOFF_DIR"
ngspice -b rl_loss.sp > rl_loss.log 2>&1 || { echo "rl: the return-loss run failed; see rl_loss.log in $SIGNOFF_DIR" >&2; exit 1; }
grep '^window at ' rl_loss.log || true
figures=$(grep -h '^[a-z0-9_]* = [-+0-9.e]*$' rl_search.log rl_loss.log)
for name in trim_code rdiff_ohm sdd11_db; do
    [ "$(echo "$figures" | grep -c "^$name = ")" -eq 1 ] || { echo "rl: no single $name in the logs in $SIGNOFF_DIR" >&2; exit 1; }
done
echo "$figures" | grep -q '^sdd11_db = -1000$' && { echo "rl: no harmonic was measured" >&2; exit 1; }
echo "$figures"

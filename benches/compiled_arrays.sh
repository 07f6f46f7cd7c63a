#!/usr/bin/env bash
# TERAC compiled arrays, run after the arrays bench
#
# Takes the model includes and the extracted cells of the arrays bench's run in $SIGNOFF_DIR,
# puts benches/compiled_arrays.sp after them, runs ngspice in $SIGNOFF_DIR/compiled, and prints
# the arrays bench's own figures and then the compiled arrays'. The sign-off takes a name that
# this script prints from here alone, so the bench's figures are printed again. A missing run,
# an ngspice failure or an error line fails the script.
set -euo pipefail

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$run/run.sp
cells=$run/cells.spice
[ -f "$deck" ] || { echo "compiled arrays: $deck is missing" >&2; exit 1; }
[ -f "$run/run.log" ] || { echo "compiled arrays: $run/run.log is missing" >&2; exit 1; }
[ -f "$cells" ] || { echo "compiled arrays: $cells is missing" >&2; exit 1; }
grep -qx '\.include cells\.spice' "$deck" || { echo "compiled arrays: $deck includes no cells.spice" >&2; exit 1; }

# Models and cells of the run, then the compiled arrays
dir=$run/compiled
rm -rf "$dir"
mkdir -p "$dir"
{
  echo "TERAC compiled arrays at ${SIGNOFF_CORNER:-an unnamed corner}"
  sed -n '2,/^\.include cells\.spice$/p' "$deck" | sed "s|^\.include cells\.spice$|.include $cells|"
  tail -n +2 "$root/benches/compiled_arrays.sp"
} > "$dir/run.sp"
echo "compiled arrays: ngspice in $dir" >&2
if ! (cd "$dir" && ngspice -b run.sp > run.log 2>&1); then
  echo "compiled arrays: ngspice failed; see $dir/run.log" >&2
  exit 1
fi
if grep -E -q 'Error|error:|Simulation interrupted' "$dir/run.log"; then
  grep -E -m 3 'Error|error:|Simulation interrupted' "$dir/run.log" >&2
  exit 1
fi

# Every figure of both decks
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$run/run.log" || { echo "compiled arrays: the arrays bench printed no figure" >&2; exit 1; }
grep -E '^(ratio_err_pct|c1_trim_code[0-3]_ff) = ' "$dir/run.log" || { echo "compiled arrays: the deck printed no figure" >&2; exit 1; }

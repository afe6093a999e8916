#!/usr/bin/env bash
# Logic through d_cosim with known square waves on the taps (own run)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
place=$root/build/cosim_check
rm -rf "$place" && mkdir -p "$place" && cd "$place"

echo "set num_threads=1" > .spiceinit
sed "s#\$ROOT#$root#" "$root/spice/logic.spice" > logic.spice
sed 's#\.\./spice/logic.spice#logic.spice#' "$root/tests/cosim_check.sp" > cosim_check.sp
for vdd in 1.62 1.8 1.98; do
  for slow in 0 1; do
    sed "s/^\.param vdd=1.8$/.param vdd=$vdd/; s/^\.param slow=0$/.param slow=$slow/" cosim_check.sp > run.sp
    ngspice -b run.sp > "run_${vdd}_${slow}.log" 2>&1 || true
    if ! grep -Eq '^cosim_ok *= *1(\.0*)?(e\+?0+)?$' "run_${vdd}_${slow}.log"; then
      echo "cosim check failed at vdd $vdd, slow $slow; see $place/run_${vdd}_${slow}.log"
      grep -E '^(raw_error|dout_error|cosim_ok) *=' "run_${vdd}_${slow}.log" || true
      exit 1
    fi
  done
done
echo "cosim check passed at vdd 1.62, 1.8 and 1.98 V in both modes"

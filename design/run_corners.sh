#!/bin/sh
# Runs a design deck at the five corners in build/design and collects its printed figures.
# usage: design/run_corners.sh DECK RAW_OUTPUT
set -e
deck=$(realpath "$1"); out=$(realpath -m "$2")
mkdir -p build/design
cd build/design
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
: > "$out"
status=0
for corner in "tt mos_tt hbt_typ res_typ cap_typ 1.2 27" \
              "slow_cold mos_ss hbt_wcs res_wcs cap_wcs 1.14 -20" \
              "slow_hot mos_ss hbt_wcs res_wcs cap_wcs 1.14 85" \
              "fast_cold mos_ff hbt_bcs res_bcs cap_bcs 1.26 -20" \
              "fast_hot mos_ff hbt_bcs res_bcs cap_bcs 1.26 85"; do
  set -- $corner
  printf '.lib cornerMOSlv.lib %s\n.lib cornerHBT.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.param vdd=%s\n.temp %s\n' \
    $2 $3 $4 $5 $6 $7 > "$(basename "$deck" .sp).corner.inc"
  echo "corner = $1" >> "$out"
  if ! PDK=ihp-sg13g2 ngspice -b "$deck" > "log_$1.txt" 2>&1 || grep -qi 'error' "log_$1.txt"; then
    echo "ngspice failed at $1" >> "$out"; status=1
  fi
  grep -E '^[a-z_0-9]+ = ' "log_$1.txt" >> "$out" || true
done
exit $status

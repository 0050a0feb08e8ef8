#!/usr/bin/env bash
# Sweeps gm/Id, current density, gate voltage and vdsat of the op-amp devices at one corner.
# Usage: sweep_devices.sh CORNER OUTDIR (CORNER is tt, ss or ff; the header comes from make corners).
set -eu
corner=${1:?usage: sweep_devices.sh tt|ss|ff OUTDIR}
out=${2:?usage: sweep_devices.sh tt|ss|ff OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
header=$here/../../build/corner/$corner.spice
[ -f "$header" ] || { echo "sweep_devices.sh: run make corners first" >&2; exit 2; }
mkdir -p "$out"
supply=$(sed -n 's/^\.param vdd=\([0-9.]*\) vref=\([0-9.]*\)$/\1 \2/p' "$header")
off_bias=$(echo "$supply" | awk '{print $1 - $2}')

devices="nfet_01v8_lvt pfet_01v8_lvt pfet_01v8"
lengths="0.5 0.75 1 2 8"
width=10
deck=$out/sweep_$corner.spice
{
  echo "* device sweep, $corner"
  echo ".include $header"
  echo "VG g 0 0"
  echo "VDN dn 0 0.45"
  echo "VDP dp 0 -0.45"
  echo "EGP gp 0 g 0 -1"
  for dev in $devices; do
    for l in $lengths; do
      name=${dev}_${l/./p}
      ad=$(echo "$width*0.29" | bc -l); pd=$(echo "2*($width+0.29)" | bc -l)
      case $dev in
        nfet*) echo "X$name dn g 0 0 sky130_fd_pr__$dev w=$width l=$l ad=$ad as=$ad pd=$pd ps=$pd" ;;
        pfet*) echo "X$name dp gp 0 0 sky130_fd_pr__$dev w=$width l=$l ad=$ad as=$ad pd=$pd ps=$pd" ;;
      esac
    done
  done
  echo ".control"
  for dev in $devices; do
    for l in $lengths; do
      m="@m.x${dev}_${l/./p}.msky130_fd_pr__$dev"
      echo "save ${m}[id] ${m}[gm] ${m}[vdsat] ${m}[vth]"
    done
  done
  echo "dc VG 0 1.3 0.005"
  for dev in $devices; do
    for l in $lengths; do
      name=${dev}_${l/./p}
      m="@m.x$name.msky130_fd_pr__$dev"
      echo "wrdata $out/${corner}_$name.txt abs(${m}[id]) ${m}[gm] abs(${m}[vdsat]) abs(${m}[vth])"
    done
  done
  # off current at vgs = 0 across the power-down voltage VDD - REF
  echo "alter VDN dc = $off_bias"
  echo "alter VDP dc = -$off_bias"
  echo "op"
  for dev in $devices; do
    for l in $lengths; do
      name=${dev}_${l/./p}
      echo "let off_$name = abs(@m.x$name.msky130_fd_pr__$dev[id])/($width/$l)*1e9"
      echo "print off_$name"
    done
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$deck"
ngspice -b "$deck" > "$out/sweep_$corner.log" 2>&1
python3 "$here/sweep_table.py" "$out" "$corner" "$width" "$devices" "$lengths"

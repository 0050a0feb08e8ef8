#!/usr/bin/env bash
# Writes the model header of one corner for design runs outside signoff, the same files and order that signoff uses.
set -eu
corner=${1:?usage: corner_header.sh tt|ss|ff}
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.tech/combined
case $corner in
  tt) fet=tt; res=nom; cap=nom; rescap=res_typical__cap_typical; temp=27; vdd=1.8 ;;
  ss) fet=ss; res=high; cap=high; rescap=res_high__cap_high; temp=-40; vdd=1.62 ;;
  ff) fet=ff; res=low; cap=low; rescap=res_low__cap_low; temp=85; vdd=1.98 ;;
  *) echo "corner_header.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
[ -d "$lib" ] || { echo "corner_header.sh: no SKY130 models under $lib" >&2; exit 2; }

cat <<END
* $corner, $vdd V, $temp C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $lib/continuous/parameters_fet_$fet.spice
.include $lib/continuous/parameters_res_$res.spice
.include $lib/continuous/parameters_cap_$cap.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$fet.spice
.include $lib/corners/$fet/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.option num_threads=1
.temp $temp
.param vdd=$vdd vref=0.9
END

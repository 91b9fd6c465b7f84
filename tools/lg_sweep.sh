#!/bin/bash
# Sweep L_G from 6 to 20 nH over the four corners and both ranges with benches/lg_sweep.sp, and print
# a table: midband |Z| at 50 MHz, -3 dB bandwidth and peaking, as benches/measure.py defines them.
# Needs build/netlist/tia_core.spice (xschem netlist of cells/tia_core.sch). One ngspice at a time.
# Usage: tools/lg_sweep.sh [L values in nH ...]   (default: 6 8 10 12 14 16 18 20)
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice
RUN=$ROOT/build/lg_sweep
NET=$ROOT/build/netlist/tia_core.spice
[ -f "$NET" ] || { echo "lg_sweep: $NET missing (netlist cells/tia_core.sch first)" >&2; exit 1; }
mkdir -p "$RUN"; cd "$RUN"
cp "$NET" tia_core.spice
cat > .spiceinit <<EOI
set num_threads=1
set ng_nomodcheck
osdi $PDK/osdi/psp103.osdi
osdi $PDK/osdi/r3_cmc.osdi
osdi $PDK/osdi/mosvar.osdi
EOI
LGS=${*:-6 8 10 12 14 16 18 20}
corner() { # name -> mos res cap temp vdd
  case $1 in
    tt)      echo "mos_tt res_typ cap_typ 27 1.2";;
    ss_cold) echo "mos_ss res_wcs cap_wcs 0 1.08";;
    ss_hot)  echo "mos_ss res_wcs cap_wcs 100 1.08";;
    ff_cold) echo "mos_ff res_bcs cap_bcs 0 1.32";;
  esac
}
measure() { # zt.txt -> "zm bw_ghz peak_db" (benches/measure.py's definitions)
  python3 "$ROOT/tools/zt_figures.py" zt.txt
}
printf "%-8s %5s | %-24s | %-24s | %7s\n" "corner" "L_G" "high: |Z| dBOhm  BW GHz  pk dB" "low: |Z| dBOhm  BW GHz  pk dB" "step dB"
fail=0
for c in tt ss_cold ss_hot ff_cold; do
  read mos res cap temp vdd <<< "$(corner $c)"
  printf '.lib %s/models/cornerMOSlv.lib %s\n.lib %s/models/cornerRES.lib %s\n.lib %s/models/cornerCAP.lib %s\n.temp %s\n.param vdd=%s\n' \
    "$PDK" $mos "$PDK" $res "$PDK" $cap $temp $vdd > corner.spice
  for l in $LGS; do
    row=()
    for h in 1 0; do
      printf '.param lgv=%sn hiv=%s\n' "$l" "$h" > params.spice
      rm -f zt.txt
      if ngspice -b "$ROOT/benches/lg_sweep.sp" > ngspice.log 2>&1 && r=$(measure); then row+=("$r"); else row+=("ERR ERR ERR"); fail=1; fi
    done
    read zh bh ph <<< "${row[0]}"; read zl bl pl <<< "${row[1]}"
    st=$(awk -v a="$zh" -v b="$zl" 'BEGIN{ if (a=="ERR"||b=="ERR") print "ERR"; else printf "%.2f", a-b }')
    printf "%-8s %5s | %8s %7s %7s | %8s %7s %7s | %7s\n" $c "$l" $zh $bh $ph $zl $bl $pl $st
  done
done
exit $fail

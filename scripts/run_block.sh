#!/bin/sh
# run_block.sh: runs one block bench (bench/blocks/*.sp) in plain ngspice at one corner.
# Usage: scripts/run_block.sh DECK RUNDIR [CORNER [SEED]]
# CORNER is a named corner of the specification (tt: 0.9 V 27 C; ss_cold: slow MOS, res and cap wcs, 0.85 V
# 0 C; ff_hot: fast MOS, res and cap bcs, 1.0 V 70 C) or a grid point MOS_CAP_TEMP[_VDD]: MOS tt, ss or ff
# (the supply follows it, 0.9, 0.85, 1.0 V, unless VDD names it), CAP typ, wcs or bcs (the resistor section
# follows the cap's), TEMP in C, VDD in V (ff_bcs_70_0.85).
# The deck names its models as $PDK_ROOT/... (sections mos_tt, cap_typ, res_typ) and its cells as
# $ROOT/ip/...; this script writes a copy of the deck into RUNDIR with both substituted and the corner's
# sections, supply and temperature, then runs ngspice in batch mode there. With SEED the MOS section becomes
# the kit's mos_*_mismatch section and the deck gets .option seed=SEED.
set -eu
deck=$1; run=$2; corner=${3:-tt}; seed=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
# the kit's .spiceinit loads the OSDI models of the kit named by PDK
export PDK=ihp-sg13g2
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
[ -f "$deck" ] || { echo "run_block: no deck $deck" >&2; exit 1; }
[ -f "$kit/.spiceinit" ] || { echo "run_block: no kit at $kit" >&2; exit 1; }
vdd=
case $corner in
  tt)      mos=tt; cap=typ; temp=27 ;;
  ss_cold) mos=ss; cap=wcs; temp=0 ;;
  ff_hot)  mos=ff; cap=bcs; temp=70 ;;
  *_*_*_*) mos=${corner%%_*}; rest=${corner#*_}; cap=${rest%%_*}; rest=${rest#*_}; temp=${rest%%_*}
           vdd=${rest#*_}; [ -n "$vdd" ] || { echo "run_block: no supply in $corner" >&2; exit 1; } ;;
  *_*_*)   mos=${corner%%_*}; rest=${corner#*_}; cap=${rest%%_*}; temp=${rest#*_} ;;
  *) echo "run_block: unknown corner $corner" >&2; exit 1 ;;
esac
case $mos in
  tt) vmos=0.9 ;;
  ss) vmos=0.85 ;;
  ff) vmos=1.0 ;;
  *) echo "run_block: unknown MOS corner $mos" >&2; exit 1 ;;
esac
vdd=${vdd:-$vmos}
case $cap in
  typ|wcs|bcs) ;;
  *) echo "run_block: unknown cap corner $cap" >&2; exit 1 ;;
esac
case $temp in
  ''|*[!0-9-]*) echo "run_block: bad temperature $temp" >&2; exit 1 ;;
esac
# a supply in volts, digits and one point: 0.85, 1.0, 1
case $vdd in
  ''|.*|*.|*.*.*|*[!0-9.]*) echo "run_block: bad supply $vdd" >&2; exit 1 ;;
esac
sub="s/mos_tt/mos_$mos/;s/cap_typ/cap_$cap/;s/res_typ/res_$cap/;s/^\.param vdd=0\.9$/.param vdd=$vdd/;s/^\.temp 27$/.temp $temp/"
if [ -n "$seed" ]; then
  case $seed in
    *[!0-9]*) echo "run_block: bad seed $seed" >&2; exit 1 ;;
  esac
  sub="$sub;s/ mos_$mos\$/ mos_${mos}_mismatch/;1a\\
.option seed=$seed"
fi
mkdir -p "$run"
cp "$kit/.spiceinit" "$run/"
name=$(basename "$deck")
sed -e "s#\$PDK_ROOT#$PDK_ROOT#g" -e "s#\$ROOT#$root#g" -e "$sub" "$deck" > "$run/$name"
# the corner reaches the deck only through its .param vdd=0.9 and .temp 27 lines
grep -Fqx ".param vdd=$vdd" "$run/$name" && grep -Fqx ".temp $temp" "$run/$name" \
  || { echo "run_block: $deck has no .param vdd=0.9 or .temp 27 line to set" >&2; exit 1; }
cd "$run"
ngspice -b -o "${name%.sp}.log" "$name"

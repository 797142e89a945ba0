#!/bin/sh
# run_block.sh: runs one block bench (bench/blocks/*.sp) in plain ngspice at one corner.
# Usage: scripts/run_block.sh DECK RUNDIR [tt|ss_cold|ff_hot]
# The deck names its models as $PDK_ROOT/... and its cells as $ROOT/ip/...; this script writes a copy of the
# deck into RUNDIR with both substituted and, for the slow or fast corner, the corner's model sections, supply
# and temperature (the corners of the specification), then runs ngspice in batch mode there.
set -eu
deck=$1; run=$2; corner=${3:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
# the kit's .spiceinit loads the OSDI models of the kit named by PDK
export PDK=ihp-sg13g2
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
[ -f "$deck" ] || { echo "run_block: no deck $deck" >&2; exit 1; }
[ -f "$kit/.spiceinit" ] || { echo "run_block: no kit at $kit" >&2; exit 1; }
case $corner in
  tt)      sub='s/mos_tt/mos_tt/' ;;
  ss_cold) sub='s/mos_tt/mos_ss/;s/cap_typ/cap_wcs/;s/res_typ/res_wcs/;s/^\.param vdd=0\.9$/.param vdd=0.85/;s/^\.temp 27$/.temp 0/' ;;
  ff_hot)  sub='s/mos_tt/mos_ff/;s/cap_typ/cap_bcs/;s/res_typ/res_bcs/;s/^\.param vdd=0\.9$/.param vdd=1.0/;s/^\.temp 27$/.temp 70/' ;;
  *) echo "run_block: unknown corner $corner" >&2; exit 1 ;;
esac
mkdir -p "$run"
cp "$kit/.spiceinit" "$run/"
name=$(basename "$deck")
sed -e "s#\$PDK_ROOT#$PDK_ROOT#g" -e "s#\$ROOT#$root#g" -e "$sub" "$deck" > "$run/$name"
cd "$run"
ngspice -b -o "${name%.sp}.log" "$name"

#!/bin/sh
# Writes the raw files of the measurement tests into OUTDIR with ngspice 45 and the kit under $PDK_ROOT.
set -e
[ $# -eq 1 ] || { echo "usage: make_raw.sh OUTDIR" >&2; exit 2; }
mkdir -p "$1"
out=$(cd "$1" && pwd)
cd "$(dirname "$0")"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
init=$(mktemp -d)
trap 'rm -rf "$init"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$init/"
echo "set num_threads=1" >> "$init/.spiceinit"
export SPICE_USERINIT_DIR="$init" PDK=ihp-sg13g2

ngspice -b -r "$out/rc.raw" rc.sp > /dev/null
SPICE_ASCIIRAWFILE=1 ngspice -b -r "$out/rc_ascii.raw" rc.sp > /dev/null
ngspice -b -r "$out/hier.raw" hier.sp > /dev/null

#!/bin/sh
# Writes the raw files of this folder with ngspice 45 and the kit under $PDK_ROOT.
set -e
cd "$(dirname "$0")"
init=$(mktemp -d)
trap 'rm -rf "$init"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$init/"
echo "set num_threads=1" >> "$init/.spiceinit"
export SPICE_USERINIT_DIR="$init" PDK=ihp-sg13g2

ngspice -b -r rc.raw rc.sp > /dev/null
SPICE_ASCIIRAWFILE=1 ngspice -b -r rc_ascii.raw rc.sp > /dev/null
ngspice -b -r hier.raw hier.sp > /dev/null

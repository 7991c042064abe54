#!/bin/sh
# usage: scripts/build_cosim.sh OUTDIR N_INT FRAC [ENABLE]
set -eu

if [ $# -lt 3 ]; then
  echo "usage: $0 OUTDIR N_INT FRAC [ENABLE]" >&2
  exit 2
fi

outdir=$1
n_int=$2
frac=$3
enable=${4:-1}
root=$(cd "$(dirname "$0")/.." && pwd)

mkdir -p "$outdir"
iverilog -g2012 -s mash_cosim \
  -P mash_cosim.N_INT="$n_int" -P mash_cosim.FRAC="$frac" -P mash_cosim.ENABLE="$enable" \
  -o "$outdir/mash_cosim.vvp" \
  "$root/rtl/mash111.sv" "$root/benches/mash_cosim.sv"
echo "$outdir/mash_cosim.vvp"

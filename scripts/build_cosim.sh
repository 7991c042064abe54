#!/bin/sh
# usage: scripts/build_cosim.sh OUTDIR N_INT FRAC [NAME=VALUE ...]
# each NAME=VALUE sets a parameter of mash_cosim, for example ACC1=1881 or ENABLE=0
set -eu

if [ $# -lt 3 ]; then
  echo "usage: $0 OUTDIR N_INT FRAC [NAME=VALUE ...]" >&2
  exit 2
fi

outdir=$1
root=$(cd "$(dirname "$0")/.." && pwd)
parameters="-P mash_cosim.N_INT=$2 -P mash_cosim.FRAC=$3"
shift 3
for setting in "$@"; do
  case $setting in
    [A-Z]*=[0-9]*) parameters="$parameters -P mash_cosim.$setting" ;;
    *) echo "$0: $setting is not NAME=NUMBER" >&2; exit 2 ;;
  esac
done

mkdir -p "$outdir"
# word splitting of the parameters is wanted here
# shellcheck disable=SC2086
iverilog -g2012 -s mash_cosim $parameters \
  -o "$outdir/mash_cosim.vvp" \
  "$root/rtl/mash111.sv" "$root/benches/mash_cosim.sv"
echo "$outdir/mash_cosim.vvp"

#!/bin/sh
# Sequencer through d_cosim, standalone

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=$root/build/seq/cosim

# build the library
make -C "$root" seq || exit 1
mkdir -p "$folder" || exit 1

# ngspice leaves $ROOT alone, which signoff fills in for its own runs
sed "s#\$ROOT#$root#g" "$root/benches/seq/cosim.sp" > "$folder/cosim.sp"
echo "cosim: running ngspice in $folder"
(cd "$folder" && ngspice -b cosim.sp > run.log 2>&1) || { cat "$folder/run.log"; exit 1; }

# a library that fails to load is only a message, and the run goes on
if grep -q "failed to load\|Cannot open shared library" "$folder/run.log"; then
    grep "failed to load\|Cannot open shared library" "$folder/run.log"
    exit 1
fi

# read the word
cd "$root" && python3 -m kalvar_meas.scan "$folder/cosim.txt"

#!/bin/sh
# Sequencer bench in Icarus

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$folder" || exit 1

# build the sequencer with its ladder model
echo "seqsim: building in $folder"
iverilog -g2012 -Wall -Wno-timescale -o "$folder/seqsim.vvp" \
    "$root/rtl/kalvar_seq.sv" \
    "$root/benches/seq/ladder_model.sv" \
    "$root/benches/seq/kalvar_seq_tb.sv" || { echo "seqsim: build failed"; exit 1; }

# run every case
echo "seqsim: running"
(cd "$folder" && vvp -n seqsim.vvp) > "$folder/seqsim.log" 2>&1
status=$?
cat "$folder/seqsim.log"
if [ $status -ne 0 ]; then
    echo "seqsim: vvp exited with $status"
    exit 1
fi

# a run that stops before its count is a failed run
grep -q '^failures = [0-9]' "$folder/seqsim.log" || { echo "seqsim: no failure count"; exit 1; }

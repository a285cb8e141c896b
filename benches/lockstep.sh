#!/usr/bin/env bash
# caber_control at one column against the single-channel logic it replaced, then the host's traces.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/lockstep
rm -rf "$out"
mkdir -p "$out"
single="tests/fixtures/caber_control_single.sv"

iverilog -g2012 -Wall -o "$out/lockstep_tb.vvp" benches/lockstep_tb.sv rtl/caber_control.sv "$single"
vvp -n "$out/lockstep_tb.vvp" | tee "$out/lockstep.txt" | grep -v 'finish called'

# The channel host's sequences, as the Makefile builds them, and restores at three codes. Each
# runs with the host of today and with the single-channel host, and every output must agree.
declare -A sequences=(
  [channel]="RESET_HOLD=560"
  [idle]="READS=3 STEP_CELLS=0 IDLE_CYCLES=2000"
  [search]="READS=1"
  [supply]="READS=2 STEP_CELLS=0 IDLE_CYCLES=300"
  [restore_13]="TRIM_LOAD=1 TRIM_IN=13"
  [restore_17]="TRIM_LOAD=1 TRIM_IN=17"
  [restore_20]="TRIM_LOAD=1 TRIM_IN=20"
)
differences=0
for name in "${!sequences[@]}"; do
  params=()
  for setting in ${sequences[$name]}; do params+=(-P "host_trace_tb.$setting"); done
  iverilog -g2012 "${params[@]}" -o "$out/$name.vvp" benches/host_trace_tb.sv benches/channel_host.sv rtl/caber_control.sv
  iverilog -g2012 "${params[@]}" -o "$out/${name}_single.vvp" benches/host_trace_tb.sv \
    tests/fixtures/channel_host_single.sv "$single"
  vvp -n "$out/$name.vvp" > "$out/$name.txt"
  vvp -n "$out/${name}_single.vvp" > "$out/${name}_single.txt"
  if cmp -s "$out/$name.txt" "$out/${name}_single.txt"; then
    echo "host trace $name: $(grep -c '^sense' "$out/$name.txt") senses, identical"
  else
    echo "host trace $name differs from the single-channel host"
    differences=$((differences + 1))
  fi
done
echo "host_trace_differences = $differences"

grep -q "^lockstep_mismatches = 0$" "$out/lockstep.txt" && [ "$differences" = 0 ]

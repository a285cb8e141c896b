#!/usr/bin/env bash
# Trim at 0 C, restore that code at 70 C, and write records/temperature/result.txt.
set -uo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}
out=build/temperature
rm -rf "$out"
mkdir -p "$out"

# search at 0 C
echo "Step 1: the start-up search at tt, 0 C (about 4 minutes)."
signoff sim records/caber_records.toml temperature_search --corner tt_cold --samples 0 \
  --out "$out/search" > "$out/search.txt" 2>&1
search_log=$out/search/spec/temperature_search/tt_cold/run.log
if ! code=$($python -m benches.temperature_record code "$search_log"); then
  tail -20 "$out/search.txt"
  exit 1
fi
echo "The search at 0 C kept code $code."

# restore host with that code, then 70 C
iverilog -g2012 -Wall -P channel_host.TRIM_LOAD=1 -P channel_host.TRIM_IN="$code" \
  -o build/rtl/restore_host.vvp benches/channel_host.sv rtl/caber_control.sv || exit 1
echo "Step 2: code $code restored at tt, 70 C, then both banks (about 7 minutes)."
signoff sim records/caber_records.toml temperature_restore --corner tt_hot --samples 0 \
  --out "$out/restore" > "$out/restore.txt" 2>&1
restore_log=$out/restore/spec/temperature_restore/tt_hot/run.log

# The record is replaced only by a run that reached its figures.
if ! $python -m benches.temperature_record record "$search_log" "$restore_log" \
  "$out/search.txt" "$out/restore.txt" > "$out/result.txt"; then
  tail -20 "$out/restore.txt"
  exit 1
fi
cp "$out/result.txt" records/temperature/result.txt
cat records/temperature/result.txt

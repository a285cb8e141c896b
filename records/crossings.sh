#!/usr/bin/env bash
# The block benches and the model bench at the crossings of the specification's ranges, one bench a worker.
set -uo pipefail
cd "$(dirname "$0")/.."
benches="int1_ac int1_dc int1_step int2_ac comparator feedback_dc bias_startup reset_recovery model"
corners="tt_cold tt_hot ff_hot_low_supply ss_hot_low_supply ss_cold_passives_low ff_hot_passives_high"
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

for bench in $benches; do
  (
    for corner in $corners; do
      signoff sim records/caber_records.toml "$bench" --corner "$corner" --samples 0 \
        > "$out/$bench.$corner.txt" 2>&1
      echo "$?" > "$out/$bench.$corner.status"
    done
  ) &
done
wait

# A missed row is a result here, not a failure of the run; a bench that printed no row is.
status=0
for bench in $benches; do
  for corner in $corners; do
    rows=$(grep -h "^row " "$out/$bench.$corner.txt")
    if [ -z "$rows" ]; then
      echo "$bench at $corner printed no row:"
      tail -5 "$out/$bench.$corner.txt"
      status=1
    else
      echo "$rows"
    fi
  done
done
exit $status

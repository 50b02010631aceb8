#!/usr/bin/env bash
# The model bench at the three locked corners, outside sign-off, two at a time.
# What sign-off printed, failures included, every figure of each run, and each
# corner's offset sweep and loading table go to model/records/.
set -u
cd "$(dirname "$0")/.."
out=build/model-records
rm -rf "$out"
mkdir -p "$out" model/records

printf '%s\n' typical slow_cold fast_hot | xargs -P 2 -n 1 bash -c '
  signoff sim signoff/altzin.toml model --corner $0 --samples 0 --out build/model-records/$0 -j 1 \
    > build/model-records/$0.txt 2>&1' || true

for corner in typical slow_cold fast_hot; do
  echo "== $corner: signoff sim signoff/altzin.toml model --corner $corner"
  cat "$out/$corner.txt"
  run="$out/$corner/spec/model/$corner"
  grep ' = ' "$run/command.log" 2>/dev/null
  for table in model_sweep model_loading; do
    target=model/records/${corner}_${table#model_}.txt
    if [ -s "$run/$table.txt" ]; then
      { echo "# Written by make model-records from the model bench at $corner; do not edit."
        cat "$run/$table.txt"; } > "$target"
    else
      echo "# Written by make model-records: the model bench at $corner wrote no $table.txt." > "$target"
    fi
  done
done > model/records/benches.txt

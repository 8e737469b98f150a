#!/usr/bin/env bash
# Datasheet sweeps
set -uo pipefail
cd "$(dirname "$0")/.."

config=datasheet/datasheet.toml
out=build/datasheet
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"
: > "$out/status.txt"

# List each sweep as bench, corner and extra arguments
runs() {
  for corner in tt ss_cold ff_hot; do
    for bench in regulation dropout_curve loop psrr_curve load_step_wave startup_wave; do
      echo "$bench $corner"
    done
  done
  for corner in tt_cold tt tt_hot; do
    echo "ground $corner --at vdd=2.1,2.5,3.3,4.2,5.0"
  done
}

# Run one sweep and record its exit status, failures too
one() {
  bench=$1; corner=$2; shift 2
  folder="$out/${bench}_${corner}"
  rm -rf "$folder"
  echo "sweep $bench at $corner"
  signoff sim "$config" "$bench" --corner "$corner" "$@" --out "$folder" > "$folder.log" 2>&1
  echo "$bench $corner $? signoff sim $config $bench --corner $corner${*:+ $*}" >> "$out/status.txt"
}
export -f one
export config out

runs | xargs -P "$jobs" -L 1 bash -c 'one "$@"' _
echo "sweeps done, status in $out/status.txt"

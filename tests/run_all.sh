#!/usr/bin/env bash
# Invarail test run
set -euo pipefail
cd "$(dirname "$0")/.."

# Build from source
echo "== build netlists, logic and layouts"
make -s netlist rtl model
make -s layout

# Project tests
echo "== pytest"
python3 -m pytest -q -s tests

# Sign-off on every configuration
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  start=$(date +%s)
  signoff run "$config" || status=$?
  echo "signoff run $config took $(( $(date +%s) - start )) s"
done

# Open items
echo "== signoff/pending"
cat signoff/pending
exit $status

#!/usr/bin/env bash
# The project's test command: unit tests, then signoff run on every configuration in signoff/.
set -uo pipefail
cd "$(dirname "$0")/.."

python3 -m pytest tests -q
unit=$?

status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config =="
  signoff run "$config"
  code=$?
  [ $code -eq 0 ] || status=$code
done

[ $unit -eq 0 ] || exit $unit
exit $status

#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh   pytest, then sign-off of every configuration
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build

python3 -m pytest -q
status=$?
if [ $status -ne 0 ]; then
  echo "pytest failed with exit code $status"
  exit $status
fi

echo "Open items (signoff/pending):"
grep -v '^\s*#' signoff/pending | sed '/^\s*$/d; s/^/  /'

failed=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  start=$(date +%s)
  signoff run "$config" | tee "build/$(basename "$config" .toml).signoff.log"
  code=${PIPESTATUS[0]}
  echo "$config took $(( $(date +%s) - start )) s, exit code $code"
  verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) failed=1 ;;
  esac
  [ $code -eq 0 ] || failed=1
done
exit $failed

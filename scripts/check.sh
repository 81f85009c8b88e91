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

# One configuration's sign-off, timed
signoff_config() {
  local config=$1 jobs=$2 name
  name=$(basename "$config" .toml)
  /usr/bin/time -f "%e %U %S" -o "build/$name.time" signoff run -j "$jobs" "$config" > "build/$name.signoff.log" 2>&1
  echo $? > "build/$name.code"
}

# The drawn cells' and the cold start's configurations run beside the loop's, one core each, and print
# when the loop's is done. The loop's configuration takes every core but one: the cold start's run holds
# that one for about its first hour, and the drawn cells' runs take minutes. With a simulation on every
# core each run is slower (the lock bench's settling run took 18.3 CPU minutes with three simulations on
# eight cores and 23 in a CI run with nine), but more of them run at once.
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=$((cores - 1))
configs=(signoff/dentil.toml)
for config in signoff/*.toml; do
  case "$config" in *.limits.toml|signoff/dentil.toml) continue ;; esac
  configs+=("$config")
  signoff_config "$config" 1 &
done
/usr/bin/time -f "%e %U %S" -o build/dentil.time signoff run -j "$cores" signoff/dentil.toml | tee build/dentil.signoff.log
echo "${PIPESTATUS[0]}" > build/dentil.code
wait
for config in "${configs[@]:1}"; do
  cat "build/$(basename "$config" .toml).signoff.log"
done

failed=0
summary=()
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  code=$(cat "build/$name.code" 2>/dev/null || echo 1)
  # GNU time writes a line about a non-zero exit status ahead of the figures
  read -r wall user system < <(tail -n 1 "build/$name.time") || { echo "no timing for $config"; failed=1; }
  minutes=$(awk -v w="${wall:-0}" -v u="${user:-0}" -v s="${system:-0}" \
            'BEGIN { printf "%.1f wall minutes, %.1f CPU minutes", w / 60, (u + s) / 60 }')
  summary+=("$config: $minutes, exit code $code")
  verdict=$(tail -n 1 "build/$name.signoff.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) failed=1 ;;
  esac
  [ "$code" -eq 0 ] || failed=1
done

echo "Time by configuration:"
printf '  %s\n' "${summary[@]}"
exit $failed

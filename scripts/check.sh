#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh   pytest and the sign-off of every configuration
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build

# pytest runs beside the sign-off and is reported at the end
python3 -m pytest -q > build/pytest.log 2>&1 &
pytest_job=$!

echo "Open items (signoff/pending):"
grep -v '^\s*#' signoff/pending | sed '/^\s*$/d; s/^/  /'

# One configuration's sign-off, timed
signoff_config() {
  local config=$1 jobs=$2 name
  name=$(basename "$config" .toml)
  /usr/bin/time -f "%e %U %S" -o "build/$name.time" signoff run -j "$jobs" "$config" > "build/$name.signoff.log" 2>&1
  echo $? > "build/$name.code"
}

# The other configurations run beside the loop's and print when it is done: the faults' two cores, the
# cold start's one for about an hour and the drawn cells' one for minutes. The loop's configuration takes
# every core but one, so that more runs share the cores than there are cores while the cold start and the
# faults run. Each run is then slower, but none waits (the lock bench's settling run took 18.3 CPU minutes
# with three simulations on eight cores and 23 in a CI run with nine).
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=$((cores - 1))
configs=(signoff/dentil.toml)
for config in signoff/*.toml; do
  case "$config" in *.limits.toml|signoff/dentil.toml) continue ;; esac
  configs+=("$config")
  jobs=1
  [ "$config" = signoff/faults.toml ] && jobs=2
  signoff_config "$config" "$jobs" &
done
/usr/bin/time -f "%e %U %S" -o build/dentil.time signoff run -j "$cores" signoff/dentil.toml | tee build/dentil.signoff.log
echo "${PIPESTATUS[0]}" > build/dentil.code
wait "$pytest_job"
pytest_status=$?
wait
for config in "${configs[@]:1}"; do
  cat "build/$(basename "$config" .toml).signoff.log"
done

failed=0
echo "pytest:"
cat build/pytest.log
if [ "$pytest_status" -ne 0 ]; then
  echo "pytest failed with exit code $pytest_status"
  failed=1
fi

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

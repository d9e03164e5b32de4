#!/usr/bin/env bash
# ============================================================================
# check.sh                  tests and sign-off runs side by side
# ============================================================================

# Each sign-off run gets its own share of the cores, and the tests run beside
# them, so the whole check lasts about as long as its longest part. Logs go to
# build/check and are printed once everything has ended.
set -u
cd "$(dirname "$0")/.."

out=build/check
rm -rf "$out"
mkdir -p "$out"

# cores of each configuration
jobs_of() {
    case $1 in
        bunip)      echo "${CHECK_JOBS_BUNIP:-3}" ;;
        bunip_safe) echo "${CHECK_JOBS_SAFE:-4}" ;;
        *)          echo 1 ;;
    esac
}

# start
declare -A pids
stamp() { date -u '+%Y-%m-%d %H:%M:%S UTC'; }
echo "check: started $(stamp)"

( echo "test: started $(stamp)"
  ${PYTHON:-python3} -m unittest discover -s tests -p 'test_*.py' -v 2>&1
  status=$?
  echo "test: ended $(stamp), exit status $status"
  exit $status ) > "$out/test.log" 2>&1 &
pids[test]=$!

for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    jobs=$(jobs_of "$name")
    ( echo "$name: started $(stamp), $jobs cores"
      signoff run "$config" -j "$jobs" 2>&1
      status=$?
      echo "$name: ended $(stamp), exit status $status"
      exit $status ) > "$out/$name.log" 2>&1 &
    pids[$name]=$!
done

# wait and report
failed=()
for name in "${!pids[@]}"; do
    wait "${pids[$name]}" || failed+=("$name")
done
for log in "$out"/test.log "$out"/bunip*.log; do
    echo "==== $log"
    cat "$log"
done
echo "---- signoff/pending"
cat signoff/pending
echo "check: ended $(stamp)"
if [ ${#failed[@]} -gt 0 ]; then
    echo "check: failed: ${failed[*]}"
    exit 1
fi

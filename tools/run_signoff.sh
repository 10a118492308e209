#!/usr/bin/env bash
# run_signoff.sh: signoff run on every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

# A whole-macro run takes about 2.6 GB, so seven side by side fit the machine's 23 GB.
JOBS="${JOBS:-7}"
mkdir -p build
signed=0; failed=0; verdicts=""

for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  name="$(basename "$cfg" .toml)"
  log="build/signoff-$name.log"
  echo "== signoff run $cfg -j $JOBS"
  signoff run "$cfg" -j "$JOBS" 2>&1 | tee "$log"
  status=${PIPESTATUS[0]}

  # only a last line of SIGNOFF PASS is signed off; a non-zero exit fails the tests
  verdict="$(tail -n 1 "$log")"
  verdicts="$verdicts $name $verdict,"
  case "$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*) signed=$((signed + 1)) ;; esac
  [ "$status" -ne 0 ] && failed=$((failed + 1))
done

echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no pending list)"; fi
echo "signoff:${verdicts%,}"
echo "signoff: $signed signed off (SIGNOFF PASS), $failed failed"
[ "$failed" -eq 0 ]

#!/usr/bin/env bash
# The project's test command: signoff run, whole, on each configuration in signoff/, then
# the pending list. Exits non-zero when a configuration fails (SIGNOFF FAIL or ERROR).
# JOBS: parallel simulations; a whole-macro run takes about 2.6 GB, so the default keeps
# seven side by side within the machine's 23 GB.
set -uo pipefail
cd "$(dirname "$0")/.."
JOBS="${JOBS:-7}"
passed=0; failed=0
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  echo "== signoff run $cfg -j $JOBS"
  if signoff run "$cfg" -j "$JOBS"; then passed=$((passed + 1)); else failed=$((failed + 1)); fi
done
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no pending list)"; fi
echo "signoff: $passed passed, $failed failed"
[ "$failed" -eq 0 ]

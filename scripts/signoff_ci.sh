#!/usr/bin/env bash
# Runs signoff on the project's configuration, whole, prints the list of open items, and fails
# on SIGNOFF FAIL or SIGNOFF ERROR (signoff's own exit code, and its last line).
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
signoff run signoff/haglo.toml 2>&1 | tee build/signoff.log
status=${PIPESTATUS[0]}
echo
echo "== signoff/pending: the open items =="
cat signoff/pending
last=$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1)
echo
echo "last line: ${last:-none}"
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
  *) echo "signoff did not pass or stay open"; exit 1 ;;
esac
exit "$status"

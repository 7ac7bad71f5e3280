#!/usr/bin/env bash
# Runs signoff on the project's configurations, whole: signoff/sspd.toml (the drawn detector's DRC,
# LVS, extraction, its own row and the layout fault, about 4 minutes on 2 cores) beside
# signoff/haglo.toml; prints the list of open items, and fails on SIGNOFF FAIL or SIGNOFF ERROR of
# either (signoff's own exit code, and its last line).
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
signoff run signoff/sspd.toml -j 2 > build/signoff_sspd.log 2>&1 &
sspd=$!
signoff run signoff/haglo.toml 2>&1 | tee build/signoff.log
status=${PIPESTATUS[0]}
wait "$sspd"
sspd_status=$?
echo
echo "== signoff run signoff/sspd.toml =="
cat build/signoff_sspd.log
echo
echo "== signoff/pending: the open items =="
cat signoff/pending
failed=0
for log in build/signoff_sspd.log build/signoff.log; do
  last=$(grep -E '^SIGNOFF ' "$log" | tail -n 1)
  echo
  echo "last line of $log: ${last:-none}"
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff did not pass or stay open"; failed=1 ;;
  esac
done
[ "$failed" -eq 0 ] || exit 1
[ "$sspd_status" -eq 0 ] || exit "$sspd_status"
exit "$status"

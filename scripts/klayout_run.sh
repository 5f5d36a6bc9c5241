#!/usr/bin/env bash
# ==============================================================================
# klayout_run.sh  one layout script in KLayout, failing on any error
# ==============================================================================
# KLayout reports an error in a script or in the kit's PCell library and still
# exits 0, and the layout it writes is then wrong. The kit's library has
# failed to load in one of several KLayout runs started at the same moment
# (via_stack_code without via_stack), so a run with an error is made once
# more before the script fails.
set -euo pipefail
export KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
for attempt in 1 2; do
  klayout -zz -r "$1" 2>&1 | tee "$log"
  grep -q "ERROR" "$log" || exit 0
  echo "klayout_run: $1 reported an error (run $attempt)" >&2
done
exit 1

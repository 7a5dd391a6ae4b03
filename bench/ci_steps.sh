#!/usr/bin/env bash
# ------------------------------------------------------------------
# ci_steps.sh  step times of one .ci/run log as a short report
# ------------------------------------------------------------------
# usage: bash bench/ci_steps.sh LOG "RUN DESCRIPTION" > reports/ci_time.txt
set -euo pipefail
log=$1
run=$2
grep -q '^==== ci: whole run in ' "$log" || { echo "ci_steps: $log has no whole-run line" >&2; exit 1; }
echo "# time of each .ci/run step, from the log of $run"
echo "# written by bash bench/ci_steps.sh"
printf '%-66s %8s\n' step seconds
sed -nE 's/^==== ci: (.*) (passed|FAILED|done) in ([0-9]+) s$/\1|\3/p; s/^==== ci: (whole run) in ([0-9]+) s$/\1|\2/p' "$log" |
    while IFS='|' read -r name seconds; do
        printf '%-66s %8s\n' "$name" "$seconds"
    done

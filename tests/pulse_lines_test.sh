#!/usr/bin/env bash
# Runs scripts/check/pulse_lines.py on the report cases in tests/cases/ and checks its verdicts.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
status=0
expect() {
    local want=$1 case=$2 rc=0
    python3 scripts/check/pulse_lines.py "tests/cases/$case" > /dev/null 2>&1 || rc=$?
    if [ "$rc" -ne "$want" ]; then
        echo "pulse_lines_test: $case exited $rc, expected $want" >&2
        status=1
    fi
}

expect 0 pulse_lines_exact.json
expect 1 pulse_lines_gained.json
# a grid point is ramp-limited only where every side state is, whichever comes first
expect 0 pulse_lines_side_first.json
expect 0 pulse_lines_side_last.json
expect 1 pulse_lines_unsearched.json
# a report without tables is whole only where its constraints were left out as a class
expect 0 pulse_lines_class_left_out.json
expect 1 pulse_lines_no_tables.json
# or where each pulse-width table was left out by name, and not where one of them was kept
expect 0 pulse_lines_each_left_out.json
expect 1 pulse_lines_one_kept.json
expect 1 no_such_report.json
expect 1 scenario_garbled.xml
exit $status

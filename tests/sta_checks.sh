#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

script=scripts/sta/recovery_removal.tcl
sample=samples/ebbage_hd_seq__tt_025C_1v80.extracted.whole.lib
scratch="${TMPDIR:-/tmp}/ebbage_sta_checks.$$"

if ! command -v sta > /dev/null; then
    echo "sta_checks: sta is not on PATH" >&2
    exit 1
fi

mkdir -p "$scratch"
trap 'rm -rf "$scratch"' EXIT

# Each timing group is held until its braces close, then written, dropped or written again. The
# sample's own recovery group is always dropped and the removal group written in its place as
# recovery, so the copies do not depend on which of the two checks the sample holds.
doctor() {
    awk -v mode="$1" '
        /^ *timing \(\) \{$/ { group = $0 "\n"; depth = 1; next }
        depth > 0 {
            group = group $0 "\n"
            depth += gsub(/\{/, "{") - gsub(/\}/, "}")
            if (depth == 0) {
                recovery = group ~ /timing_type : "recovery_rising";/
                removal = group ~ /timing_type : "removal_rising";/
                if (recovery)
                    next
                if (!removal || mode != "no_removal")
                    printf "%s", group
                if (removal && mode != "no_recovery") {
                    sub(/removal_rising/, "recovery_rising", group)
                    printf "%s", group
                }
            }
            next
        }
        { print }
    ' "$sample"
}

doctor both > "$scratch/both.lib"
doctor no_recovery > "$scratch/no_recovery.lib"
doctor no_removal > "$scratch/no_removal.lib"

for pair in "both 1 1" "no_recovery 0 1" "no_removal 1 0"; do
    read -r name recoveries removals <<< "$pair"
    if [ "$(grep -c 'timing_type : "recovery_rising";' "$scratch/$name.lib")" -ne "$recoveries" ] ||
       [ "$(grep -c 'timing_type : "removal_rising";' "$scratch/$name.lib")" -ne "$removals" ]; then
        echo "sta_checks: the doctored copy $name does not hold the groups it should" >&2
        exit 1
    fi
done

status=0

check() {
    local name=$1 liberty=$2 expect=$3 message=$4
    local output rc=0
    output=$(LIBERTY="$liberty" timeout 120 sta -no_init -no_splash -exit "$script" 2>&1) || rc=$?

    if [ "$expect" = pass ] && [ "$rc" -eq 0 ] && grep -qF "$message" <<< "$output"; then
        echo "sta_checks: $name passes as expected: $message"
    elif [ "$expect" = fail ] && [ "$rc" -ne 0 ] && [ "$rc" -ne 124 ] && grep -qF "$message" <<< "$output"; then
        echo "sta_checks: $name fails as expected (exit $rc): $(grep -F "$message" <<< "$output" | head -n 1)"
    else
        echo "sta_checks: $name should $expect with '$message' but exited $rc; its output follows" >&2
        echo "$output" >&2
        status=1
    fi
}

check "sample with both tables" "$scratch/both.lib" pass "recovery and removal checks found at f1/RESET_B"
check "sample without recovery" "$scratch/no_recovery.lib" fail "no recovery check at f1/RESET_B"
check "sample without removal" "$scratch/no_removal.lib" fail "no removal check at f1/RESET_B"
check "missing Liberty" "$scratch/missing.lib" fail "no readable Liberty at $scratch/missing.lib"

exit $status

#!/usr/bin/env bash
# Runs make aged-report and make lists in a scratch copy of the Makefile, and checks that the report
# alone reaches standard output, that RUN is required, and that a missing input is named with the
# target that writes it.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cases="$root/tests/cases"
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
project="$scratch/project"
mkdir -p "$project/scripts"
cp "$root/Makefile" "$project/"
cp -r "$root/scripts/report" "$project/scripts/"
cell=sky130_fd_sc_hd__dfrtp_1
fresh=tt_025C_1v80
aged=ten_year_tt_125C_1v62
unshifted=ten_year_unshifted_tt_125C_1v62
run_text="The cut-down reports and libraries of tests/cases."
status=0

# as from a shell, since the outer make of a ctest run would have this one name its directory
run() {
    (cd "$project" && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make "$@") > "$scratch/out" 2> "$scratch/err"
}

place() {
    mkdir -p "$project/$(dirname "$2")"
    cp "$cases/$1" "$project/$2"
}

# a refusal: no standard output, a failure and the message on standard error
refused() {
    local name=$1 message=$2 rc=0
    shift 2
    run "$@" || rc=$?
    if [ "$rc" -eq 0 ] || [ -s "$scratch/out" ] || ! grep -qF -- "$message" "$scratch/err"; then
        echo "make_messages_test: $name exited $rc, expected a failure with no output and '$message'" >&2
        cat "$scratch/out" "$scratch/err" >&2
        status=1
    else
        echo "make_messages_test: $name: $(grep -F -- "$message" "$scratch/err")"
    fi
}

refused "aged-report without RUN" "make aged-report needs RUN=..." aged-report
refused "aged-report before any run" "build/reports/extracted/$fresh/$cell.json is missing; make sample writes it" \
    aged-report RUN="$run_text"
place aged_fresh.json "build/reports/extracted/$fresh/$cell.json"
refused "aged-report before the fresh library" \
    "build/lib/extracted/$fresh/ebbage_hd_seq__$fresh.lib is missing; make sample writes it" aged-report RUN="$run_text"
place aged_fresh.lib "build/lib/extracted/$fresh/ebbage_hd_seq__$fresh.lib"
refused "aged-report before the aged run" "build/reports/extracted/$aged/$cell.json is missing; make aged writes it" \
    aged-report RUN="$run_text"
place aged_aged.json "build/reports/extracted/$aged/$cell.json"
place aged_aged.lib "build/lib/extracted/$aged/ebbage_hd_seq__$aged.lib"
refused "aged-report without the shift table" "build/reports/extracted/$aged/$cell.shifts.md is missing; make aged writes it" \
    aged-report RUN="$run_text"
place aged_shifts.md "build/reports/extracted/$aged/$cell.shifts.md"
refused "aged-report before the unshifted run" \
    "build/reports/extracted/$unshifted/$cell.json is missing; make aged with the SCENARIO whose final state is $unshifted writes it" \
    aged-report RUN="$run_text" UNSHIFTED="$unshifted"
place aged_unshifted.json "build/reports/extracted/$unshifted/$cell.json"
place aged_unshifted.lib "build/lib/extracted/$unshifted/ebbage_hd_seq__$unshifted.lib"

# the report alone, without -s
rc=0
run aged-report RUN="$run_text" UNSHIFTED="$unshifted" || rc=$?
if [ "$rc" -ne 0 ] || ! diff -u "$cases/aged_expected.md" "$scratch/out" > "$scratch/diff"; then
    echo "make_messages_test: aged-report exited $rc or its output differs from aged_expected.md" >&2
    cat "$scratch/err" "$scratch/diff" >&2
    status=1
else
    echo "make_messages_test: aged-report writes aged_expected.md and nothing else to standard output"
fi

# make lists names each input before it builds anything
rm -rf "$project/build"
refused "lists before make plain" "build/lib/plain/$fresh/ebbage_hd_seq__$fresh.lib is missing; make plain writes it" lists
place aged_fresh.lib "build/lib/plain/$fresh/ebbage_hd_seq__$fresh.lib"
refused "lists before make sample" "build/lib/extracted/$fresh/ebbage_hd_seq__$fresh.lib is missing; make sample writes it" lists
place aged_fresh.lib "build/lib/extracted/$fresh/ebbage_hd_seq__$fresh.lib"
refused "lists without a report" "build/reports/ holds no report; make sample, make aged and make plain write them" lists
if [ -e "$project/build/release" ]; then
    echo "make_messages_test: make lists configured a build before it found its inputs missing" >&2
    status=1
fi
exit $status

#!/usr/bin/env bash
# Runs ebbage characterise on inputs that must stop it before any simulation, and checks that every
# earlier file stays byte for byte as it was and that no file or folder is added.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
ebbage="$1"
scratch="${TMPDIR:-/tmp}/ebbage_outputs.$$"
mkdir -p "$scratch/cells" "$scratch/reports"
trap 'rm -rf "$scratch"' EXIT

cell=sky130_fd_sc_hd__dfrtp_1
printf 'library (earlier) {\n}\n' > "$scratch/earlier.lib"
printf '{"cell": "earlier"}\n' > "$scratch/reports/$cell.json"
cp "$scratch/earlier.lib" "$scratch/earlier.copy"
cp "$scratch/reports/$cell.json" "$scratch/report.copy"
cp "$root/cells/$cell.toml" "$scratch/cells/"

# netlists of an earlier run, which a refused run must leave as they were
aged=ten_year_tt_125C_1v62
mkdir -p "$scratch/build/netlists/extracted/$aged" "$scratch/build/netlists/plain/$aged" "$scratch/build/netlists/plain"
printf '* earlier extracted aged netlist\n' > "$scratch/build/netlists/extracted/$aged/$cell.sp"
printf '* earlier plain aged netlist\n' > "$scratch/build/netlists/plain/$aged/$cell.sp"
printf '* earlier plain netlist\n' > "$scratch/build/netlists/plain/$cell.sp"
mkdir -p "$scratch/folder.lib"
printf 'not a folder\n' > "$scratch/reports_file"
sed 's/^group = "ff"$/group = "flipflop"/' "$root/cells/$cell.toml" > "$scratch/cells/nokit__flipflop.toml"
sed 's/^name = "CLK"$/name = "CLK"\nclok = true/' "$root/cells/$cell.toml" > "$scratch/cells/nokit__clok.toml"

status=0
# the earlier Liberty and reports are named unless a case names its own
expect_refusal() {
    local name=$1 message=$2
    shift 2
    refusal "$name" "$message" --output earlier.lib --reports reports "$@"
}

refusal() {
    local name=$1 message=$2
    shift 2
    local output rc=0 before after
    before=$(cd "$scratch" && find . -type f -exec sha256sum {} + | sort; find . -type d | sort)
    output=$(cd "$scratch" && "$ebbage" characterise "$@" 2>&1) || rc=$?
    after=$(cd "$scratch" && find . -type f -exec sha256sum {} + | sort; find . -type d | sort)
    if [ "$rc" -ne 1 ] || ! grep -qF -- "$message" <<< "$output"; then
        echo "outputs_test: $name should stop with '$message' but exited $rc: $output" >&2
        status=1
    elif grep -q '^stage ' <<< "$output"; then
        echo "outputs_test: $name simulated before it stopped: $output" >&2
        status=1
    elif ! cmp -s "$scratch/earlier.lib" "$scratch/earlier.copy" || ! cmp -s "$scratch/reports/$cell.json" "$scratch/report.copy"; then
        echo "outputs_test: $name changed the earlier Liberty or report" >&2
        status=1
    elif [ "$before" != "$after" ]; then
        echo "outputs_test: $name changed, added or removed a file or folder:" >&2
        diff <(echo "$before") <(echo "$after") >&2 || true
        status=1
    else
        echo "outputs_test: $name stops before simulating: $(grep -F -- "$message" <<< "$output" | head -n 1)"
    fi
}

expect_refusal "a cell given twice" "given twice" --cell "$cell" --cell "$cell"
expect_refusal "a storage group unknown to Liberty" "flipflop" --cell nokit__flipflop
expect_refusal "an unknown key in a pin" "clok" --cell nokit__clok
expect_refusal "a cell with no template" "no cell template for nokit__missing" --cell nokit__missing
expect_refusal "a misspelt cell" "the nearest name is $cell" --cell sky130_fd_sc_hd__dfrtp_l
expect_refusal "tables left out without a reason" "--leave-out-reason" --cell "$cell" --leave-out setup_rising
expect_refusal "a reason without tables" "--leave-out-reason" --cell "$cell" --leave-out-reason "for time"
expect_refusal "a timing type the cell lacks" "--leave-out setup_falling" --cell "$cell" --netlist plain \
    --leave-out setup_falling --leave-out-reason "for time"

# the kit step reads signoff's comparison of the earlier library before it simulates
printf 'cell,arc,timing_type,table,index,own_ps,kit_ps\r\n' > "$scratch/no_cell.csv"
printf 'cell,arc,table,own_ps,kit_ps\n' > "$scratch/garbled.csv"
expect_refusal "a missing kit comparison" "nokit.csv" --cell "$cell" --kit-reference nokit.csv --kit-median-bound 10 \
    --kit-library earlier.lib
expect_refusal "a kit comparison of another form" "garbled.csv:1" --cell "$cell" --kit-reference garbled.csv \
    --kit-median-bound 10 --kit-library earlier.lib
expect_refusal "a kit comparison without the cell" "no constraint entry of $cell" --cell "$cell" \
    --kit-reference no_cell.csv --kit-median-bound 10 --kit-library earlier.lib
expect_refusal "a missing compared library" "nokit.lib" --cell "$cell" --kit-reference no_cell.csv \
    --kit-median-bound 10 --kit-library nokit.lib
expect_refusal "a kit bound of zero" "--kit-median-bound is 0" --cell "$cell" --kit-reference no_cell.csv \
    --kit-median-bound 0 --kit-library earlier.lib
expect_refusal "a kit comparison without its bound" "--kit-median-bound" --cell "$cell" --kit-reference no_cell.csv \
    --kit-library earlier.lib
expect_refusal "a kit comparison without its library" "--kit-library" --cell "$cell" --kit-reference no_cell.csv \
    --kit-median-bound 10
expect_refusal "a kit comparison of an aged corner" "an aged corner has none" --cell "$cell" \
    --scenario "$root/scenarios/ten_year.xml" --kit-reference no_cell.csv --kit-median-bound 10 --kit-library earlier.lib

# an aged corner starts from the fresh report of the same cell, style and netlist
mkdir -p "$scratch/fresh"
printf '{"cell": "%s", "style": "extracted", "netlist_hash": "0"}\n' "$cell" > "$scratch/fresh/$cell.json"
expect_refusal "a missing fresh report" "nofresh/$cell.json" --cell "$cell" --netlist plain \
    --scenario "$root/scenarios/ten_year.xml" --fresh nofresh
expect_refusal "a fresh report of another netlist" "not of the plain $cell netlist" --cell "$cell" --netlist plain \
    --scenario "$root/scenarios/ten_year.xml" --fresh fresh

# options that are checked before work starts
expect_refusal "no job" "--jobs is 0" --cell "$cell" --netlist plain --jobs 0
expect_refusal "an unknown netlist style" "--netlist is 'flat'" --cell "$cell" --netlist flat
expect_refusal "an empty scenario" "--scenario is empty" --cell "$cell" --netlist plain --scenario ""
expect_refusal "fresh reports without a scenario" "only with --scenario" --cell "$cell" --netlist plain --fresh fresh
refusal "an output that is a folder" "folder.lib is a folder" --cell "$cell" --netlist plain --output folder.lib \
    --reports reports
refusal "an output that cannot be written" "/proc/ebbage.lib cannot be written" --cell "$cell" --netlist plain \
    --output /proc/ebbage.lib --reports reports
refusal "reports that are a file" "reports_file is a file" --cell "$cell" --netlist plain --output earlier.lib \
    --reports reports_file

# an aged run with other shifts and a missing fresh folder, and a plain aged run beside an
# extracted one, leave every netlist as it was
sed 's/device="X18" mv="34"/device="X12" mv="60"/' "$root/scenarios/ten_year.xml" > "$scratch/other_shifts.xml"
expect_refusal "other shifts without fresh reports" "nofresh/$cell.json" --cell "$cell" --netlist plain \
    --scenario other_shifts.xml --fresh nofresh
expect_refusal "a plain aged run beside an extracted one" "not of the plain $cell netlist" --cell "$cell" \
    --netlist plain --scenario "$root/scenarios/ten_year.xml" --fresh fresh

if [ -n "$(find "$scratch" -name '*.tmp')" ]; then
    echo "outputs_test: a temporary file was left behind" >&2
    status=1
fi
exit $status

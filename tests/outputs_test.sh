#!/usr/bin/env bash
# Runs ebbage characterise on inputs that must stop it before any simulation, and checks that an
# earlier Liberty and report stay byte for byte as they were.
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
sed 's/^group = "ff"$/group = "flipflop"/' "$root/cells/$cell.toml" > "$scratch/cells/nokit__flipflop.toml"
sed 's/^name = "CLK"$/name = "CLK"\nclok = true/' "$root/cells/$cell.toml" > "$scratch/cells/nokit__clok.toml"

status=0
expect_refusal() {
    local name=$1 message=$2
    shift 2
    local output rc=0
    output=$(cd "$scratch" && "$ebbage" characterise --output earlier.lib --reports reports "$@" 2>&1) || rc=$?
    if [ "$rc" -ne 1 ] || ! grep -qF -- "$message" <<< "$output"; then
        echo "outputs_test: $name should stop with '$message' but exited $rc: $output" >&2
        status=1
    elif grep -q '^stage ' <<< "$output"; then
        echo "outputs_test: $name simulated before it stopped: $output" >&2
        status=1
    elif ! cmp -s "$scratch/earlier.lib" "$scratch/earlier.copy" || ! cmp -s "$scratch/reports/$cell.json" "$scratch/report.copy"; then
        echo "outputs_test: $name changed the earlier Liberty or report" >&2
        status=1
    else
        echo "outputs_test: $name stops before simulating: $(grep -F -- "$message" <<< "$output" | head -n 1)"
    fi
}

expect_refusal "a cell given twice" "given twice" --cell "$cell" --cell "$cell"
expect_refusal "a storage group unknown to Liberty" "flipflop" --cell nokit__flipflop
expect_refusal "an unknown key in a pin" "clok" --cell nokit__clok
expect_refusal "a cell with no template" "nokit__missing" --cell nokit__missing
expect_refusal "tables left out without a reason" "--leave-out-reason" --cell "$cell" --leave-out setup_rising
expect_refusal "a reason without tables" "--leave-out-reason" --cell "$cell" --leave-out-reason "for time"
expect_refusal "a timing type the cell lacks" "--leave-out setup_falling" --cell "$cell" --netlist plain \
    --leave-out setup_falling --leave-out-reason "for time"

# the kit step reads signoff's comparison of the earlier library before it simulates
printf 'cell,arc,timing_type,table,index,own_ps,kit_ps\r\n' > "$scratch/no_cell.csv"
printf 'cell,arc,table,own_ps,kit_ps\n' > "$scratch/garbled.csv"
expect_refusal "a missing kit comparison" "nokit.csv" --cell "$cell" --kit-reference nokit.csv --kit-median-bound 10
expect_refusal "a kit comparison of another form" "garbled.csv:1" --cell "$cell" --kit-reference garbled.csv \
    --kit-median-bound 10
expect_refusal "a kit comparison without the cell" "no constraint entry of $cell" --cell "$cell" \
    --kit-reference no_cell.csv --kit-median-bound 10
expect_refusal "a kit bound of zero" "--kit-median-bound is 0" --cell "$cell" --kit-reference no_cell.csv \
    --kit-median-bound 0
expect_refusal "a kit comparison without its bound" "--kit-median-bound" --cell "$cell" --kit-reference no_cell.csv
expect_refusal "a kit comparison of an aged corner" "an aged corner has none" --cell "$cell" \
    --scenario "$root/scenarios/ten_year.xml" --kit-reference no_cell.csv --kit-median-bound 10

# an aged corner starts from the fresh report of the same cell, style and netlist
mkdir -p "$scratch/fresh"
printf '{"cell": "%s", "style": "extracted", "netlist_hash": "0"}\n' "$cell" > "$scratch/fresh/$cell.json"
expect_refusal "a missing fresh report" "nofresh/$cell.json" --cell "$cell" --netlist plain \
    --scenario "$root/scenarios/ten_year.xml" --fresh nofresh
expect_refusal "a fresh report of another netlist" "not of the plain $cell netlist" --cell "$cell" --netlist plain \
    --scenario "$root/scenarios/ten_year.xml" --fresh fresh

if [ -n "$(find "$scratch" -name '*.tmp')" ]; then
    echo "outputs_test: a temporary file was left behind" >&2
    status=1
fi
exit $status

#!/usr/bin/env bash
# Runs scripts/report/aged.py on the report cases in tests/cases/, compares its Markdown with the
# expected files and checks that it fails, naming the file, where it cannot write a true report.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
cases=tests/cases
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
status=0

run() {
    python3 scripts/report/aged.py --shifts "$cases/aged_shifts.md" \
        --run "The cut-down reports and libraries of tests/cases." "$@" > "$scratch/out.md" 2> "$scratch/err"
}

report() {
    local expected=$1 rc=0
    shift
    run "$@" || rc=$?
    if [ "$rc" -ne 0 ] || ! diff -u "$cases/$expected" "$scratch/out.md" > "$scratch/diff"; then
        echo "aged_report_test: exited $rc or differs from $expected, with $*" >&2
        cat "$scratch/err" "$scratch/diff" >&2
        status=1
    fi
}

fails() {
    local message=$1 rc=0
    shift
    run "$@" || rc=$?
    if [ "$rc" -ne 1 ] || [ -s "$scratch/out.md" ] || ! grep -qF -- "$message" "$scratch/err"; then
        echo "aged_report_test: exited $rc, expected 1 with no report and a message holding '$message', with $*" >&2
        cat "$scratch/err" >&2
        status=1
    fi
}

# later options override earlier ones, so each case names only what it changes
main=(--fresh "$cases/aged_fresh.json" --aged "$cases/aged_aged.json"
      --fresh-lib "$cases/aged_fresh.lib" --aged-lib "$cases/aged_aged.lib"
      --unshifted "$cases/aged_unshifted.json" --unshifted-lib "$cases/aged_unshifted.lib")

report aged_expected.md "${main[@]}"
# every pick again with the searches of each report in the opposite order
mkdir -p "$scratch/reversed"
for name in aged_fresh aged_aged aged_unshifted; do
    python3 -c 'import json, sys
report = json.load(open(sys.argv[1]))
for table in report["constraints"].values():
    table["searches"].reverse()
json.dump(report, open(sys.argv[2], "w"))' "$cases/$name.json" "$scratch/reversed/$name.json" || status=1
done
report aged_expected.md "${main[@]}" --fresh "$scratch/reversed/aged_fresh.json" \
    --aged "$scratch/reversed/aged_aged.json" --unshifted "$scratch/reversed/aged_unshifted.json"
report aged_expected.md "${main[@]}" --aged-lib "$cases/aged_aged_relaid.lib"
report aged_all_left_out_expected.md --fresh "$cases/aged_fresh_all_left_out.json" --aged "$cases/aged_aged.json" \
    --fresh-lib "$cases/aged_fresh_all_left_out.lib" --aged-lib "$cases/aged_aged.lib"

fails "$cases/aged_unbalanced.lib:1: library group" "${main[@]}" --aged-lib "$cases/aged_unbalanced.lib"
fails "$cases/aged_unterminated.lib:103: a string" "${main[@]}" --aged-lib "$cases/aged_unterminated.lib"
fails "$cases/aged_no_such.lib: No such file" "${main[@]}" --aged-lib "$cases/aged_no_such.lib"
fails "$cases/aged_no_such.json: " "${main[@]}" --fresh "$cases/aged_no_such.json"
fails "$cases/aged_no_table.json: holds no table \`CLK min_pulse_width rise_constraint\`" \
    "${main[@]}" --aged "$cases/aged_no_table.json"
fails "$cases/aged_no_arc.lib: has no cell_fall table of Q from RESET_B (clear)" \
    "${main[@]}" --aged-lib "$cases/aged_no_arc.lib"
fails "$cases/aged_unshifted.lib: holds \`CLK min_pulse_width fall_constraint\`, which $cases/aged_aged.json lists" \
    "${main[@]}" --aged-lib "$cases/aged_unshifted.lib"
# rows that cannot be placed are named, never dropped
fails "$cases/aged_off_grid.json: \`RESET_B removal_rising rise_constraint\` has a search at related slew 0.49 ns" \
    "${main[@]}" --aged "$cases/aged_off_grid.json"
fails "$cases/aged_other_index.lib: the cell_rise table of Q from CLK (rising_edge) has no entry at input slew 1.5 ns" \
    "${main[@]}" --aged-lib "$cases/aged_other_index.lib"

python3 tests/liberty_parser_test.py || status=1
exit $status

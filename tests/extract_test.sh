#!/usr/bin/env bash
# Runs make extract in a scratch copy of the Makefile with tests/cases/signoff_stub.sh as signoff,
# and checks that a failed extraction leaves every earlier netlist byte for byte, that a good one
# replaces it, and that signoff gets a writable HOME under build/ where the shell gives none.
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch/bin"
ln -s "$root/tests/cases/signoff_stub.sh" "$scratch/bin/signoff"
cell=sky130_fd_sc_hd__dfrtp_1
other=sky130_fd_sc_hd__dfxtp_1
status=0

# a project folder with earlier netlists of the given cells
project() {
    rm -rf "$scratch/project" "$scratch/earlier"
    mkdir -p "$scratch/project/build/extracted" "$scratch/earlier"
    cp "$root/Makefile" "$scratch/project/"
    local name
    for name in "$@"; do
        printf '* earlier extraction of %s\n.subckt %s\n.ends\n' "$name" "$name" \
            > "$scratch/project/build/extracted/$name.spice"
        cp -p "$scratch/project/build/extracted/$name.spice" "$scratch/earlier/"
    done
}

# HOME is unset unless a case gives one, and the outer make of a ctest run must not reach this one
extract() {
    local outcome=$1 home=$2
    shift 2
    local setting=(-u HOME)
    [ "$home" = unset ] || setting=("HOME=$home")
    (cd "$scratch/project" && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS "${setting[@]}" PATH="$scratch/bin:$PATH" \
        SIGNOFF_STUB="$outcome" make extract "$@") > "$scratch/out" 2>&1
}

fail() {
    echo "extract_test: $1" >&2
    cat "$scratch/out" >&2
    status=1
}

same_as_earlier() {
    local name
    for name in "$@"; do
        if ! cmp -s "$scratch/earlier/$name.spice" "$scratch/project/build/extracted/$name.spice"; then
            return 1
        fi
    done
}

nothing_kept() {
    [ ! -e "$scratch/project/build/extracted.kept" ]
}

# a failed extraction of one cell
project "$cell"
if extract fail unset; then
    fail "a failed extraction exited 0"
elif ! same_as_earlier "$cell"; then
    fail "a failed extraction did not leave the earlier netlist byte for byte"
elif ! grep -qF "make extract: put the earlier build/extracted/$cell.spice back" "$scratch/out"; then
    fail "a failed extraction did not say that it put the earlier netlist back"
elif ! nothing_kept; then
    fail "a failed extraction left build/extracted.kept behind"
else
    echo "extract_test: a failed extraction leaves the earlier netlist: $(sha256sum < "$scratch/project/build/extracted/$cell.spice")"
fi

# HOME unset, as in the failed extraction above
if [ "$(cat "$scratch/project/build/stub.home" 2>/dev/null)" != "$scratch/project/build/home writable" ]; then
    fail "with HOME unset signoff saw HOME as '$(cat "$scratch/project/build/stub.home" 2>/dev/null)'"
else
    echo "extract_test: with HOME unset signoff gets build/home"
fi

# a good extraction
project "$cell"
if ! extract pass /nonexistent; then
    fail "a good extraction failed"
elif [ "$(cat "$scratch/project/build/extracted/$cell.spice")" != "* new extraction of $cell" ]; then
    fail "a good extraction did not replace the earlier netlist"
elif ! nothing_kept; then
    fail "a good extraction left build/extracted.kept behind"
elif [ "$(cat "$scratch/project/build/stub.home")" != "$scratch/project/build/home writable" ]; then
    fail "with HOME not a folder signoff saw HOME as '$(cat "$scratch/project/build/stub.home")'"
else
    echo "extract_test: a good extraction replaces the earlier netlist, and a HOME that is no folder gives way to build/home"
fi

# a HOME that can be written stays
project "$cell"
mkdir -p "$scratch/home"
if ! extract pass "$scratch/home"; then
    fail "a good extraction with a writable HOME failed"
elif [ "$(cat "$scratch/project/build/stub.home")" != "$scratch/home writable" ]; then
    fail "a writable HOME reached signoff as '$(cat "$scratch/project/build/stub.home")'"
else
    echo "extract_test: a writable HOME reaches signoff as it is"
fi

# a failed extraction of two cells
project "$cell" "$other"
if extract fail unset SAMPLE_CELLS="$cell $other"; then
    fail "a failed extraction of two cells exited 0"
elif ! same_as_earlier "$cell" "$other" || ! nothing_kept; then
    fail "a failed extraction of two cells did not leave both earlier netlists alone"
else
    echo "extract_test: a failed extraction of two cells leaves both earlier netlists"
fi

# a failed extraction of every cell with a layout
project "$cell" "$other"
if extract fail unset SAMPLE_CELLS=; then
    fail "a failed extraction of every cell exited 0"
elif ! same_as_earlier "$cell" "$other" || ! nothing_kept; then
    fail "a failed extraction of every cell did not leave the earlier netlists alone"
else
    echo "extract_test: a failed extraction of every cell leaves the earlier netlists"
fi

# an interrupted extraction left its copy aside and no netlist
project "$cell"
mkdir -p "$scratch/project/build/extracted.kept"
mv "$scratch/project/build/extracted/$cell.spice" "$scratch/project/build/extracted.kept/"
if extract fail unset; then
    fail "a failed extraction after an interrupted one exited 0"
elif ! same_as_earlier "$cell" || ! nothing_kept; then
    fail "a failed extraction after an interrupted one did not put back the copy kept aside"
else
    echo "extract_test: a failed extraction after an interrupted one puts back the copy kept aside"
fi

# a first extraction that fails has nothing to put back
project
if extract fail unset; then
    fail "a failed first extraction exited 0"
elif [ -e "$scratch/project/build/extracted/$cell.spice" ] || ! nothing_kept; then
    fail "a failed first extraction left a netlist or a copy"
else
    echo "extract_test: a failed first extraction leaves no netlist"
fi
exit $status

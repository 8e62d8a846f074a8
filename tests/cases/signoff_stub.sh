#!/usr/bin/env bash
# a stand-in for signoff extract in the tests of the Makefile
set -euo pipefail
if [ "${1:-}" != extract ]; then
    echo "signoff stub: only extract is stood in for, not '$*'" >&2
    exit 2
fi
shift 2
mkdir -p build/extracted

# HOME as signoff sees it
if [ -z "${HOME+set}" ]; then
    echo unset > build/stub.home
elif [ -d "$HOME" ] && [ -w "$HOME" ]; then
    echo "$HOME writable" > build/stub.home
else
    echo "$HOME not writable" > build/stub.home
fi

# signoff deletes each netlist that it extracts again, and every one when no cell is named
if [ $# -eq 0 ]; then
    rm -f build/extracted/*.spice
else
    for cell in "$@"; do
        rm -f "build/extracted/$cell.spice"
    done
fi

case "${SIGNOFF_STUB:-}" in
pass)
    for cell in "$@"; do
        printf '* new extraction of %s\n' "$cell" > "build/extracted/$cell.spice"
        echo "wrote build/extracted/$cell.spice"
    done
    ;;
fail)
    echo "FAIL  ${1:-every cell}: the stub fails as asked"
    exit 1
    ;;
*)
    echo "signoff stub: SIGNOFF_STUB is '${SIGNOFF_STUB:-}', not pass or fail" >&2
    exit 2
    ;;
esac

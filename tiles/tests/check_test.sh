#!/usr/bin/env bash
# Own tests of the layout checker's Magic stage (tiles/check/check.tcl): inputs that must
# fail with a message, never pass: a cell with no device, a cell the GDS does not hold, a
# missing GDS. Prints 'N passed, N failed'; exit 1 if any case fails.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
magic_run() { magic -dnull -noconsole -rcfile "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$@"; }
pass=0; fail=0
expect_fail() { # name, pattern, command...
    local name=$1 pat=$2; shift 2
    if "$@" > "$tmp/out.txt" 2>&1; then
        echo "FAIL $name: the checker passed"; fail=$((fail + 1))
    elif grep -q -- "$pat" "$tmp/out.txt"; then
        echo "ok   $name"; pass=$((pass + 1))
    else
        echo "FAIL $name: no message '$pat'"; grep check-layout "$tmp/out.txt"; fail=$((fail + 1))
    fi
}
fx=$root/tests/cases/check
tclsh "$root/tiles/units.tcl" "$tmp/build/gds" > /dev/null
magic_run "$root/tiles/build.tcl" "$fx/ring_only.tcl" "$tmp/build" > "$tmp/build.txt" 2>&1 \
    || { echo "FAIL the case ring_only does not build"; cat "$tmp/build.txt"; exit 1; }
expect_fail "a cell with no device fails" "the cell has no device" \
    magic_run "$root/tiles/check/check.tcl" "$fx/ring_only.tcl" "$fx/ring_only.spice" "$tmp/build/gds/ring_only.gds" "$tmp/c1"
cp "$tmp/build/gds/ring_only.gds" "$tmp/other.gds"
cp "$fx/ring_only.tcl" "$tmp/unknown_cell.tcl"
printf '.subckt unknown_cell sub\n.ends\n' > "$tmp/unknown_cell.spice"
expect_fail "a cell that the GDS does not hold fails" "holds no cell unknown_cell" \
    magic_run "$root/tiles/check/check.tcl" "$tmp/unknown_cell.tcl" "$tmp/unknown_cell.spice" "$tmp/other.gds" "$tmp/c2"
expect_fail "a cell that the schematic does not hold fails" "holds no .subckt unknown_cell" \
    magic_run "$root/tiles/check/check.tcl" "$tmp/unknown_cell.tcl" "$fx/ring_only.spice" "$tmp/other.gds" "$tmp/c4"
expect_fail "a missing GDS fails" "is missing" \
    magic_run "$root/tiles/check/check.tcl" "$fx/ring_only.tcl" "$fx/ring_only.spice" "$tmp/none.gds" "$tmp/c3"
echo "check-layout tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]

#!/usr/bin/env bash
# Own tests of the layout checker's Magic stage (tiles/check/check.tcl): inputs that must
# fail with a message, never pass (a cell with no device, a cell the GDS does not hold, a
# missing GDS), and the composite case (tiles/tests/composite): it passes, one array drawn
# AABB fails centroid in that array only, TopMetal1, TopMetal2 and a MIM 4.85 um from a TRANS
# fail trans, at 4.95 um they pass it. Prints 'N passed, N failed'; exit 1 if any case fails.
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

# composite case: built and checked from a copy of tiles/, with a patch or without
seconds() { date +%s.%N; }
composite() { # name, patch or "", output folder
    local name=$1 patch=$2 out=$3
    mkdir -p "$out" && cp -r "$root/tiles" "$out/"
    if [ -n "$patch" ] && ! (cd "$out" && patch -s -p1 < "$patch"); then
        echo "FAIL $name: the patch does not apply"; fail=$((fail + 1)); return 1
    fi
    cp -r "$tmp/build" "$out/build"
    magic_run "$out/tiles/build.tcl" "$out/tiles/tests/composite/composite.tcl" "$out/build" > "$out/build.txt" 2>&1 \
        || { echo "FAIL $name: the composite case does not build"; tail -3 "$out/build.txt"; fail=$((fail + 1)); return 1; }
    local t0; t0=$(seconds)
    magic_run "$out/tiles/check/check.tcl" "$out/tiles/tests/composite/composite.tcl" "$out/tiles/tests/composite/composite.spice" \
        "$out/build/gds/composite.gds" "$out/check" > "$out/out.txt" 2>&1
    local code=$?
    grep '^check-layout:' "$out/out.txt" > "$out/lines.txt"
    took=$(awk -v a="$t0" -v b="$(seconds)" 'BEGIN {printf "%.1f", b - a}')
    return $code
}
expect() { # name, condition (0 passes), message
    if [ "$2" -eq 0 ]; then echo "ok   $1 (check $took s)"; pass=$((pass + 1)); else echo "FAIL $1: $3"; cat "$4"; fail=$((fail + 1)); fi
}
composite "composite case" "" "$tmp/k0"; code=$?
grep -q "ok (42 devices in 4 child arrays" "$tmp/k0/lines.txt"
expect "the composite case passes" $((code + $?)) "no ok line" "$tmp/k0/lines.txt"

composite "one array AABB" "$root/tests/faults/composite_qa_aabb.patch" "$tmp/k1"; code=$?
centroid=$(grep -c ': centroid: in composite_qa_0: ' "$tmp/k1/lines.txt")
others=$(grep -v ': centroid: in composite_qa_0: ' "$tmp/k1/lines.txt" | grep -c .)
[ "$code" -ne 0 ] && [ "$centroid" -gt 0 ] && [ "$others" -eq 0 ]
expect "composite_qa drawn AABB fails centroid in composite_qa_0 only ($centroid lines)" $? \
    "$centroid centroid lines in composite_qa_0, $others other lines" "$tmp/k1/lines.txt"

composite "near TRANS" "$root/tests/faults/composite_near_trans.patch" "$tmp/k2"; code=$?
grep -q ': trans: TopMetal1 at 4.85 um from TRANS at (-7.300, 0.000) um' "$tmp/k2/lines.txt"; tm1=$?
grep -q ': trans: TopMetal2 at 4.85 um from TRANS at (50.800, -25.910) um' "$tmp/k2/lines.txt"; tm2=$?
others=$(grep -vc ': trans: ' "$tmp/k2/lines.txt")
[ "$code" -ne 0 ] && [ $tm1 -eq 0 ] && [ $tm2 -eq 0 ] && [ "$others" -eq 0 ]
expect "TopMetal1 and TopMetal2 4.85 um from a TRANS fail trans" $? "no trans failure for both" "$tmp/k2/lines.txt"

composite "clear of TRANS" "$root/tiles/tests/composite/clear_of_trans.patch" "$tmp/k3"; code=$?
expect "TopMetal1 and TopMetal2 4.95 um from a TRANS pass" "$code" "the checker failed" "$tmp/k3/lines.txt"

# a MIM is a device of its own: alone in the top cell it also fails its ring
composite "MIM near TRANS" "$root/tests/faults/composite_mim_near_trans.patch" "$tmp/k4"; code=$?
grep -q ': trans: MIM at 4.85 um from TRANS at (50.800, -25.910) um' "$tmp/k4/lines.txt"; mim=$?
others=$(grep -v ': trans: \(MIM\|Metal5\) at 4.85 um\|: ring: ring open: device cap_cmim' "$tmp/k4/lines.txt" | grep -c .)
[ "$code" -ne 0 ] && [ $mim -eq 0 ] && [ "$others" -eq 0 ]
expect "a MIM 4.85 um from a TRANS fails trans" $? "no trans failure for the MIM, or $others other lines" "$tmp/k4/lines.txt"

composite "MIM clear of TRANS" "$root/tiles/tests/composite/mim_clear_of_trans.patch" "$tmp/k5"; code=$?
trans=$(grep -c ': trans: ' "$tmp/k5/lines.txt")
others=$(grep -vc ': ring: ring open: device cap_cmim' "$tmp/k5/lines.txt")
[ "$code" -ne 0 ] && [ "$trans" -eq 0 ] && [ "$others" -eq 0 ]
expect "a MIM 4.95 um from a TRANS passes trans (and fails its missing ring)" $? "$trans trans lines, $others other lines" "$tmp/k5/lines.txt"

echo "check-layout tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]

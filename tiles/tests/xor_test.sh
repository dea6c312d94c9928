#!/usr/bin/env bash
# Own tests of the XOR (tiles/xor/xor.py): it passes on the library's units, and fails on a
# one-grid-step shift of one layer (a planted patch, applied to a copy), on a missing unit
# and on a garbled one. Prints 'N passed, N failed'; exit 1 if any case fails.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
export KLAYOUT_PATH=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout
pass=0; fail=0
ok()  { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }
xor() { klayout -zz -rd gds_dir="$1" -rd nx="$2" -r "$3/tiles/xor/xor.py" > "$tmp/out.txt" 2>&1; }

tclsh "$root/tiles/units.tcl" "$tmp/clean" > /dev/null
if xor "$tmp/clean" "1 2" "$root" && grep -q "xor: 2 units, 0 differing layers" "$tmp/out.txt"; then
    ok "clean units: zero XOR"
else bad "clean units: zero XOR"; cat "$tmp/out.txt"; fi

mkdir -p "$tmp/copy" && cp -r "$root/tiles" "$tmp/copy/"
if (cd "$tmp/copy" && patch -s -p1 < "$root/tests/faults/unit_layer_shifted.patch"); then
    tclsh "$tmp/copy/tiles/units.tcl" "$tmp/shifted" > /dev/null
    if ! xor "$tmp/shifted" "1" "$tmp/copy" && grep -q "layer 51/0: .* DIFF" "$tmp/out.txt"; then
        ok "one layer shifted by one grid step: XOR fails on 51/0"
    else bad "one layer shifted by one grid step: XOR fails on 51/0"; cat "$tmp/out.txt"; fi
else bad "the shift patch applies"; fi

mkdir -p "$tmp/empty"
if ! xor "$tmp/empty" "1" "$root" && grep -q "is missing" "$tmp/out.txt"; then
    ok "missing unit fails"
else bad "missing unit fails"; cat "$tmp/out.txt"; fi

mkdir -p "$tmp/garbled" && head -c 300 /dev/urandom > "$tmp/garbled/npn13G2_nx1.gds"
if ! xor "$tmp/garbled" "1" "$root"; then ok "garbled unit fails"
else bad "garbled unit fails"; cat "$tmp/out.txt"; fi

echo "xor tests: $pass passed, $fail failed"
[ "$fail" -eq 0 ]

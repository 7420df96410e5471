#!/bin/bash
set -u
root=$1
ovgen=$2
kit=ihp-sg13g2
cases="island_pmos thin_input dcvs_thin"
library="ovs_inv_1 ovs_tap ovs_tie"
out=build/cases
export LC_ALL=C

fail() {
    echo "FAIL: $*"
    exit 1
}

[ -x "$ovgen" ] || fail "no ovgen at $ovgen"
case "$ovgen" in /*) ;; *) ovgen=$PWD/$ovgen ;; esac
cd "$root" || fail "cannot enter $root"
command -v signoff > /dev/null || fail "signoff is not on PATH"

# CASE CELLS
mkdir -p "$out/gds" "$out/lef" || fail "cannot make $out"
for cell in $cases; do
    rm -f "$out/gds/$cell.gds" "$out/lef/$cell.lef"
    "$ovgen" --kit "$kit" --cell "tests/cases/$cell/$cell.toml" --gds "$out/gds/$cell.gds" --lef "$out/lef/$cell.lef" ||
        fail "ovgen failed on $cell"
    [ -s "$out/gds/$cell.gds" ] && [ -s "$out/lef/$cell.lef" ] || fail "ovgen wrote no GDS or LEF for $cell"
done

# LIBRARY CELLS
# These come from make views, which runs before ctest.
for cell in $library; do
    [ -s "build/gds/$cell.gds" ] || fail "build/gds/$cell.gds is missing (make views builds it)"
done

# SIGNOFF
status=0
signoff run signoff/cases.toml --only drc,abutment,lvs,pex,lef > "$out/signoff.out" 2> "$out/signoff.err" || status=$?
cat "$out/signoff.out" "$out/signoff.err"
[ "$status" -eq 0 ] || fail "signoff exited with status $status"

# VERDICT
# The line goes on after its first two words with the name and the checks left out.
verdict=$(tail -n 1 "$out/signoff.out")
case "$verdict" in
    "SIGNOFF PARTIAL" | "SIGNOFF PARTIAL "*) echo "ok: SIGNOFF PARTIAL" ;;
    *) fail "signoff ended with '$verdict', not SIGNOFF PARTIAL" ;;
esac

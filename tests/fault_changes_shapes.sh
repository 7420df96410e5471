#!/bin/bash
set -u
source_root=$1
clean_ovgen=$2
work=$3
python=${4:-}
jobs=${OVS_TEST_BUILD_JOBS:-2}
patch_file=tests/faults/drop_activ_spacing.patch
cells="ovs_inv_1 ovs_tap ovs_tie"
export LC_ALL=C

fail() {
    echo "FAIL: $*"
    exit 1
}

rm -rf "$work" && mkdir -p "$work/source" || fail "cannot make $work"
[ -x "$clean_ovgen" ] || fail "no clean ovgen at $clean_ovgen"

# COPY OF THE TRACKED FILES
# Working-tree versions; a tracked file that the working tree has deleted is left out.
git -C "$source_root" ls-files -z > "$work/tracked" || fail "git ls-files failed in $source_root"
copied=0
while IFS= read -r -d '' file; do
    [ -e "$source_root/$file" ] || continue
    mkdir -p "$work/source/$(dirname "$file")" && cp -p "$source_root/$file" "$work/source/$file" ||
        fail "cannot copy $file"
    copied=$((copied + 1))
done < "$work/tracked"
[ "$copied" -gt 0 ] || fail "git lists no tracked file in $source_root"
echo "copied $copied tracked files"

# PATCH AND BUILD
[ -f "$work/source/$patch_file" ] || fail "$patch_file is not a tracked file"
(cd "$work/source" && patch -p1 --batch --forward --no-backup-if-mismatch < "$patch_file") ||
    fail "$patch_file does not apply"
cmake -S "$work/source" -B "$work/build" -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF > "$work/configure.log" 2>&1 ||
    { tail -n 40 "$work/configure.log"; fail "configuring the patched copy failed"; }
cmake --build "$work/build" --target ovgen -j "$jobs" > "$work/build.log" 2>&1 ||
    { tail -n 40 "$work/build.log"; fail "building the patched ovgen failed"; }
patched_ovgen=$work/build/ovgen
[ -x "$patched_ovgen" ] || fail "the build left no ovgen at $patched_ovgen"

# GENERATION
mkdir -p "$work/clean" "$work/patched" || fail "cannot make the output folders"
changed=0
narrower=0
for cell in $cells; do
    description=$work/source/cells/$cell/$cell.toml
    for variant in clean patched; do
        if [ "$variant" = clean ]; then tool=$clean_ovgen; else tool=$patched_ovgen; fi
        out=$work/$variant/$cell
        "$tool" --cell "$description" --gds "$out.gds" --lef "$out.lef" --shapes "$out.txt" --report "$out.json" ||
            fail "the $variant ovgen failed on $cell"
        [ -s "$out.txt" ] || fail "the $variant ovgen wrote no shapes for $cell"
        sort "$out.txt" > "$out.sorted" || fail "cannot sort $out.txt"
    done
    clean_sites=$(sed -n 's/^ *"sites": *\([0-9][0-9]*\),*$/\1/p' "$work/clean/$cell.json")
    patched_sites=$(sed -n 's/^ *"sites": *\([0-9][0-9]*\),*$/\1/p' "$work/patched/$cell.json")
    [ -n "$clean_sites" ] && [ -n "$patched_sites" ] || fail "no width in the reports of $cell"
    echo "$cell: $clean_sites sites clean, $patched_sites sites patched"
    [ "$patched_sites" -lt "$clean_sites" ] && narrower=$((narrower + 1))
    if cmp -s "$work/clean/$cell.sorted" "$work/patched/$cell.sorted"; then
        echo "$cell: same shapes with and without the patch"
    else
        echo "$cell: the patch changes the shapes"
        changed=$((changed + 1))
    fi
done

[ "$changed" -gt 0 ] || fail "the patch changes the shapes of no cell, so the planted fault would go unseen"
echo "ok: the patch changes the shapes of $changed of 3 cells"
[ "$narrower" -gt 0 ] || fail "no cell comes out narrower under the patch, so the counted bound does not follow the model"
echo "ok: $narrower of 3 cells come out narrower under the patch"

# KIT DRC ON OVS_INV_1
# The planted fault must be one that the kit's deck catches: the clean cell
# breaks only the tap rules LU.a and LU.b that a lone tapless cell breaks, the
# patched one breaks more.
[ -n "$python" ] || fail "no Python with klayout given for the kit DRC"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
drc_script=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$drc_script" ] || fail "no kit DRC script at $drc_script"

other_rules() {
    local gds=$1 run=$2 status line
    mkdir -p "$run" || fail "cannot make $run"
    "$python" "$drc_script" --path="$gds" --run_dir="$run" --no_density > "$run/drc.txt" 2>&1
    status=$?
    [ "$status" -le 1 ] || fail "the kit DRC ended with status $status on $gds"
    line=$(grep -o "Violated rules are : {.*}" "$run/drc.txt")
    if [ -z "$line" ]; then
        [ "$status" -eq 0 ] || fail "the kit DRC failed on $gds and named no rule"
        return
    fi
    echo "$line" | sed "s/.*{//; s/}.*//; s/'//g; s/, /\n/g" | grep -v -x -e LU.a -e LU.b || true
}

clean_rules=$(other_rules "$work/clean/ovs_inv_1.gds" "$work/drc_clean") || exit 1
[ -z "$clean_rules" ] || fail "the clean ovs_inv_1 breaks $clean_rules"
patched_rules=$(other_rules "$work/patched/ovs_inv_1.gds" "$work/drc_patched") || exit 1
[ -n "$patched_rules" ] || fail "the kit DRC finds nothing but LU.a and LU.b in the patched ovs_inv_1"
echo "ok: the kit DRC finds $(echo "$patched_rules" | tr '\n' ' ')in the patched ovs_inv_1 and only LU.a and LU.b in the clean one"


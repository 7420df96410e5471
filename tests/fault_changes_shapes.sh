#!/bin/bash
set -u
source_root=$1
clean_ovgen=$2
work=$3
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

#!/bin/sh
set -u
python=$1
readback=$2
ovgen=$3
description=$4
out=$5

rm -rf "$out" && mkdir -p "$out" || { echo "FAIL: cannot make $out"; exit 1; }
"$ovgen" --cell "$description" --gds "$out/cell.gds" --lef "$out/cell.lef" --shapes "$out/cell.txt" ||
    { echo "FAIL: ovgen failed on $description"; exit 1; }
"$python" "$readback" "$out/cell.gds" "$out/cell.txt"

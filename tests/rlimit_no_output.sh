#!/bin/sh
set -u
ovgen=$1
cell=$2
out=$3

rm -rf "$out" && mkdir -p "$out" || { echo "FAIL: cannot make $out"; exit 1; }

# GENERATION ON A TOO-SMALL LIMIT
status=0
"$ovgen" --cell "$cell" --gds "$out/cell.gds" --lef "$out/cell.lef" --shapes "$out/cell.txt" --rlimit 1000 \
    > "$out/stdout.txt" 2> "$out/stderr.txt" || status=$?
cat "$out/stdout.txt" "$out/stderr.txt"

# VERDICT
failed=0
if [ "$status" -eq 0 ]; then
    echo "FAIL: ovgen exited 0 on --rlimit 1000"
    failed=1
elif [ "$status" -ge 126 ]; then
    echo "FAIL: ovgen did not run to an error exit (status $status)"
    failed=1
else
    echo "ok: ovgen exited with status $status"
fi
if grep -q "resource limit" "$out/stderr.txt"; then
    echo "ok: the message names the resource limit"
else
    echo "FAIL: the message does not name the resource limit"
    failed=1
fi
for file in cell.gds cell.lef cell.txt; do
    if [ -e "$out/$file" ]; then
        echo "FAIL: $file was written"
        failed=1
    else
        echo "ok: no $file"
    fi
done
exit "$failed"

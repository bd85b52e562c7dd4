#!/usr/bin/env bash
# Run one block bench at one corner: tools/run_block_bench.sh NAME CORNER TEMP VDD [MODELS]
# MODELS is a file of model lines that replaces the kit's section of CORNER (a passive extreme).
# Exits non-zero on a simulator failure, on a figure not printed, or on nonzero errors/violations.
set -euo pipefail

if [ $# -ne 4 ] && [ $# -ne 5 ]; then
    echo "usage: $0 NAME CORNER TEMP VDD [MODELS]" >&2
    exit 2
fi
name=$1
corner=$2
temp=$3
vdd=$4
models=${5:-}

root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/benches/blocks/$name.sp
cell=$root/cells/$name.spice
run=$root/build/blocks
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found" >&2; exit 1; }
for file in "$bench" "$cell" "$lib" ${models:+"$models"}; do
    [ -f "$file" ] || { echo "FAIL: missing $file" >&2; exit 1; }
done

# deck: bench title, corner header, rest of the bench
mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"
stem=${name}_${corner}_${temp}_${vdd}${models:+_$(basename "$models" .lib)}
deck=$run/$stem.sp
log=$run/$stem.log
{
    head -n 1 "$bench"
    if [ -n "$models" ]; then cat "$models"; else printf '.lib "%s" %s\n' "$lib" "$corner"; fi
    printf '.temp %s\n' "$temp"
    printf '.param vdd=%s\n' "$vdd"
    printf '.include "%s"\n' "$cell"
    tail -n +2 "$bench"
} > "$deck"

status=0
(cd "$run" && ngspice -b "$deck") > "$log" 2>&1 || status=$?

results=$(grep -E '^[a-z][a-z0-9_]* = ' "$log" || true)
echo "# $name $corner ${temp}C ${vdd}V"
[ -n "$results" ] && echo "$results"

if [ "$status" -ne 0 ]; then
    echo "FAIL: ngspice exit status $status, see $log"
    exit 1
fi
if [ -z "$results" ]; then
    echo "FAIL: no results printed, see $log"
    exit 1
fi
for figure in $(sed -n 's/^ *echo "\([a-z][a-z0-9_]*\) = .*/\1/p' "$bench"); do
    if ! echo "$results" | grep -q "^$figure = "; then
        echo "FAIL: $figure not printed, see $log"
        exit 1
    fi
done
if echo "$results" | awk '$3 !~ /^[-+0-9.eE]+$/ { bad = 1 } END { exit !bad }'; then
    echo "FAIL: unparsed figure, see $log"
    exit 1
fi
if echo "$results" | awk '$1 ~ /^(errors|violations)$/ && $3 + 0 != 0 { bad = 1 } END { exit !bad }'; then
    echo "FAIL: nonzero errors or violations"
    exit 1
fi
if grep -iqE 'error[: ]|failed|fatal|unknown|not found|aborted|too small|singular' "$log"; then
    grep -iE 'error[: ]|failed|fatal|unknown|not found|aborted|too small|singular' "$log" | head -5 >&2
    echo "FAIL: simulator reported a problem, see $log"
    exit 1
fi
echo "PASS"

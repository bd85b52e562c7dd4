#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out"
      FLOW_VARIANT=base NUM_CORES=2)
design=sky130hd/cal_fsm/base

fail() { echo "flow: $*" >&2; exit 1; }

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$1: no number in '$2'"
    echo "$2"
}

# liberty of each corner, as the config names it
for corner in SLOW FAST; do
    files=$("${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
    [[ -n $files ]] || fail "${corner}_LIB_FILES is empty"
    for file in $files; do
        [[ -f $file ]] || fail "missing Liberty $file"
    done
    export "${corner}_LIB_FILES=$files"
done

# stock flow from a clean folder
rm -rf "$out"/{logs,objects,reports,results}/sky130hd/cal_fsm
if ! "${orfs[@]}" > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "ORFS failed, see $out/flow.log"
fi

results=$out/results/$design
report=$out/reports/$design/5_route_drc.rpt
metrics=$out/logs/$design/5_2_route.json
[[ -f $report ]] || fail "missing $report"
[[ -f $metrics ]] || fail "missing $metrics"
counted=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics") \
    || fail "no DRC count in $metrics"
violations=$(number route_violations "$counted")
listed=$(grep -c '^violation type' "$report" || true)
[[ $listed -eq $violations ]] || fail "$report lists $listed violations, metrics say $violations"

# sign-off timing, one corner a session
declare -A slack
for corner in slow fast; do
    log=$out/timing_$corner.log
    TIMING_CORNER=$corner TIMING_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    ! grep -q '^\[ERROR\|^Error' "$log" || fail "errors in $log"
    slack[setup_$corner]=$(number "setup at $corner" "$(sed -n 's/^worst slack max //p' "$log")")
    slack[hold_$corner]=$(number "hold at $corner" "$(sed -n 's/^worst slack min //p' "$log")")
done

echo "route_violations = $violations"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
    echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done

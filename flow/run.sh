#!/bin/bash
# stock flow on the register, then setup and hold slack at each corner with that corner's Liberty alone
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/ambsar_ctrl/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# slowest and fastest of the kit's Liberty within the macro's range (-40 to 85 C): ss at 1.60 V and -40 C,
# ff at 1.95 V and -40 C (the kit's ff at 100 C lies outside that range)
slow_lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib

failed() {
    echo "flow: $1" >&2
    echo "route_violations = 1000000"
    for corner in slow fast; do
        echo "setup_slack_${corner}_ns = -1000"
        echo "hold_slack_${corner}_ns = -1000"
    done
    exit 1
}

# yosys-abc hangs with a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp
[ "${TERM:-dumb}" = dumb ] && export TERM=xterm

rm -rf "$work" && mkdir -p "$work" || failed "cannot make $work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    SLOW_LIB_FILES="$slow_lib" FAST_LIB_FILES="$fast_lib" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; failed "ORFS stopped"; }
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || failed "no $file"
done

violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' \
    "$work/logs/sky130hd/ambsar_ctrl/base/5_2_route.json")
[ -n "$violations" ] || failed "no count of routing violations"
echo "route_violations = $violations"

status=0
for corner in slow fast; do
    lib=${corner}_lib
    LIBERTY=${!lib} ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1
    setup=$(sed -n 's/^setup_slack = //p' "$work/slack_$corner.log")
    hold=$(sed -n 's/^hold_slack = //p' "$work/slack_$corner.log")
    if [ -z "$setup" ] || [ -z "$hold" ]; then
        cat "$work/slack_$corner.log" >&2
        setup=-1000 hold=-1000 status=1
    fi
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done
exit $status

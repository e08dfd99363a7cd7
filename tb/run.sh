#!/bin/bash
# compiles and runs one Icarus bench; a bench that cannot run, or stops before its figure, prints a failing one
set -u -o pipefail

bench=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)
model=${MODEL_DIR:-$root/model}

case $bench in
    logic)
        figure=failures failing=1 top=ambsar_logic_tb
        sources=("$root/tb/ambsar_logic_tb.sv" "$model/ambsar_model.sv" "$model/ambsar_core_model.sv"
            "$root/rtl/ambsar_ctrl.sv") ;;
    logic_reset)
        # every one of the 19 output bits counts as unknown when the bench cannot show it known
        figure=unknown_outputs failing=19 top=ambsar_ctrl_reset_tb
        sources=("$root/tb/ambsar_ctrl_reset_tb.sv" "$root/rtl/ambsar_ctrl.sv") ;;
    *)
        echo "usage: $0 logic|logic_reset" >&2
        exit 2 ;;
esac

work=${SIGNOFF_DIR:-$root/build/tb/$bench}
mkdir -p "$work"

failed() {
    echo "$bench: $1" >&2
    echo "$figure = $failing"
    exit 1
}

for source in "${sources[@]}"; do
    [ -f "$source" ] || failed "missing $source"
done
iverilog -g2012 -s "$top" -o "$work/$bench.vvp" "${sources[@]}" > "$work/iverilog.log" 2>&1 \
    || { cat "$work/iverilog.log" >&2; failed "compilation failed"; }
vvp -n "$work/$bench.vvp" > "$work/vvp.log" 2>&1 \
    || { tail -20 "$work/vvp.log" >&2; failed "simulation failed"; }

# the bench prints its figure only after its last check
cat "$work/vvp.log"
count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/vvp.log")
[ "$(echo "$count" | wc -w)" = 1 ] || failed "the simulation ended before its figure"

#!/usr/bin/env bash
# Mocspan logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/mocspan_logic/base
reports=$work/reports/sky130hd/mocspan_logic/base
rtl=${MOCSPAN_RTL:?MOCSPAN_RTL must list the logic RTL}
bench=${ACTIVITY_SOURCES:?ACTIVITY_SOURCES must list the logic bench and its model}
scope=${ACTIVITY_SCOPE:?ACTIVITY_SCOPE must name the bench instance of mocspan_logic}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed, extracted design
echo "flow: synthesis to routing in $work (log flow.log)" >&2
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    MOCSPAN_ROOT="$root" MOCSPAN_RTL="$rtl" NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; echo "flow: the stock flow failed" >&2; exit 1; }
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Run the routed netlist beside the logic bench, compare its outputs with the
# RTL's and dump its activity after READY. The cell models' registers take
# 0.1 ns from clock to output, because with no delay at all a register behind
# the search's clock gate would capture its neighbours' new values.
echo "flow: routed netlist beside the logic bench" >&2
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
sed 's/^module mocspan_logic (/module mocspan_logic_routed (/' "$results/6_final.v" > "$work/routed.v"
grep -q '^module mocspan_logic_routed (' "$work/routed.v" \
    || { echo "flow: 6_final.v has no mocspan_logic module" >&2; exit 1; }
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s logic_tb -s routed_shadow -s activity_dump \
    -o "$work/activity.vvp" -DACTIVITY_VCD="\"$work/activity.vcd\"" -DACTIVITY_SCOPE=routed_shadow.routed \
    -DBENCH_SCOPE="$scope" $(for file in $rtl $bench; do echo "$root/$file"; done) \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/routed.v" \
    "$root/flow/routed_shadow.sv" "$root/flow/activity.sv" > "$work/activity_build.log" 2>&1 \
    || { tail -n 20 "$work/activity_build.log" >&2; echo "flow: the routed bench did not build" >&2; exit 1; }
(cd "$work" && vvp -n activity.vvp > activity.log)
grep '^activity_dump: window [0-9]* clocks' "$work/activity.log" >&2 \
    || { echo "flow: the activity window was not dumped" >&2; exit 1; }
grep '^routed_shadow: ' "$work/activity.log" >&2
grep -q '^routed_shadow: [1-9][0-9]* edges compared, 0 mismatches$' "$work/activity.log" \
    || { echo "flow: the routed netlist's outputs differ from the RTL's" >&2; exit 1; }

# Report each corner in its own session
report() {
    echo "flow: $1 corner" >&2
    CORNER=$1 LIBERTY=$lib_dir/sky130_fd_sc_hd__$2.lib SUPPLY=$3 RESULTS=$results REPORTS=$reports \
        SDC=$root/flow/constraint.sdc VCD=$work/activity.vcd SCOPE=routed_shadow/routed \
        openroad -no_splash -no_init -exit "$root/flow/report.tcl" > "$work/report_$1.log" 2>&1 \
        || { tail -n 20 "$work/report_$1.log" >&2; echo "flow: the $1 report failed" >&2; exit 1; }

    # OpenROAD can exit cleanly after an error in the script
    if grep -q '^\(Error\|\[ERROR\)' "$work/report_$1.log"; then
        grep '^\(Error\|\[ERROR\)' "$work/report_$1.log" >&2
        echo "flow: the $1 report failed" >&2
        exit 1
    fi
    sed -n 's/^figure //p' "$work/report_$1.log"
}
{
    report slow ss_100C_1v60 1.60
    report fast ff_n40C_1v95 1.95
    report typical tt_025C_1v80 1.80
} > "$work/corner_figures.txt"

# Require activity from the dump on every pin
grep -Eq '^unannotated +0$' "$work/report_typical.log" \
    || { echo "flow: some pins took no activity from the dump" >&2; exit 1; }

# Keep the smaller of setup and hold over both corners
echo "flow: figures" >&2
python3 "$root/flow/figures.py" "$work/corner_figures.txt" | tee "$work/figures.txt"

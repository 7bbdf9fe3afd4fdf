#!/usr/bin/env bash
# Stock OpenROAD flow on sar_logic, then worst slack at the slow and fast corners with a 5% derate, timed on
# the routed design with the parasitics that the flow's own extraction (OpenRCX) wrote to 6_final.spef.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
export MENKAP_ROOT="$root" WORK_HOME="$work" NUM_CORES="$(nproc)" TMPDIR=/tmp
(cd "$root" && python3 -m menkap.power sources)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 ||
    { tail -30 "$work/flow.log" >&2; exit 1; }

results="$work/results/sky130hd/sar_logic/base"
reports="$work/reports/sky130hd/sar_logic/base"
drc="$reports/5_route_drc.rpt"
[ -f "$results/6_final.odb" ] || { echo "the flow wrote no final database" >&2; exit 1; }
[ -f "$drc" ] || { echo "the flow wrote no routing DRC report" >&2; exit 1; }
spef="$results/6_final.spef"
[ -s "$spef" ] || { echo "the flow wrote no extracted parasitics ($spef)" >&2; exit 1; }
echo "parasitics: $(grep -c '^\*D_NET' "$spef") nets from OpenRCX on the routed design, read from 6_final.spef"
violations=$(grep -c "violation type" "$drc" || true)
echo "violations = $violations"

for corner in slow fast; do
    case $corner in
        slow) lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
        fast) lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib" ;;
    esac
    cat > "$work/slack_$corner.tcl" <<TCL
read_liberty $lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "setup_s = [expr {\$setup}]"
puts "hold_s = [expr {\$hold}]"
report_parasitic_annotation -report_unannotated
exit
TCL
    openroad -no_init -no_splash -exit "$work/slack_$corner.tcl" > "$work/slack_$corner.log" 2>&1 ||
        { tail -20 "$work/slack_$corner.log" >&2; exit 1; }
    # A net that the extraction left partly out would time on estimates, so it stops the bench. Drivers
    # wholly without parasitics are listed in the log: in the runs read so far they drove no load (unused
    # adder sums, the clock tree's load cells, a tie cell).
    grep -q "^Found 0 partially unannotated drivers" "$work/slack_$corner.log" ||
        { echo "some nets at $corner are partly without extracted parasitics" >&2; exit 1; }
    unannotated=$(sed -n 's/^Found \([0-9]*\) unannotated drivers.*/\1/p' "$work/slack_$corner.log")
    [ -n "$unannotated" ] || { echo "no parasitic annotation report at $corner" >&2; exit 1; }
    echo "$corner: $unannotated drivers without extracted parasitics, listed in slack_$corner.log"
    setup=$(sed -n 's/^setup_s = //p' "$work/slack_$corner.log")
    hold=$(sed -n 's/^hold_s = //p' "$work/slack_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || { echo "no slack printed at $corner" >&2; exit 1; }
    python3 -c "print('slack_${corner}_ns = %.4g' % (1e9 * min($setup, $hold)))"
done

#!/usr/bin/env bash
# usage: flow/flow.sh WORK, or flow/flow.sh --routed DONE WORK to check the routed run in DONE again
set -euo pipefail

routed=
if [ $# -eq 3 ] && [ "$1" = "--routed" ]; then
    routed=$2
    shift 2
fi
if [ $# -ne 1 ]; then
    echo "usage: $0 [--routed DONE] WORK" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
design=sky130hd/amprel_sequencer/base

# whole flow, or a copy of one already run by make flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if [ -n "$routed" ]; then
    for folder in logs objects reports results; do
        if [ ! -d "$routed/$folder/$design" ]; then
            echo "error: $routed holds no routed run of the flow" >&2
            exit 1
        fi
        cp -rp "$routed/$folder" "$work/$folder"
    done
elif ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# final timing, R11 and the netlist with every cell
cat > "$work/final.tcl" <<'EOF'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    lappend setup [worst_slack -max -corner $corner]
    lappend hold [worst_slack -min -corner $corner]
    puts "note: $corner corner, setup slack [lindex $setup end] ns, hold slack [lindex $hold end] ns"
}
set setup [tcl::mathfunc::min {*}$setup]
set hold [tcl::mathfunc::min {*}$hold]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path was timed"
}

set block [ord::get_db_block]
foreach {name master} {
    clock_gate sky130_fd_sc_hd__o31a_1
    range_gate sky130_fd_sc_hd__and2_*
    load_gate sky130_fd_sc_hd__o21a_*
} {
    set inst [$block findInst $name]
    if {$inst eq "NULL" || ![string match $master [[$inst getMaster] getName]]} {
        error "$name is missing or no longer $master"
    }
}
set delays 0
foreach inst [$block getInsts] {
    if {[string match ready_delay* [$inst getName]]
        && [[$inst getMaster] getName] eq "sky130_fd_sc_hd__clkdlybuf4s50_1"} {
        incr delays
    }
}
if {$delays != 5} {
    error "the READY delay line has $delays clkdlybuf4s50_1 cells, not 5"
}

# cells on the shortest path from the clk port to the clock gate's B1
set target [[$block findInst clock_gate] findITerm B1]
set nets [list [[$block findBTerm clk] getNet]]
set visited {}
set cells -1
for {set depth 0} {$depth < 20 && $nets ne {}} {incr depth} {
    set next {}
    foreach net $nets {
        foreach iterm [$net getITerms] {
            if {[$iterm getId] == [$target getId]} {
                set cells $depth
            }
            set inst [$iterm getInst]
            if {![$iterm isInputSignal] || [lsearch $visited [$inst getId]] >= 0} {
                continue
            }
            lappend visited [$inst getId]
            foreach output [$inst getITerms] {
                if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
                    lappend next [$output getNet]
                }
            }
        }
    }
    if {$cells >= 0} {
        break
    }
    set nets $next
}
if {$cells < 0} {
    error "clock_gate/B1 cannot be reached from the clk port"
}

write_verilog $::env(AMPREL_NETLIST)
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "clock_pin_cells = $cells"
EOF
if ! AMPREL_NETLIST="$work/amprel_sequencer.v" "${orfs[@]}" run RUN_SCRIPT="$work/final.tcl" RUN_LOG_NAME_STEM=7_final_check > "$work/final.log" 2>&1; then
    tail -n 20 "$work/final.log" >&2
    echo "error: the final check failed, see $work/final.log" >&2
    exit 1
fi
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$work/logs/$design/5_2_route.json")

# figures
figures=$(grep -E '^(note: |(setup_slack_ns|hold_slack_ns|clock_pin_cells) = -?[0-9.]+$)' "$work/final.log" || true)
for name in setup_slack_ns hold_slack_ns clock_pin_cells; do
    if [ "$(grep -c "^$name = " <<< "$figures")" -ne 1 ]; then
        echo "error: $name was not read from $work/final.log" >&2
        exit 1
    fi
done
echo "$figures"
echo "route_violations = $violations"

#!/usr/bin/env bash
set -euo pipefail

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# orfs needs only FLOW_HOME
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_100C_1v60 ff_n40C_1v95; do
    [ -f "$lib/sky130_fd_sc_hd__$corner.lib" ] || fail "missing Liberty: $lib/sky130_fd_sc_hd__$corner.lib"
done

out=$root/build/flow
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# two threads at most
echo "flow/run.sh: running ORFS (log build/flow/make.log)" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > make.log 2>&1 \
    || { tail -n 30 make.log >&2; fail "the flow failed (build/flow/make.log)"; }

results=$out/results/sky130hd/sequencer/base
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# one session a corner, one liberty each
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CF_RESULTS=$results CF_LIB=$liberty CF_SDC=$root/flow/constraint.sdc CF_PATHS=$out/paths_$corner.rpt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -n 20 "sta_$corner.log" >&2; fail "STA at the $corner corner failed (build/flow/sta_$corner.log)"; }
done

python3 "$root/flow/figures.py" "$out" || fail "figures not read"

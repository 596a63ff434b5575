#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=$root/flow/wk_seq
flow_home=${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/wk_seq/base

# yosys-abc can hang under a long TMPDIR
export TMPDIR=/tmp

fail() {
    tail -n 30 "$1" >&2
    echo "seq_flow: $2, see $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$design/config.mk" SEQ_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 ||
    fail "$work/flow.log" "the flow stopped"

# router's checker on the final layout, fillers included
SEQ_ODB=$results/6_final.odb SEQ_DRC=$work/6_final_drc.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/seq_drc.tcl" \
    > "$work/drc.log" 2>&1 || fail "$work/drc.log" "the DRC check failed"

# each corner in a session of its own, with its own liberty and rc
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib factor=1.11 ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib factor=0.89 ;;
    esac
    SEQ_CORNER=$corner SEQ_LIB=$platform/lib/$lib SEQ_RC_FACTOR=$factor \
    SEQ_ODB=$results/6_final.odb SEQ_SDC=$design/constraint.sdc \
    SEQ_RCX_RULES=$platform/rcx_patterns.rules SEQ_SPEF=$work/6_final_$corner.spef \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/seq_sta.tcl" \
        > "$work/sta_$corner.log" 2>&1 || fail "$work/sta_$corner.log" "timing at $corner failed"
done

python3 - "$work" <<'PYTHON'
import re
import sys

work = sys.argv[1]


def read(name, log):
    text = open(f"{work}/{log}").read()
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"seq_flow: no single '{name}' in {work}/{log}")
    return float(found[0])


worst = {}
for corner in ("slow", "fast"):
    log = f"sta_{corner}.log"
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = read(f"corner {corner} {name}", log)
        print(f"{name}_{corner} = {value:.3f}")
        worst[name] = min(worst.get(name, value), value)

print(f"cells = {read('corner slow cells', 'sta_slow.log'):.0f}")
print(f"area_um2 = {read('corner slow area_um2', 'sta_slow.log'):.0f}")
print(f"route_violations = {read('route_violations', 'drc.log'):.0f}")
for name, value in worst.items():
    print(f"{name} = {value:.3f}")
PYTHON

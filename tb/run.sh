#!/usr/bin/env bash
# Sequencer testbench and reset test, or the reset test alone on a gate netlist (--netlist FILE)
set -u

netlist=""
if [ $# -gt 0 ]; then
    if [ "$1" != "--netlist" ] || [ $# -ne 2 ]; then
        echo "usage: tb/run.sh [--netlist FILE]" >&2
        exit 2
    fi
    if [ ! -f "$2" ]; then
        echo "no netlist $2" >&2
        exit 2
    fi
    netlist=$(realpath "$2")
fi

cd "$(dirname "$0")/.."
out=$(realpath -m "${SIGNOFF_DIR:-build/tb}")
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# Compiles and runs one testbench, then prints its summary line. A failed
# compile or run, or a missing summary, prints nothing on stdout and fails.
run() {
    local name=$1 summary=$2
    shift 2
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        # The kit's cell models draw a "sorry" for every ifnone path. Those are
        # left out of the excerpt, because the benches simulate no timing.
        echo "$name: compile failed, see $out/$name.compile.log" >&2
        grep -v ": sorry: ifnone" "$out/$name.compile.log" | head -20 >&2
        return 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        echo "$name: simulation failed, see $out/$name.log" >&2
        tail -5 "$out/$name.log" >&2
        return 1
    fi
    local line
    line=$(grep -E "^$summary = [0-9]+$" "$out/$name.log" | tail -1)
    if [ -z "$line" ]; then
        echo "$name: no $summary line, see $out/$name.log" >&2
        return 1
    fi
    grep -E "^(FAIL|unknown output)" "$out/$name.log" | head -20 >&2
    echo "$line"
}

if [ -n "$netlist" ]; then
    run reset_gates unknown tb/reset_tb.sv "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
    exit $?
fi

status=0
run sequencer_tb failures tb/sequencer_tb.sv rtl/sequencer.sv || status=1
run reset_tb unknown tb/reset_tb.sv rtl/sequencer.sv || status=1
exit $status

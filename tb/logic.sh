#!/usr/bin/env bash
# the controller's logic bench: reset test, then the self-checking bench on the RTL and on Yosys's netlist
set -euo pipefail
bench="$(realpath -m "${1:-$(dirname "$0")/hoard_latch_tb.sv}")"
cd "$(dirname "$0")/.."
root="$PWD"
pdk="${PDK_ROOT:-/opt/pdk}"
cells="$pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
liberty="$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
model="$root/tb/hoard_latch.sv"
work="$(realpath -m "${SIGNOFF_DIR:-build}/logic")"
rm -rf "$work"
mkdir -p "$work"

for file in "$bench" "$model" "$root/tb/hl_ctrl_netlist.sv" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$liberty"; do
    [[ -f "$file" ]] || { echo "logic.sh: missing $file" >&2; exit 1; }
done

# reset test
SIGNOFF_DIR="$work" bash tb/reset_test.sh > "$work/reset.out"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.out")
[[ -n "$unknown" ]] || { echo "logic.sh: the reset test printed no unknown_outputs" >&2; exit 1; }

# the RTL's kit cells, and the netlist from the project's own synthesis script
yosys -q -l "$work/elaborate.log" -p "read_liberty -lib $liberty; read_slang rtl/hl_ctrl.sv;
    hierarchy -check -top hl_ctrl; write_verilog -noattr $work/hl_ctrl_elaborated.v"
sed -e "s|/opt/pdk|$pdk|g" -e "s|build/hl_ctrl.v|$work/hl_ctrl_netlist.v|" rtl/synth.ys > "$work/synth.ys"
yosys -q -l "$work/synth.log" -s "$work/synth.ys"
sed -i 's/^module hl_ctrl(/module hl_ctrl_cells(/' "$work/hl_ctrl_netlist.v"

python3 tb/unit_delay.py "$work/hl_ctrl_elaborated.v" "$cells/sky130_fd_sc_hd.v" "$work/rtl" --style rtl
python3 tb/unit_delay.py "$work/hl_ctrl_netlist.v" "$cells/sky130_fd_sc_hd.v" "$work/netlist" --style netlist \
    --prefix dut.controller.cells

# The kit's timing models are used, not the functional ones, because only they have specify paths to
# annotate. Their lpflow_bleeder_1 names a pin that it does not declare, so its guard is defined to skip it.
total=0
for view in rtl netlist; do
    if [[ "$view" == rtl ]]; then
        design=("$root/rtl/hl_ctrl.sv")
    else
        design=("$work/hl_ctrl_netlist.v" "$root/tb/hl_ctrl_netlist.sv")
    fi
    iverilog -g2012 -gspecify -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V -I "$work/$view" -o "$work/$view/bench.vvp" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "${design[@]}" "$model" "$bench" \
        2> "$work/$view/compile.log" || {
        grep -v 'Timing checks are not supported\|Choosing typ expression' "$work/$view/compile.log" >&2
        echo "logic.sh: the $view bench did not compile" >&2
        exit 1
    }
    (cd "$work/$view" && vvp -n bench.vvp) > "$work/$view/bench.log" 2>&1 || {
        tail -n 20 "$work/$view/bench.log" >&2
        echo "logic.sh: the $view bench did not finish" >&2
        exit 1
    }
    if grep -q '^SDF' "$work/$view/bench.log"; then
        grep '^SDF' "$work/$view/bench.log" | head -n 5 >&2
        echo "logic.sh: the $view bench's unit delays were not all annotated" >&2
        exit 1
    fi

    bench_failures=$(sed -n 's/^bench_failures = \([0-9][0-9]*\)$/\1/p' "$work/$view/bench.log")
    accesses=$(sed -n 's/^accesses = \([0-9][0-9]*\)$/\1/p' "$work/$view/bench.log")
    [[ -n "$bench_failures" && -n "$accesses" ]] || {
        echo "logic.sh: the $view bench printed no result" >&2
        exit 1
    }
    # the controller's own timing rules report through $error
    rule_errors=$(grep -c '^ERROR:' "$work/$view/bench.log" || true)
    grep '^FAIL\|^ERROR:' "$work/$view/bench.log" | head -n 20 >&2 || true
    echo "${view}_accesses = $accesses"
    echo "${view}_failures = $((bench_failures + rule_errors))"
    total=$((total + bench_failures + rule_errors))
done

echo "unknown_outputs = $unknown"
echo "failures = $total"

#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/home"
rm -f "$out/menbias_seq.cdl" "$out/pin_label.lyrdb"
mkdir -p "$out/home"

# flow
# HOME points into the output folder, so the tools write nothing outside it. The flow's own make
# must not join the jobserver of a make that called this script: under make -j it then runs its
# steps out of order and stops on a missing floorplan SDC.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
start=$(date +%s)
status=0
HOME="$out/home" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=1 finish >"$out/flow.log" 2>&1 || status=$?
echo "flow: $((($(date +%s) - start))) s, log in $out/flow.log"
if [ $status -ne 0 ]; then
    tail -n 30 "$out/flow.log" >&2
    echo "error: the flow stopped with status $status" >&2
    exit 1
fi

logs=$out/logs/sky130hd/menbias_seq/base
results=$out/results/sky130hd/menbias_seq/base

# liberty read
# Synthesis reads the typical Liberty and every later step the two corners.
{
    sed -n 's/^[0-9.]* *Executing Liberty frontend: \(.*\.lib\)$/liberty synthesis: \1/p' \
        "$logs/1_1_yosys_canonicalize.log" | sort -u
    sed -n 's/^read_liberty -corner \([a-z]*\) \(.*\.lib\)$/liberty \1: \2/p' "$logs/6_report.log"
} | tee "$out/liberty.txt"
for read in 'synthesis: .*__tt_025C_1v80' 'slow: .*__ss_100C_1v60' 'fast: .*__ff_n40C_1v95'; do
    grep -q "^liberty $read\.lib$" "$out/liberty.txt" || {
        echo "error: the logs name no Liberty $read" >&2
        exit 1
    }
done

# final database
FINAL_ODB=$results/6_final.odb \
CDL_MASTERS=$FLOW_HOME/platforms/sky130hd/cdl/sky130hd.cdl \
CDL_OUT=$out/menbias_seq.cdl.part \
HOME="$out/home" openroad -no_init -no_splash -exit "$root/flow/final.tcl" >"$out/final.log" 2>&1 || {
    cat "$out/final.log" >&2
    echo "error: the check of the final database failed" >&2
    exit 1
}
grep -E '^([a-z_]+ net|unrouted)' "$out/final.log"

# pin labels over drawn metal
# The deck exits with 1 when it can't run, and with 2 or more when it finds markers.
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc
status=0
HOME="$out/home" klayout -b -r "$deck" -rd input="$results/6_final.gds" -rd top_cell_name=menbias_seq \
    -rd report="$out/pin_label.lyrdb" -rd threads=1 >"$out/pin_label.log" 2>&1 || status=$?
if [ $status -eq 1 ] || [ $status -gt 127 ] || [ ! -s "$out/pin_label.lyrdb" ]; then
    tail -n 20 "$out/pin_label.log" >&2
    echo "error: the pin-label deck stopped with status $status" >&2
    exit 1
fi

# A GDS without pin shapes would pass the deck, so the deck's table must list them.
grep -Eq '^ +---- +met[23]:[0-9]+/20/dat +[0-9]+/16/dat' "$out/pin_label.log" || {
    echo "error: the pin-label deck found no met2 or met3 pin shapes in the GDS" >&2
    exit 1
}

python3 "$root/flow/figures.py" "$logs/6_report.json" "$logs/5_2_route.json" "$out/final.log" \
    "$out/pin_label.lyrdb"
mv "$out/menbias_seq.cdl.part" "$out/menbias_seq.cdl"

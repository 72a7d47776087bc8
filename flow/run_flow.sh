#!/bin/sh
# Decoder flow driver

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

# Check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME must name the flow scripts' folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit's folder}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: FAIL: $tool is not on PATH" >&2; exit 1; }
done

# Start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc" "$work/flow.log" "$work/flow.status"

# Run the stock flow to the final layout
# The flow's output goes to a log with each stage's start echoed, and make's status
# is kept in a file because a pipe in sh returns the status of its last command.
echo "flow: dac_decoder into $work, log in $work/flow.log" >&2
start=$(date +%s)
cd "$work"
{
    status=0
    make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
        || status=$?
    echo "$status" >"$work/flow.status"
} | while IFS= read -r line; do
    printf '%s\n' "$line" >>"$work/flow.log"
    case $line in
        "Running "*) echo "flow: $line" >&2 ;;
    esac
done
if [ "$(cat "$work/flow.status" 2>/dev/null)" != 0 ]; then
    echo "flow: FAIL: the flow stopped, last lines of $work/flow.log:" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(($(date +%s) - start)) s" >&2

# Check the final layout with the kit's whole rule deck and its antenna rules
# Density rules are left out, because the chip's fill meets them over the whole die.
# The script exits 1 on violations too, so its status goes to the reader, which
# accepts 0 only with no marker and 1 only with markers.
echo "flow: KLayout DRC of 6_final.gds, log in $work/drc.log" >&2
mkdir -p "$work/drc"
status=0
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$work/results/ihp-sg13g2/dac_decoder/base/6_final.gds" --topcell=dac_decoder \
    --run_dir="$work/drc" --mp=1 --density_thr=1 --no_density --antenna >"$work/drc.log" 2>&1 || status=$?
echo "$status" >"$work/drc/status"
echo "flow: finished in $(($(date +%s) - start)) s" >&2

# Print the figures from the reports
cd "$root"
python3 -m tekwake.flow "$work"

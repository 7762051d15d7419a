# Olidec register flow driver

# Usage: sh flow/run.sh FOLDER
# Copies the flow files and the register into FOLDER, emptied first, and runs the stock
# OpenROAD flow there on two cores. The results, reports and logs land under FOLDER/work.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: sh flow/run.sh FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
folder=$1

# Lay out the copy
echo "run.sh: copying the flow into $folder"
rm -rf "$folder"
mkdir -p "$folder/rtl"
cp "$here/config.mk" "$here/olidec_reg.sdc" "$here/corner_timing.tcl" "$folder/"
cp "$root/rtl/olidec_reg.sv" "$folder/rtl/"
folder=$(cd "$folder" && pwd)

# Run the flow, showing each stage as it starts
# The status file keeps make's verdict, which the pipe would lose.
echo "run.sh: running the flow, log in $folder/flow.log"
status="$folder/flow.status"
{
    if make -C "$FLOW_HOME" DESIGN_CONFIG="$folder/config.mk" WORK_HOME="$folder/work" NUM_CORES=2 2>&1; then
        echo 0 > "$status"
    else
        echo 1 > "$status"
    fi
} | tee "$folder/flow.log" | sed -u -n 's/^Running \(.*\), stage \(.*\)$/run.sh: stage \2/p'
if [ "$(cat "$status" 2>/dev/null)" != 0 ]; then
    tail -30 "$folder/flow.log" >&2
    echo "run.sh: the flow failed" >&2
    exit 1
fi
echo "run.sh: the flow finished"

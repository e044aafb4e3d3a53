#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
	DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
	NUM_CORES=2 finish >"$work/flow.log" 2>&1 || {
	tail -n 40 "$work/flow.log" >&2
	echo "flow failed, log in $work/flow.log" >&2
	exit 1
}

python3 "$root/scripts/flow_figures.py" "$work"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  kc_control from RTL to routed layout and DRC
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-1}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs under a long TMPDIR with TERM unset
export TMPDIR=/tmp

# The folder is emptied, so refuse the project's root and the file system's
case "$work" in
    /|"$root") echo "run.sh: refusing to empty $work" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish drc

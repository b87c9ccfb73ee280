#!/usr/bin/env bash
# The stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2) on the logic: rtl/*.sv as found, flow/config.mk
# and flow/constraint.sdc, every output under BUILD (WORK_HOME; FLOW_VARIANT fiel), none in $FLOW_HOME.
#   flow/run.sh BUILD [TARGET...]       default target: the routed design and its GDS (ORFS's `finish`)
# NUM_CORES (default 4) bounds OpenROAD's threads.
set -euo pipefail
[ $# -ge 1 ] || { echo "usage: flow/run.sh BUILD [TARGET...]" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
exec make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=fiel NUM_CORES="${NUM_CORES:-4}" "${@:-finish}"

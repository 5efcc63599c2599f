#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile under $FLOW_HOME" >&2; exit 1; }
# start clean, so a changed RTL or script is always taken up
rm -rf "$root/build/flow"
mkdir -p "$root/build/flow"
cd "$root/build/flow"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/spals_testctl/config.mk" \
    WORK_HOME="$root/build/flow" \
    "$@"

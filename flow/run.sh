#!/bin/sh
# usage: flow/run.sh FOLDER
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
cd "$1"
rm -rf logs objects reports results

# a short TMPDIR of the run's own, because yosys-abc hangs where TERM is dumb or unset and TMPDIR is long,
# and yosys keeps a Liberty cache there that must not carry over to the next run
TMPDIR=$(mktemp -d /tmp/cal_sar_flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT
export TERM=xterm

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$PWD" finish drc

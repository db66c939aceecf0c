#!/usr/bin/env bash
# Takes the logic through the stock ORFS flow for sky130hd. Usage: flow/run.sh [WORK_FOLDER]
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow}")
mkdir -p "$work"

# Yosys's abc hangs on a long TMPDIR or with TERM unset or dumb
export TMPDIR=/tmp TERM=xterm

rtl=$(make -s -C "$project" -f - print-rtl <<'MAKE'
include rtl/rtl.mk
print-rtl:
	@echo $(abspath $(RTL_SOURCES))
MAKE
)

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    PROJECT_FLOW="$project/flow" RTL_FILES="$rtl" finish drc

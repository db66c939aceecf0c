#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER], build/flow by default
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow}")
mkdir -p "$work"

# Yosys's abc hangs on a long TMPDIR or with TERM unset or dumb
export TMPDIR=/tmp TERM=xterm

rtl=$(make -s --no-print-directory -C "$project" -f - print-rtl <<'MAKE'
include rtl/rtl.mk
print-rtl:
	@echo $(abspath $(RTL_SOURCES))
MAKE
)
test -n "$rtl" || { echo "rtl/rtl.mk lists no RTL sources" >&2; exit 1; }

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    PROJECT_FLOW="$project/flow" RTL_FILES="$rtl" finish drc

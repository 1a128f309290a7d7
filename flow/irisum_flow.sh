#!/bin/bash
# Irisum OpenROAD flow for one logic block

set -u

progress() { echo "flow: $*"; }
fail() { echo "flow: $*" >&2; exit 1; }

[ $# -ge 1 ] && [ $# -le 2 ] || fail "usage: flow/irisum_flow.sh DESIGN [--strict]"
design=$1
strict=${2:-}
[ -z "$strict" ] || [ "$strict" = --strict ] || fail "unknown option $strict"

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/$design.mk
run=$root/build/flow/$design
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules_dir=${PDK_ROOT:-}/sky130A/libs.tech/openlane

# Check the tools and inputs
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -d "$lib_dir" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
for tool in make openroad yosys klayout tclsh timeout; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done
for file in "$config" "$root/flow/$design.sdc" "$root/rtl/$design.sv"; do
  [ -f "$file" ] || fail "$file is missing"
done

# Run the stock flow from scratch. Yosys's abc hangs under a long TMPDIR.
rm -rf "$run"
mkdir -p "$run"
progress "$design: synthesis to GDS in build/flow/$design (log flow.log)"
start=$(date +%s)
flow_make() {
  (cd "$run" && TMPDIR=/tmp NUM_CORES=2 timeout "$1" make --no-print-directory \
    -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" "${@:2}")
}
flow_make 3600 > "$run/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$run/flow.log" >&2
  [ $status -eq 124 ] && fail "$design: the flow timed out after an hour"
  fail "$design: the flow failed (exit $status), see build/flow/$design/flow.log"
fi
progress "$design: routed in $(( $(date +%s) - start )) s"

# Check each corner with the flow's own Liberty and the matching RC rules
for corner in slow fast; do
  variable=$(echo $corner | tr a-z A-Z)_LIB_FILES
  lib=$(flow_make 60 -s print-$variable 2> /dev/null | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || fail "$design: the flow gives no single $variable"
  case $corner in
    slow) rcx=$rules_dir/rules.openrcx.sky130A.max.calibre ;;
    fast) rcx=$rules_dir/rules.openrcx.sky130A.min.calibre ;;
  esac
  progress "$design: $corner corner checks, $(basename "$lib" .lib)"
  IRISUM_DESIGN=$design IRISUM_RUN=$run IRISUM_CORNER=$corner IRISUM_LIB=$lib IRISUM_RCX=$rcx \
    timeout 600 openroad -exit -no_init -no_splash -threads 2 "$root/flow/irisum_sta.tcl" \
    > "$run/checks_$corner.log" 2>&1
  status=$?
  if [ $status -ne 0 ]; then
    tail -n 20 "$run/checks_$corner.log" >&2
    fail "$design: the $corner corner checks failed (exit $status), see build/flow/$design/checks_$corner.log"
  fi
done

tclsh "$root/flow/irisum_figures.tcl" "$run" "$design" $strict

#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"

# TOOLS
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "missing the OpenROAD flow scripts under FLOW_HOME" >&2; exit 1; }

results="$work/results/ihp-sg13g2/altzin_cal/base"
reports="$work/reports/ihp-sg13g2/altzin_cal/base"
logs="$work/logs/ihp-sg13g2/altzin_cal/base"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow's make reads a settings.mk from where it runs, so it runs in the work folder.
# A calling make's flags and job server are dropped, so that the flow keeps to two threads.
unset MAKEFLAGS MFLAGS MAKELEVEL
flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@")
}

# RTL TO ROUTED GDS
start=$(date +%s)
if ! flow > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# TIMING AT BOTH CORNERS
if ! flow run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1; then
  tail -n 40 "$work/timing.log" >&2
  echo "the timing run failed; its log is $work/timing.log" >&2
  exit 1
fi

# KIT DRC
if ! klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" -rd threads=1 \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$logs/6_drc.log" 2>&1; then
  tail -n 40 "$logs/6_drc.log" >&2
  echo "the KLayout DRC failed" >&2
  exit 1
fi
echo "flow, timing and DRC took $(( $(date +%s) - start )) s" >&2

# FIGURES
python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
  "$reports/6_drc.lyrdb" "$reports/altzin_timing.rpt"

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
variant=ihp-sg13g2/colza_seq/base
results=$work/results/$variant
reports=$work/reports/$variant
logs=$work/logs/$variant

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not name the flow" >&2
  exit 1
fi
for tool in openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done

# a build is reused only when every input is unchanged
inputs=(flow/config.mk flow/colza_seq.sdc flow/post_cts.tcl flow/tracks.tcl flow/fastroute.tcl rtl/colza_seq.sv)
stamp=$( (cd "$root" && sha256sum "${inputs[@]}" /opt/signoff/sdc.tcl; echo "$FLOW_HOME") | sha256sum | cut -d' ' -f1)
if [[ -d "$work" && "$(cat "$work/inputs.sha256" 2>/dev/null)" != "$stamp" ]]; then
  rm -rf "$work"
fi
mkdir -p "$work"
echo "$stamp" > "$work/inputs.sha256.new"

# stock flow to the filled, routed design and its klayout drc
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2)
if ! /usr/bin/time -f "flow wall %e s, cpu %U s user %S s system" -o "$work/time.txt" \
    "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
mv "$work/inputs.sha256.new" "$work/inputs.sha256"
cat "$work/time.txt" >&2

# each cell corner timed alone
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  rm -f "$work/slack_$corner.txt"
  if ! COLZA_RESULTS="$results" COLZA_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib" \
      COLZA_SDC_FILE="$root/flow/colza_seq.sdc" COLZA_SLACK_FILE="$work/slack_$corner.txt" \
      openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1; then
    tail -n 20 "$work/slack_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed, see $work/slack_$corner.log" >&2
    exit 1
  fi
done

python3 "$root/flow/report.py" \
  --route-drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --final-drc "$reports/6_drc.lyrdb" \
  --slack "$work/slack_slow.txt" "$work/slack_fast.txt" \
  --flow-metrics "$logs/6_report.json"

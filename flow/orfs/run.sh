#!/usr/bin/env bash
# A design through OpenROAD-flow-scripts on the SAPIX platform (flow/orfs/platform/sapix) or
# on the kit's ihp-sg13g2 platform, then, on SAPIX, the sign-off of flow/pnr: the routed DEF
# merged with the cells' GDS (flow/pnr/def2gds.py), the netlist as CDL (flow/pnr/v2cdl.tcl),
# kit DRC (flow/drc.tcl) and kit KLayout LVS (flow/lvs.tcl) with a planted LVS fault; on
# both platforms sign-off STA at two corners (flow/orfs/sta.tcl: propagated clocks, the
# OpenRCX SPEF) and the block's figures in OUT/figures.txt.
# usage: flow/orfs/run.sh DESIGN [sapix|ihp-sg13g2]   (design config flow/orfs/designs/DESIGN.mk)
# env: ROWDIR (built row cells, default build/row), ORFS_OUT (default build/orfs),
#      NUM_CORES (default: nproc), FLOW_HOME (default /opt/orfs/flow), ORFS_KEEP=1 (resume)
# output: ORFS_OUT/DESIGN/PLATFORM/ (ORFS's results/, logs/, reports/ below it)
set -euo pipefail
DESIGN=${1:?usage: run.sh DESIGN [sapix|ihp-sg13g2]}
PLATFORM=${2:-sapix}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
REPO=$(cd "$(dirname "$0")/../.." && pwd)
CONFIG=$REPO/flow/orfs/designs/$DESIGN.mk
[ -f "$CONFIG" ] || { echo "no design config $CONFIG"; exit 2; }
export SAPIX_ROWDIR=${ROWDIR:-$REPO/build/row}
OUT=${ORFS_OUT:-$REPO/build/orfs}/$DESIGN/$PLATFORM
NUM_CORES=${NUM_CORES:-$(nproc)}
# ORFS_KEEP=1: keep an earlier run's folder (ORFS's make then redoes only what is out of date)
[ "${ORFS_KEEP:-0}" = 1 ] || rm -rf "$OUT"
mkdir -p "$OUT"
# the platform's derived files (Liberty for the flow, KLayout technology) for this run
export SAPIX_LIBDIR=$OUT/platform
T0=$(date +%s)
stage() { echo "== $1 ($(( $(date +%s) - T0 )) s)"; }
rc=0
CDL=""; GDS=""
if [ "$PLATFORM" = sapix ]; then
  for c in $(sed -n 's/^MACRO //p' "$REPO/lib/lef/sapix_row.lef"); do
    for f in "$SAPIX_ROWDIR/$c/$c.gds" "$SAPIX_ROWDIR/$c/$c.cdl"; do
      [ -f "$f" ] || { echo "missing $f (run make)"; exit 2; }
    done
    GDS="$GDS $SAPIX_ROWDIR/$c/$c.gds"; CDL="$CDL $SAPIX_ROWDIR/$c/$c.cdl"
  done
  LIBS="$REPO/lib/liberty/sapix_@C@.lib"; STA_CORNERS="tt ss"
else
  # the SAPIX cells a design instantiates, as RTL for the kit: their functional models
  # (lib/verilog/sapix.v) without the specify blocks and timing checks
  awk '/^ *specify/ {s=1} s && /endspecify/ {s=0; next} s {next}
       /^`ifdef SAPIX_TCHK_BEHAVIOURAL/ {b=1; next} b && /^`endif/ {b=0; next} b {next}
       /notifier|tchk_en/ {next} {print}' "$REPO/lib/verilog/sapix.v" > "$OUT/sapix_cells_rtl.v.new"
  # replaced only when changed (ORFS's make sees the date)
  cmp -s "$OUT/sapix_cells_rtl.v.new" "$OUT/sapix_cells_rtl.v" && rm "$OUT/sapix_cells_rtl.v.new" || mv "$OUT/sapix_cells_rtl.v.new" "$OUT/sapix_cells_rtl.v"
  export SAPIX_CELLS_RTL=$OUT/sapix_cells_rtl.v
  KL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
  LIBS="$KL/sg13g2_stdcell_@C@.lib"; STA_CORNERS="typ_1p20V_25C slow_1p08V_125C"
  # the kit platform's corners, typical and slow, both seen by the flow as on SAPIX
  export CORNERS="typ slow"
fi

stage "orfs ($PLATFORM, $NUM_CORES cores)"
RES=$OUT/results/$PLATFORM/$DESIGN/base
LOGS=$OUT/logs/$PLATFORM/$DESIGN/base
# up to ORFS's final report (routed DEF, netlist, SPEF, metrics); the GDS is merged below
# ORFS's make runs serially, as ORFS intends: a -j inherited from our own make (MAKEFLAGS)
# races its side products (make: "No rule to make target .../2_1_floorplan.sdc")
( cd "$OUT" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" PLATFORM="$PLATFORM" WORK_HOME="$OUT" NUM_CORES="$NUM_CORES" \
    "$LOGS/6_report.log" "$RES/6_final.sdc" > "$OUT/orfs.log" 2>&1 ) || { tail -20 "$OUT/orfs.log"; echo "ORFS $DESIGN $PLATFORM: flow failed"; exit 1; }
grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ ' "$OUT/orfs.log" | awk '{ printf "%s %ss  ", $1, $2 } END { print "" }' || true
ndrt=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$LOGS/5_2_route.log" | tail -1)
echo "ORFS $DESIGN $PLATFORM: DRT violations ${ndrt:-unknown}"
[ "$ndrt" = "0" ] || rc=1

if [ "$PLATFORM" = sapix ]; then
  stage gds
  klayout -zz -r "$REPO/flow/pnr/def2gds.py" -rd def="$RES/6_final.def" -rd top="$DESIGN" \
    -rd lefs="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $REPO/lib/lef/sapix_row.lef" \
    -rd map="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map" -rd gds="$GDS" -rd out="$OUT/$DESIGN.gds" \
    > "$OUT/def2gds.log" 2>&1 || rc=1
  tail -1 "$OUT/def2gds.log"
  stage cdl
  # the netlist with the physical-only cells (taps, fillers; ORFS's 6_final.v leaves them
  # out), as flow/pnr writes it
  echo "read_db $RES/6_final.odb; write_verilog $OUT/$DESIGN.v" > "$OUT/netlist.tcl"
  openroad -no_init -exit "$OUT/netlist.tcl" > "$OUT/netlist.log" 2>&1 || { echo "ORFS $DESIGN: no netlist"; exit 1; }
  # with the row cells' body pins: the well and substrate nets of the placement, as
  # flow/pnr/run.sh does (flow/pnr/wells.py, v2cdl -wells)
  WELLS=""
  if [ -f "$REPO/flow/pnr/wells.py" ]; then
    klayout -zz -r "$REPO/flow/pnr/wells.py" -rd def="$RES/6_final.def" -rd lef="$REPO/lib/lef/sapix_row.lef" \
      -rd out="$OUT/$DESIGN.wells" > "$OUT/wells.log" 2>&1 || { echo "ORFS $DESIGN: wells.py failed"; rc=1; }
    WELLS="-wells $OUT/$DESIGN.wells"
  fi
  tclsh "$REPO/flow/pnr/v2cdl.tcl" "$OUT/$DESIGN.v" "$OUT/$DESIGN.cdl" $CDL $WELLS
  stage drc
  tclsh "$REPO/flow/drc.tcl" "$OUT/$DESIGN.gds" "$DESIGN" "$OUT/drc" | sed "s/^DRC /ORFS DRC /" || rc=1
  stage lvs
  tclsh "$REPO/flow/lvs.tcl" "$OUT/$DESIGN.gds" "$OUT/$DESIGN.cdl" "$DESIGN" "$OUT/lvs" | sed "s/^LVS /ORFS LVS /" || rc=1
  # planted fault: the first instance of an asymmetric cell (mux2, else a flip-flop or a
  # counter cell) with its first two nets (different ones) swapped must not match
  fm=""
  for m in sapix_mux2_1 sapix_dfrq_1 sapix_csb_1 sapix_scb_1; do
    grep -q "^X.* $m\$" "$OUT/$DESIGN.cdl" && { fm=$m; break; }
  done
  if [ -n "$fm" ]; then
    awk -v m="$fm" '!done && $1 ~ /^X/ && $NF == m && $2 != $3 { t = $2; $2 = $3; $3 = t; done = 1 } { print }' \
      "$OUT/$DESIGN.cdl" > "$OUT/${DESIGN}_fault.cdl"
    if tclsh "$REPO/flow/lvs.tcl" "$OUT/$DESIGN.gds" "$OUT/${DESIGN}_fault.cdl" "$DESIGN" "$OUT/lvs_fault" > "$OUT/lvs_fault.log" 2>&1; then
      echo "ORFS LVS fault $DESIGN: missed ($fm nets swapped in the netlist, LVS still matched)"; rc=1
    elif grep -q MISMATCH "$OUT/lvs_fault.log"; then
      echo "ORFS LVS fault $DESIGN: caught ($fm nets swapped in the netlist)"
    else
      echo "ORFS LVS fault $DESIGN: broken run ($(tail -1 "$OUT/lvs_fault.log"))"; rc=1
    fi
  else
    echo "ORFS LVS fault $DESIGN: no mux2, flip-flop or counter cell in the netlist"; rc=1
  fi
fi

stage sta
[ -f "$RES/6_final.spef" ] || { echo "ORFS $DESIGN $PLATFORM: no SPEF"; exit 1; }
FIG=$OUT/figures.txt; : > "$FIG"
i=0; for corner in $STA_CORNERS; do
  name=$( [ "$PLATFORM" = sapix ] && echo "$corner" || { [ $i = 0 ] && echo tt || echo ss; } ); i=$((i+1))
  LIB=${LIBS//@C@/$corner} NETLIST=$RES/6_final.v DESIGN=$DESIGN SDC=$RES/6_final.sdc SPEF=$RES/6_final.spef \
    sta -no_init -no_splash -exit "$REPO/flow/orfs/sta.tcl" > "$OUT/sta_$name.rpt" 2>&1 || true
  ws=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "$OUT/sta_$name.rpt")
  wh=$(sed -n 's/^worst slack min \(.*\)$/\1/p' "$OUT/sta_$name.rpt")
  echo "ORFS STA $DESIGN $PLATFORM $name: setup ${ws:-none} hold ${wh:-none}"
  [ -n "$ws" ] && [ -n "$wh" ] || { echo "ORFS STA $name: no timing report"; rc=1; continue; }
  for s in $ws $wh; do awk -v s="$s" 'BEGIN { exit !(s >= 0) }' || { echo "ORFS STA $name: negative slack $s"; rc=1; }; done
  # no pin beyond its Liberty slew or capacitance limit
  grep -q "^DRV max_slew 0 max_capacitance 0$" "$OUT/sta_$name.rpt" || { echo "ORFS STA $name: $(grep '^DRV' "$OUT/sta_$name.rpt" || echo 'no DRV count')"; rc=1; }
  # the parasitics were read (every net annotated)
  grep -q "^SPEF unannotated drivers with loads: 0 *$" "$OUT/sta_$name.rpt" || { echo "ORFS STA $name: SPEF not annotated on every loaded driver"; rc=1; }
  sed -n "s/^period_min \(\S*\) \(\S*\)$/period_min $name \1 \2/p" "$OUT/sta_$name.rpt" >> "$FIG"
  echo "setup_slack $name $ws" >> "$FIG"; echo "hold_slack $name $wh" >> "$FIG"
done
# planted fault (SAPIX): the SDC's clock periods cut to a tenth must give a negative setup slack
if [ "$PLATFORM" = sapix ]; then
  awk '{ for (i = 1; i < NF; i++) if ($i == "-period") $(i+1) = $(i+1) / 10; print }' "$RES/6_final.sdc" > "$OUT/fault.sdc"
  LIB=${LIBS//@C@/tt} NETLIST=$RES/6_final.v DESIGN=$DESIGN SDC=$OUT/fault.sdc SPEF=$RES/6_final.spef \
    sta -no_init -no_splash -exit "$REPO/flow/orfs/sta.tcl" > "$OUT/sta_fault.rpt" 2>&1 || true
  fs=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "$OUT/sta_fault.rpt")
  if [ -z "$fs" ]; then echo "ORFS STA fault $DESIGN: broken run"; rc=1
  elif awk -v s="$fs" 'BEGIN { exit !(s < 0) }'; then echo "ORFS STA fault $DESIGN: caught (periods / 10: setup slack $fs)"
  else echo "ORFS STA fault $DESIGN: missed (periods / 10, setup slack $fs)"; rc=1; fi
fi
# the block's area and power from ORFS's final report (metrics of the finish stage)
python3 - "$LOGS/6_report.json" >> "$FIG" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
for k, v in sorted(m.items()):
    if k.startswith(("finish__design__instance__area", "finish__design__instance__count", "finish__power__total",
                     "finish__design__core__area", "finish__design__die__area", "finish__timing__setup__ws", "finish__design__instance__utilization")):
        print("metric %s %s" % (k, v))
PY
cat "$FIG"
stage done
exit $rc

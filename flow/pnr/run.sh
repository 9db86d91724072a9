#!/usr/bin/env bash
# SAPIX place-and-route flow: synth -> OpenROAD -> GDS merge -> kit DRC/LVS -> OpenSTA.
# usage: flow/pnr/run.sh DESIGN [CONFIG]
#   without CONFIG: RTL tests/cases/DESIGN.v, SDC flow/pnr/DESIGN.sdc, synthesised by synth.tcl
#   CONFIG (a sh file, sourced) may set: SDC, UTIL, DESIGN_TCL (floorplan/supply procs for
#   pnr.tcl), MACROS (link blocks used as hard macros: LEF lib/lef/<b>.lef, GDS and CDL
#   $LINKDIR/<b>/<b>.{gds,cdl}), STA_LIBS (extra Liberty files for OpenSTA;
#   @CORNER@ in a name stands for tt/ss), and a shell
#   function design_synth OUT_NETLIST (replaces the default Yosys run)
# output: build/pnr/DESIGN/   needs build/row/<cell>/<cell>.{gds,cdl} (run `make` first)
set -euo pipefail
DESIGN=${1:?usage: run.sh DESIGN [CONFIG]}
CONFIG=${2:-}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
REPO=$(cd "$(dirname "$0")/../.." && pwd)
HERE=$REPO/flow/pnr
# ROWDIR: where the row cells were built (make: build/row; make test: build/test/row)
ROWDIR=${ROWDIR:-$REPO/build/row}
OUT=${PNR_OUT:-$REPO/build/pnr}/$DESIGN
UTIL=${UTIL:-40}
# LINKDIR: where the link blocks were built (make: build/link; make test: build/test/link)
LINKDIR=${LINKDIR:-$REPO/build/link}
SDC=$HERE/$DESIGN.sdc
MACROS=""; DESIGN_TCL=""; STA_LIBS=""
if [ -n "$CONFIG" ]; then . "$CONFIG"; fi
rm -rf "$OUT"; mkdir -p "$OUT"
# every row cell (a folder of cells/row with its layout source)
CELLS=""
for d in "$REPO"/cells/row/*/; do c=$(basename "$d"); [ -f "$d/$c.tcl" ] && CELLS="$CELLS $c"; done
GDS=""; CDL=""
for c in $CELLS; do
  for f in "$ROWDIR/$c/$c.gds" "$ROWDIR/$c/$c.cdl"; do
    [ -f "$f" ] || { echo "missing $f (run make)"; exit 2; }
  done
  GDS="$GDS $ROWDIR/$c/$c.gds"; CDL="$CDL $ROWDIR/$c/$c.cdl"
done
MACRO_LEFS=""
for b in $MACROS; do
  for f in "$LINKDIR/$b/$b.gds" "$LINKDIR/$b/$b.cdl" "$REPO/lib/lef/$b.lef"; do
    [ -f "$f" ] || { echo "missing $f (run make)"; exit 2; }
  done
  GDS="$GDS $LINKDIR/$b/$b.gds"; CDL="$CDL $LINKDIR/$b/$b.cdl"; MACRO_LEFS="$MACRO_LEFS $REPO/lib/lef/$b.lef"
done
T0=$(date +%s)
stage() { echo "== $1 ($(( $(date +%s) - T0 )) s)"; }

stage synth
if type design_synth > /dev/null 2>&1; then
  design_synth "$OUT/${DESIGN}_syn.v"
else
  DESIGN=$DESIGN RTL=$REPO/tests/cases/$DESIGN.v LIB=$REPO/lib/liberty/sapix_tt.lib OUT=$OUT/${DESIGN}_syn.v \
    yosys -q -l "$OUT/yosys.log" -c "$HERE/synth.tcl"
fi
if grep -q "sg13g2_" "$OUT/${DESIGN}_syn.v"; then echo "kit cell in netlist"; exit 1; fi

stage openroad
DESIGN=$DESIGN NETLIST=$OUT/${DESIGN}_syn.v SDC=$SDC OUTDIR=$OUT REPO=$REPO UTIL=$UTIL \
  MACRO_LEFS="$MACRO_LEFS" DESIGN_TCL="$DESIGN_TCL" openroad -no_init -exit -log "$OUT/openroad.log" "$HERE/pnr.tcl" > /dev/null
grep "SAPIX-PNR" "$OUT/openroad.log"
ndrt=$(sed -n 's/^SAPIX-PNR: DRT violations \([0-9]*\)$/\1/p' "$OUT/openroad.log")
rc=0
[ "$ndrt" = "0" ] || { echo "PNR: detailed route left ${ndrt:-unknown} violations"; rc=1; }

stage gds
klayout -zz -r "$HERE/def2gds.py" -rd def="$OUT/$DESIGN.def" -rd top="$DESIGN" \
  -rd lefs="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $REPO/lib/lef/sapix_row.lef$MACRO_LEFS" \
  -rd map="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map" -rd gds="$GDS" -rd out="$OUT/$DESIGN.gds" \
  > "$OUT/def2gds.log" 2>&1
tail -1 "$OUT/def2gds.log"

stage cdl
# with hard macros: the netlist with supply connections (a macro's supply pins may be on
# nets other than VDD/VSS)
VNET=$OUT/$DESIGN.v; [ -n "$MACROS" ] && VNET=$OUT/${DESIGN}_pg.v
# the row cells' wells and substrate: nets and tap devices of the placement (flow/pnr/wells.py)
klayout -zz -r "$HERE/wells.py" -rd def="$OUT/$DESIGN.def" -rd lef="$REPO/lib/lef/sapix_row.lef" \
  -rd out="$OUT/$DESIGN.wells" ${WELLS_SUB:+-rd sub=$WELLS_SUB}
tclsh "$HERE/v2cdl.tcl" "$VNET" "$OUT/$DESIGN.cdl" $CDL -wells "$OUT/$DESIGN.wells" ${V2CDL_OPTS:-}

stage drc
tclsh "$REPO/flow/drc.tcl" "$OUT/$DESIGN.gds" "$DESIGN" "$OUT/drc" || rc=1

stage lvs
tclsh "$REPO/flow/lvs.tcl" "$OUT/$DESIGN.gds" "$OUT/$DESIGN.cdl" "$DESIGN" "$OUT/lvs" || rc=1

# planted fault: the first sapix_mux2_1 instance of the routed netlist with its A0/A1 nets
# swapped must make the same LVS mismatch (shows the merged GDS is compared, not waved through)
if grep -q '^X.* sapix_mux2_1$' "$OUT/$DESIGN.cdl"; then
  awk '!done && /^X.* sapix_mux2_1$/ { t = $2; $2 = $3; $3 = t; done = 1 } { print }' \
    "$OUT/$DESIGN.cdl" > "$OUT/${DESIGN}_fault.cdl"
  if tclsh "$REPO/flow/lvs.tcl" "$OUT/$DESIGN.gds" "$OUT/${DESIGN}_fault.cdl" "$DESIGN" "$OUT/lvs_fault" > "$OUT/lvs_fault.log" 2>&1; then
    echo "LVS fault $DESIGN: missed (mux2 inputs swapped in the netlist, LVS still matched)"; rc=1
  elif grep -q "MISMATCH" "$OUT/lvs_fault.log"; then
    echo "LVS fault $DESIGN: caught (mux2 inputs swapped in the netlist)"
  else
    echo "LVS fault $DESIGN: broken run ($(tail -1 "$OUT/lvs_fault.log"))"; rc=1
  fi
fi

stage sta
for corner in tt ss; do
  SPEF=""; [ -f "$OUT/$DESIGN.spef" ] && SPEF=$OUT/$DESIGN.spef
  LIB="$REPO/lib/liberty/sapix_$corner.lib ${STA_LIBS//@CORNER@/$corner}" NETLIST=$OUT/$DESIGN.v DESIGN=$DESIGN SDC=$SDC SPEF=$SPEF \
    sta -no_init -no_splash -exit "$HERE/sta.tcl" > "$OUT/sta_$corner.rpt" 2>&1
  echo "STA $corner: $(grep -E '^worst slack|^reg2reg' "$OUT/sta_$corner.rpt" | tr '\n' ' ')"
  # the block must meet its SDC at both corners (setup and hold)
  for s in $(sed -n 's/^worst slack \(max\|min\) \(.*\)$/\2/p' "$OUT/sta_$corner.rpt"); do
    awk -v s="$s" 'BEGIN { exit !(s >= 0) }' || { echo "STA $corner: negative slack $s"; rc=1; }
  done
  grep -q '^worst slack max' "$OUT/sta_$corner.rpt" || { echo "STA $corner: no timing report"; rc=1; }
done
stage done
exit $rc

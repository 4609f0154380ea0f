#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER, from the project's root
set -euo pipefail
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
root=$(pwd)
mkdir -p "$work"

# the stock flow up to the final odb and spef; make lvs is not used
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" LUSMAC_ROOT="$root" WORK_HOME="$work" finish

# sign-off timing of the routed design, one corner a session
results="$work/results/ihp-sg13g2/lusmac_learn/base"
kit="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  LUSMAC_LIBERTY="$kit/${corner#*:}.lib" LUSMAC_ODB="$results/6_final.odb" LUSMAC_SPEF="$results/6_final.spef" \
    LUSMAC_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta_${corner%%:*}.log" 2>&1
done

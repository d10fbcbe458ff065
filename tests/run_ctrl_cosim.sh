#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A
models=$pdk/libs.tech/combined
run=$root/build/tests/ctrl_cosim

make -C "$root" --no-print-directory rtl
mkdir -p "$run"
cd "$run"

# NGSPICE SETTINGS
cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT

# CONTROLLER
# ngspice lowercases the d_cosim file name, so the compiled RTL is linked here under a lowercase name.
ln -sf "$root/build/rtl/niakeep_ctrl.vvp" niakeep_ctrl.vvp
sed 's|\$ROOT/build/rtl/niakeep_ctrl.vvp|./niakeep_ctrl.vvp|' "$root/cells/controller.spice" > controller.spice

# DECK
# The restore is checked against the controller's own waits, passed to the control block as vectors.
{
  echo "Controller co-simulation at the typical corner"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0"
  echo ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for file in continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
      continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
      continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
      continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice \
      rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice; do
    echo ".include $models/$file"
  done
  echo ".temp 27"
  echo ".param vdd=1.8 vref=1.2"
  for name in VDDP_WAIT VDDAR_WAIT; do
    value=$(sed -n "s/^ *localparam logic \[7:0\] $name *= *8'd\([0-9]*\);.*/\1/p" "$root/rtl/niakeep_ctrl.sv")
    if [[ -z $value ]]; then
      echo "ctrl_cosim: no $name in the controller" >&2
      exit 1
    fi
    echo ".csparam ${name,,}=$value"
  done
  echo ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  sed -e 1d -e 's|^\.include \.\./\.\./cells/controller.spice|.include controller.spice|' \
    "$root/tests/cases/ctrl_cosim.sp"
} > run.sp

# RUN AND VERDICT
ngspice -b run.sp > run.log 2>&1 || true
grep -E '^(reset|trial|first|second|missed)_[a-z0-9_]* = ' run.log || true
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' run.log | tail -n 1 || true)
if [[ -z $summary ]]; then
  echo "ctrl_cosim: no result, see $run/run.log"
  exit 1
fi
echo "$summary"
[[ $summary == *", 0 failed" ]]

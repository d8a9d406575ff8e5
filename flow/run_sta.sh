#!/bin/sh
# ----------------------------------------------------------------------------
# run_sta.sh   Map pll_logic and time it at the slow and fast corners
# ----------------------------------------------------------------------------

set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=${1:-$root/build/sta}
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
derate=${DERATE:-0.05}

for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  test -s "$lib_dir/sky130_fd_sc_hd__$corner.lib" || { echo "sta: missing Liberty $corner"; exit 1; }
done
mkdir -p "$out"
rm -f "$out"/pll_logic.v "$out"/cells.txt "$out"/sta_*.txt

# Map on the typical Liberty, as the stock flow's platform does
MAP_LIB=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$out/pll_logic.v \
  RTL_DIR=$root/rtl CELL_REPORT=$out/cells.txt \
  yosys -q -l "$out/synth.log" -c "$here/synth.tcl"

# One OpenSTA run a corner
status=0
for corner in ss_100C_1v60 ff_n40C_1v95; do
  if ! STA_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib NETLIST=$out/pll_logic.v \
      CORNER=$corner DERATE=$derate \
      sta -no_init -no_splash -exit "$here/sta.tcl" > "$out/sta_$corner.txt" 2>&1; then
    echo "sta: $corner: OpenSTA failed, see $out/sta_$corner.txt"
    status=1
    continue
  fi
  setup=$(sed -n 's/^worst slack max //p' "$out/sta_$corner.txt")
  hold=$(sed -n 's/^worst slack min //p' "$out/sta_$corner.txt")
  if [ -z "$setup" ] || [ -z "$hold" ] || grep -q '^Error' "$out/sta_$corner.txt"; then
    echo "sta: $corner: no slack reported, see $out/sta_$corner.txt"
    status=1
    continue
  fi
  echo "sta: $corner setup slack $setup ns, hold slack $hold ns, derate $derate"
  awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s >= 0 && h >= 0) }' || status=1
done
cells=$(awk '/cells$/ { print $1; exit }' "$out/cells.txt")
echo "sta: $cells cells on sky130_fd_sc_hd"
exit $status

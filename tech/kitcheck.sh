#!/bin/bash
# Prints the kit's identity, or fails (the caller says "nokit") when PDK_ROOT holds no sky130A we know.
set -e
k="${PDK_ROOT:?nokit: PDK_ROOT unset}/${PDK:-sky130A}"
[ "${PDK:-sky130A}" = sky130A ] || { echo "nokit: PDK=${PDK} is not sky130A" >&2; exit 1; }
for f in libs.tech/combined/sky130.lib.spice libs.tech/magic/sky130A.magicrc libs.tech/magic/sky130A.tech \
         libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc \
         libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef; do
  [ -f "$k/$f" ] || { echo "nokit: $k/$f missing" >&2; exit 1; }
done
grep -q "sky130_fd_pr__nfet_01v8_lvt" "$k/libs.tech/combined/sky130.lib.spice" "$k"/libs.tech/combined/continuous/* 2>/dev/null \
  || { echo "nokit: $k has no sky130_fd_pr__nfet_01v8_lvt" >&2; exit 1; }
echo "kit $k"

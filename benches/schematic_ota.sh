#!/bin/bash
# ==============================================================================
# schematic_ota.sh    Runs a deck on the schematic OTA
# ==============================================================================

# Usage: bash benches/schematic_ota.sh DECK FIGURE
#
# The deck reads OTA devices by schematic instance name, so the OTA comes
# from its schematic netlist in build/netlist even once it is drawn. The
# other blocks come from SIGNOFF_NETLIST, which must not hold the OTA. The
# run fails unless the deck printed FIGURE.
set -e -o pipefail

deck=$1
figure=$2
name=$(basename "$deck" .sp)
root=$PWD
stdcells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

if [ -z "$deck" ] || [ -z "$figure" ]; then
  echo "usage: schematic_ota.sh DECK FIGURE"
  exit 1
fi

for file in "$deck" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" $stdcells \
            $root/build/netlist/pga_ota.spice $root/build/netlist/pga_ctrl.spice; do
  test -s "$file" || { echo "$name: $file is missing or empty"; exit 1; }
done

if grep -qi "^\.subckt pga_ota " "$SIGNOFF_NETLIST"; then
  echo "$name: SIGNOFF_NETLIST holds pga_ota, which this bench takes from its schematic"
  exit 1
fi

# Deck
{
  echo "* $name on the schematic OTA, corner $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/build/netlist/pga_ota.spice"
  echo ".include $root/build/netlist/pga_ctrl.spice"
  echo ".include $stdcells"
  echo ".include $root/spice/pga_top.spice"
  echo ".include $root/benches/pga_fixture.spice"
  echo ".include $root/benches/trim_zero.spice"
  sed 1d "$deck"
} > "$SIGNOFF_DIR/$name.sp"

# Run
cd "$SIGNOFF_DIR"
ngspice -b "$name.sp" > "$name.log" 2>&1 || { cat "$name.log"; exit 1; }
cat "$name.log"
echo "note: OTA devices read from the schematic netlist build/netlist/pga_ota.spice"
grep -q "^$figure = " "$name.log" || { echo "$name: no $figure printed"; exit 1; }

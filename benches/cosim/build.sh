#!/bin/sh
# Build the sequencer RTL for ngspice d_cosim (Icarus through ivlng)
set -eu
cd "$(dirname "$0")/../.."
root=$(pwd -P)
mkdir -p build/rtl

iverilog -g2012 -Wall -o build/rtl/pf_seq.vvp rtl/pf_seq.sv

# Model card with an absolute path
# ngspice opens sim_args from its own working directory, which differs between
# runs, so we write the absolute path here. ngspice lowers the case of the
# path, so a root with capitals fails in a plain run (signoff links the file).
case $root in
    *[A-Z]*) echo "build.sh: warning: $root has capitals, which plain ngspice runs cannot open" >&2 ;;
esac
cat > build/rtl/pf_seq_vvp.spice <<CARD
* pf_seq compiled for d_cosim
.model pf_seq_vvp d_cosim simulation="ivlng" sim_args=["$root/build/rtl/pf_seq.vvp"] delay=1n
CARD

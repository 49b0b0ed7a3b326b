#!/bin/bash
# Sequencer testbench around the model and reset test in Icarus, run from the project root
set -euo pipefail

out=${1:-${SIGNOFF_DIR:-build/sequencer}}
mkdir -p "$out"

# A run that stops early makes fewer checks or samples than these
checks_expected=31934
samples_expected=261800

fail() {
    echo "sequencer: $*" >&2
    exit 1
}

figure() {
    { grep -E "^$1 = [0-9]+$" "$2" || true; } | tail -n 1 | awk '{print $3}'
}

# Compile
iverilog -g2012 -Wall -o "$out/tb_pf_seq.vvp" -s tb_pf_seq \
    benches/sequencer/tb_pf_seq.sv model/photofront.sv rtl/pf_seq.sv ||
    fail "tb_pf_seq does not compile"
iverilog -g2012 -Wall -o "$out/tb_reset.vvp" -s tb_reset benches/sequencer/tb_reset.sv rtl/pf_seq.sv ||
    fail "tb_reset does not compile"

# Run
for bench in tb_pf_seq tb_reset; do
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" || { cat "$out/$bench.log"; fail "$bench stopped with an error"; }
    cat "$out/$bench.log"
done

# Figures
failures=$(figure failures "$out/tb_pf_seq.log")
checks=$(figure checks "$out/tb_pf_seq.log")
unknown=$(figure unknown_outputs "$out/tb_reset.log")
samples=$(figure reset_samples "$out/tb_reset.log")

[ -n "$failures" ] || fail "tb_pf_seq printed no failures line"
[ -n "$checks" ] || fail "tb_pf_seq printed no checks line"
[ -n "$unknown" ] || fail "tb_reset printed no unknown_outputs line"
[ -n "$samples" ] || fail "tb_reset printed no reset_samples line"
[ "$checks" -ge $checks_expected ] || fail "tb_pf_seq made $checks checks, expected $checks_expected"
[ "$samples" -ge $samples_expected ] || fail "tb_reset took $samples samples, expected $samples_expected"

#!/bin/sh
# Writes the model_* cases from the run folder of a tt run of the model bench, for example
#   sh tests/cases/model_bench_cases.sh build/signoff/pautherm.sim.model/spec/model/tt
# The committed cases come from the tt run of
#   FARM_NGSPICE=1 signoff sim signoff/pautherm.toml model --corner tt --samples 0
set -eu
run=${1:?give the tt run folder of signoff sim signoff/pautherm.toml model}
cases=$(dirname "$0")

# DC sweep as written, one number garbled, the last row cut
cp "$run/vout_sweep.txt" "$cases/model_vout_tt.txt"
sed '3s/e-02 *$/O-02/' "$run/vout_sweep.txt" > "$cases/model_vout_garbled.txt"
sed '$d' "$run/vout_sweep.txt" > "$cases/model_vout_short.txt"

# amplifier run as logged, and with its noise run refused
cp "$run/amplifiers.log" "$cases/model_amplifiers_tt.log"
sed "s/^ota1_noise_v = .*/Error: Noise simulation is not (yet) supported with 'option KLU'./" \
    "$run/amplifiers.log" > "$cases/model_amplifiers_failed.log"

# the modulator netlist with no w on the first reference capacitor
sed 's/^\(xref1p R1P C1P cap_cmim\) w=12.87u/\1/' design/sd_modulator.sp > "$cases/model_modulator_no_width.sp"

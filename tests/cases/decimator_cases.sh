#!/bin/sh
# Writes the decimator_*.vcd cases from the decimator.vcd of a tt conversion run, for example
#   sh tests/cases/decimator_cases.sh build/signoff/pautherm.sim.conversion/spec/conversion/tt/decimator.vcd
set -eu
run=${1:?give the decimator.vcd of a tt run of benches/conversion.sp}
cases=$(dirname "$0")

note() {
    printf '$comment %s, by tests/cases/decimator_cases.sh $end\n' "$1"
}

{ note "decimator.vcd of signoff sim signoff/pautherm.toml conversion --corner tt"; cat "$run"; } > "$cases/decimator_tt.vcd"

# s2 bit 11 ends unknown
{ note "decimator_tt.vcd with d_s2_11 ending x"; sed 's/^1+$/x+/' "$run"; } > "$cases/decimator_unknown.vcd"

# no valid declared or changed
{ note "decimator_tt.vcd without d_valid"; sed '/ d_valid /d; /^[01x]#$/d' "$run"; } > "$cases/decimator_no_valid.vcd"

# a letter l for a 1
{ note "decimator_tt.vcd with a garbled value change"; sed 's/^1\/$/l\//' "$run"; } > "$cases/decimator_garbled.vcd"

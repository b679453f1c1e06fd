#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  Build and run one logic test from the repository root
# ---------------------------------------------------------------------------
#
# Usage: tests/rtl/run.sh reset|logic|synth|cosim|equiv

set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl

case "$1" in
  reset|logic)
    iverilog -g2012 -o "build/rtl/tb_$1.vvp" -f rtl/dcc_logic.f "tests/rtl/tb_$1.sv"
    vvp -n "build/rtl/tb_$1.vvp"
    ;;

  # read_slang front end, generic synthesis, no latches or loops allowed
  synth)
    yosys -q -l build/rtl/synth.log -p "read_slang -f rtl/dcc_logic.f --top dcc_logic;
      synth -top dcc_logic; check -assert; select -assert-none t:\$dlatch t:\$_DLATCH_*"
    if grep -q "^Warning" build/rtl/synth.log; then
      grep "^Warning" build/rtl/synth.log
      echo "0 passed, 1 failed"
      exit 1
    fi
    echo "1 passed, 0 failed"
    ;;

  cosim)
    iverilog -g2012 -o build/rtl/loop_logic.vvp -s loop_logic -f rtl/dcc_logic.f \
      benches/loop/loop_logic.sv
    cd build/rtl
    ngspice -b ../../benches/loop/cosim_smoke.sp > cosim_smoke.log 2>&1
    grep -E "^(preset|decided|held|locked)_[a-z]+ +=" cosim_smoke.log
    grep -o -m 3 "loop_logic: cycle .*" cosim_smoke.log
    awk '/^preset_bias /    { ok += ($3 > 1.0) }
         /^preset_coarse /  { ok += ($3 == 9) }
         /^preset_fine /    { ok += ($3 == 12) }
         /^decided_coarse / { ok += ($3 == 9) }
         /^decided_fine /   { ok += ($3 == 13) }
         /^decided_load /   { ok += ($3 > 1.0) }
         /^held_fine /      { ok += ($3 == 13) }
         /^locked_low /     { ok += ($3 > 1.0) }
         /loop_logic: cycle 2 state LOCKED locked 1 / { ok += 1 }
         END { printf "%d passed, %d failed\n", ok, 9 - ok; exit (ok != 9) }' cosim_smoke.log
    ;;

  # The encoder against its reference, for every input word. Yosys builds
  # the miter as an and-inverter graph, with every undefined constant bit
  # left free, and ABC's iprove proves its one output never rises. Only
  # UNSATISFIABLE passes: a model is a counterexample, and anything short
  # of a finished proof fails.
  equiv)
    sources="rtl/dcc_pkg.sv rtl/dcc_encoder.sv tests/rtl/dcc_encoder_reference.sv"
    rm -f build/rtl/equiv.log build/rtl/equiv_abc.log build/rtl/equiv_miter.aig
    if yosys -q -l build/rtl/equiv.log -p "read_slang $sources;
        miter -equiv -flatten dcc_encoder_reference dcc_encoder miter;
        hierarchy -top miter; flatten; opt -fast; techmap; opt -fast;
        setundef -undriven -anyseq; setundef -anyconst; aigmap; opt_clean;
        select -assert-count 1 o:*; write_aiger -zinit build/rtl/equiv_miter.aig" > /dev/null 2>&1 &&
       yosys-abc -c "read_aiger build/rtl/equiv_miter.aig; print_stats; iprove" \
         > build/rtl/equiv_abc.log 2>&1 &&
       grep -q "^UNSATISFIABLE" build/rtl/equiv_abc.log &&
       ! grep -q "^SATISFIABLE\|UNDECIDED" build/rtl/equiv_abc.log; then
      echo "1 passed, 0 failed"
    else
      grep -E "^ERROR" build/rtl/equiv.log || tail -5 build/rtl/equiv.log
      tail -5 build/rtl/equiv_abc.log 2>/dev/null
      echo "0 passed, 1 failed"
      exit 1
    fi
    ;;

  *)
    echo "usage: $0 reset|logic|synth|cosim|equiv" >&2
    exit 2
    ;;
esac

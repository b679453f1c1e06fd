#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  Build and run one logic test from the repository root
# ---------------------------------------------------------------------------
#
# Usage: tests/rtl/run.sh reset|logic|synth|cosim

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

  *)
    echo "usage: $0 reset|logic|synth|cosim" >&2
    exit 2
    ;;
esac

#!/usr/bin/env bash
# budboost logic benches

set -u -o pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_VERILOG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BUILD=${SIGNOFF_DIR:-build/dv}

fail() {
  echo "logic: $*" >&2
  exit 1
}

# Compile one bench
compile() {
  local name=$1
  shift
  echo "logic: compiling $name"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$BUILD/$name.vvp" "$@" rtl/bb_ctrl.sv \
    "$KIT_VERILOG/primitives.v" "$KIT_VERILOG/sky130_fd_sc_hd.v" >"$BUILD/$name.compile.log" 2>&1
  local status=$?
  sed "s/^/$name: /" "$BUILD/$name.compile.log"
  [ $status -eq 0 ] || fail "$name did not compile (iverilog exit $status)"
}

# Run one bench
# Its figure lines are held back for the summary, and every other line is prefixed with the bench name, so that
# no bench line reads as a figure or as a simulator error.
run() {
  local name=$1
  echo "logic: running $name"
  vvp -n "$BUILD/$name.vvp" 2>&1 | tee "$BUILD/$name.log" | sed -u -e '/^[A-Za-z_][A-Za-z0-9_]* *= /d' -e "s/^/$name: /"
  return "${PIPESTATUS[0]}"
}

# Read the last value of a figure from a bench log
figure() {
  sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$BUILD/$1.log" | tail -n 1
}

[ -d "$KIT_VERILOG" ] || fail "no kit Verilog at $KIT_VERILOG"
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"
mkdir -p "$BUILD" || fail "cannot create $BUILD"

# Build both benches
compile tb_logic dv/tb_logic.sv model/bb_model.sv
compile tb_ctrl_reset dv/tb_ctrl_reset.sv

# Run the logic bench
run tb_logic
status=$?
failures=$(figure tb_logic failures)
[ $status -eq 0 ] || fail "tb_logic did not complete (vvp exit $status)"
[ -n "$failures" ] || fail "tb_logic printed no failures line"

# Run the reset test
# It stops with \$fatal when one of its own checks fails, after printing its summary, so that exit alone is no
# crash. Its failed checks are added to the failures figure.
run tb_ctrl_reset
status=$?
reset_unknowns=$(figure tb_ctrl_reset reset_unknowns)
reset_failed=$(sed -n 's/^[0-9][0-9]* passed, \([0-9][0-9]*\) failed$/\1/p' "$BUILD/tb_ctrl_reset.log" | tail -n 1)
[ -n "$reset_unknowns" ] || fail "tb_ctrl_reset printed no reset_unknowns line (vvp exit $status)"
[ -n "$reset_failed" ] || fail "tb_ctrl_reset printed no summary (vvp exit $status)"
if [ $status -ne 0 ] && [ "$reset_failed" -eq 0 ]; then
  fail "tb_ctrl_reset did not complete (vvp exit $status)"
fi

# Report the figures
echo "logic: tb_logic $failures failed checks, tb_ctrl_reset $reset_failed failed checks"
echo "failures = $((failures + reset_failed))"
echo "reset_unknowns = $reset_unknowns"

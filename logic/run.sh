#!/bin/bash
# The logic bench (signoff's `logic`, no corners): builds from source in $SIGNOFF_DIR and runs
#   1. logic/tb_loop.cpp: the search logic (rtl/thetasf_sar.sv, Verilator, -j 2) around a model
#      of the loop, self-checking: one line a case, then `failures = N`;
#   2. logic/tb_reset.sv: the Icarus reset test (iverilog -g2012): `unknown_outputs = N`.
# Exits non-zero if a build or a run fails, or if either figure is not printed exactly once.
set -u -o pipefail
root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set: run through signoff, or set it to a build folder}
case "$out" in /*) ;; *) out="$root/$out" ;; esac
case "$out/" in "$root/rtl/"*|"$root/logic/"*) echo "logic: refusing to build in the source tree ($out)"; exit 1 ;; esac
src="$out/logic_src"
rm -rf "$src" "$out/obj_loop" "$out/tb_reset.vvp"
mkdir -p "$src" || exit 1
cp rtl/thetasf_sar.sv logic/tb_loop.cpp logic/tb_reset.sv "$src/" || exit 1

fail() { echo "logic: $*"; exit 1; }

# 1. Verilator: the loop bench
verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique --public-flat-rw \
  --top-module thetasf_sar -Mdir "$out/obj_loop" -o tb_loop \
  "$src/thetasf_sar.sv" "$src/tb_loop.cpp" > "$out/verilator_build.log" 2>&1 \
  || { tail -30 "$out/verilator_build.log"; fail "the Verilator build failed"; }
"$out/obj_loop/tb_loop" > "$out/tb_loop.log" 2>&1
rc=$?
cat "$out/tb_loop.log"
[ $rc = 0 ] || fail "tb_loop exited with $rc"

# 2. Icarus: the reset test
iverilog -g2012 -o "$out/tb_reset.vvp" "$src/thetasf_sar.sv" "$src/tb_reset.sv" > "$out/iverilog.log" 2>&1 \
  || { cat "$out/iverilog.log"; fail "the Icarus build failed"; }
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log" 2>&1
rc=$?
cat "$out/tb_reset.log"
[ $rc = 0 ] || fail "vvp exited with $rc"

# the two figures, each exactly once and a whole number
for f in failures:"$out/tb_loop.log" unknown_outputs:"$out/tb_reset.log"; do
  name=${f%%:*}; log=${f#*:}
  n=$(grep -cE "^$name = [0-9]+$" "$log")
  [ "$n" = 1 ] || fail "$name printed $n times in $log (expected once as '$name = N')"
  [ "$(grep -c "$name" "$log")" = 1 ] || fail "a line naming $name in $log could not be parsed"
done
exit 0

#!/bin/bash
# The logic bench (signoff's `logic`, no corners): builds from source in $SIGNOFF_DIR and runs
#   1. logic/tb_loop.cpp: the search logic (rtl/thetasf_sar.sv with the clock gate's model
#      rtl/sg13g2_lgcp_1.sv, Verilator, -j 2) around a model of the loop, self-checking, built
#      twice: `product` on the RTL's own TPER (4000: the search's cases, track low, and the
#      product's update period) and `track` with TPER = 16 (-GTPER, and -DTB_TPER for the
#      bench: the track mode's cases, updates nearly back to back); each prints one line a case
#      and `failed cases = N`; their sum is the figure, `failures = N`;
#   2. logic/tb_reset.sv: the Icarus reset test (iverilog -g2012): `unknown_outputs = N`.
# Exits non-zero if a build or a run fails, or if either figure is not printed exactly once.
set -u -o pipefail
root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set: run through signoff, or set it to a build folder}
case "$out" in /*) ;; *) out="$root/$out" ;; esac
case "$out/" in "$root/rtl/"*|"$root/logic/"*) echo "logic: refusing to build in the source tree ($out)"; exit 1 ;; esac
src="$out/logic_src"
rm -rf "$src" "$out/obj_product" "$out/obj_track" "$out/tb_reset.vvp"
mkdir -p "$src" || exit 1
cp rtl/thetasf_sar.sv rtl/sg13g2_lgcp_1.sv logic/tb_loop.cpp logic/tb_reset.sv "$src/" || exit 1

fail() { echo "logic: $*"; exit 1; }

# 1. Verilator: the loop bench, the product's build (the RTL's TPER) and the track build
TRACK_TPER=16
failed=0
: > "$out/tb_loop.log"
for build in product track; do
  if [ $build = product ]; then gopt=(); tper=4000; else gopt=(-GTPER=$TRACK_TPER); tper=$TRACK_TPER; fi
  verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique --public-flat-rw \
    --top-module thetasf_sar "${gopt[@]}" -CFLAGS "-DTB_TPER=$tper" -Mdir "$out/obj_$build" -o tb_loop \
    "$src/thetasf_sar.sv" "$src/sg13g2_lgcp_1.sv" "$src/tb_loop.cpp" > "$out/verilator_$build.log" 2>&1 \
    || { tail -30 "$out/verilator_$build.log"; fail "the Verilator build ($build) failed"; }
  "$out/obj_$build/tb_loop" $build > "$out/tb_loop_$build.log" 2>&1
  rc=$?
  cat "$out/tb_loop_$build.log" >> "$out/tb_loop.log"
  [ $rc = 0 ] || { cat "$out/tb_loop.log"; fail "tb_loop $build exited with $rc"; }
  [ "$(grep -cE '^failed cases = [0-9]+$' "$out/tb_loop_$build.log")" = 1 ] \
    || { cat "$out/tb_loop.log"; fail "tb_loop $build printed no single 'failed cases = N'"; }
  failed=$((failed + $(sed -n 's/^failed cases = \([0-9]*\)$/\1/p' "$out/tb_loop_$build.log")))
done
echo "failures = $failed" >> "$out/tb_loop.log"
cat "$out/tb_loop.log"

# 2. Icarus: the reset test
iverilog -g2012 -o "$out/tb_reset.vvp" "$src/thetasf_sar.sv" "$src/sg13g2_lgcp_1.sv" "$src/tb_reset.sv" > "$out/iverilog.log" 2>&1 \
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

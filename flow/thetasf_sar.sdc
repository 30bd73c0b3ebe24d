# thetasf_sar: constraints for the stock OpenROAD flow (ihp-sg13g2, sg13g2_stdcell; ns, pF).
# The block sits between the chip's 1 MHz clock and the analog side of thetasf: its inputs
# come from it, and its outputs go to it, through buffers.
current_design thetasf_sar

# the chip's 1 MHz clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, early and late, on cell and net delays alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each input is driven through a buffer (sg13g2_buf_2); each output drives one buffer's
# input and its wire (10 fF; sg13g2_buf_1's input is 2.3 fF in the kit's typical Liberty).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs: cmp, the comparator's decision, settles within half a period of the edge that
# raised strobe (the StrongARM decides on strobe's rise and is read TBIT - TSTROBE - 1 = 1
# clock later); en, the chip's enable, is given the same window. Min 0: an input may change
# right at the clock edge (hold is checked against it).
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr 0.5 * $clk_period] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# track (the track mode) is asynchronous as well: it reaches only trk_meta, the first stage of
# its two-flop synchroniser, and the enable of the period domain's clock gate (u_cg_period, a
# latch open while clk is low); it is given the same window, so that those two paths are timed
# like the others, and a change within it is what the synchroniser takes.

# Outputs: code, done, en_cal, strobe, half and rail switch the DAC, the replica and the
# comparator (rail goes to the chip), which need them within half a period; min 0 (no hold time
# at the analog side).
set_output_delay -clock clk -max [expr 0.5 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en is asynchronous: it is every flop's reset, and its release is taken by the two-flop
# synchroniser (en_meta, en_sync); every other flop keeps its reset value until en_sync
# rises, so a release close to a clock edge changes nothing there. Its removal (hold) check
# is waived; its recovery (setup) check against the window above stays.
set_false_path -hold -from [get_ports en]

# The period count's ripple prescaler (rtl/thetasf_sar.sv's header): its first stage pq0 is
# clocked by the period domain's gated clock (u_cg_period), and each later stage g_pre[K].q by
# the rise of the stage before it (a down counter: a stage toggles on its neighbour's rise).
# The clock of stage K is stage K-1's output halved: a generated clock, preJ (J = K-1) at stage
# K's clock pin, generated from the clock at stage K-1's clock pin (clk for pq0), so that every
# path that starts or ends at a stage (its toggle, the count read by the logic on clk, the
# stages' reset) is timed, with the real clock-to-output delays of the stages before it in the
# stage's clock latency. The clocks are defined at the clock pins, not at the stages' outputs:
# an output is data too (the count that the logic reads, the stage's own toggle), and a clock
# defined there made each stage's toggle a clock-as-data path between two clocks, which the
# timer compared with the two clocks' latencies taken apart, a pessimism that grew by a stage's
# delay at each stage (design run: -2.8 ns of hold slack at stage 10, docs/failures.md). The
# stages are found by their names in the netlist (yosys names a register after its variable:
# pq0$..., and g_pre[K].q$... for stage K of the generate loop).
proc thetasf_stage_pin {cell lib_pin} {
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin lib_pin_name] eq $lib_pin} { return $pin }
  }
  error "prescaler stage [get_full_name $cell]: no pin $lib_pin"
}
set thetasf_stages [dict create]
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if {[regexp {^\\?pq0\$} $name]} {
    dict set thetasf_stages 0 $cell
  } elseif {[regexp {^\\?g_pre\\?\[([0-9]+)\\?\]\.q\$} $name -> k]} {
    dict set thetasf_stages $k $cell
  }
}
set thetasf_nstages [dict size $thetasf_stages]
if {$thetasf_nstages < 2} {
  error "the prescaler's stages: $thetasf_nstages found (pq0 and g_pre\[K\].q expected)"
}
set thetasf_src [get_ports clk]
set thetasf_reset_pins {}
for {set k 1} {$k < $thetasf_nstages} {incr k} {
  if {![dict exists $thetasf_stages $k]} { error "the prescaler's stage $k: not found" }
  set cell [dict get $thetasf_stages $k]
  set ck [thetasf_stage_pin $cell CLK]
  create_generated_clock -name pre[expr {$k - 1}] -divide_by 2 -source $thetasf_src $ck
  set thetasf_src $ck
  lappend thetasf_reset_pins [thetasf_stage_pin $cell RESET_B]
}

# The stages 1 .. last are held at 0 while prun is low (their reset, en and prun). Its release,
# prun rising, comes on an edge of clk on which no stage is clocked: pq0 holds 0 on that edge
# (its D is 0 while prun is low) and every later stage is held at 0, so no stage output rises
# near the release; the first stage clock after it is pq0's rise on the next edge of clk at
# the soonest. So the release's removal (hold) check against the stage clocks, on the same
# edge, is void, and waived here; its recovery (setup) check against the next stage clock
# stays. (Timed, the removal checks at the same edge made the flow lay 22 delay cells on the
# reset net, docs/failures.md.)
set_false_path -hold -to $thetasf_reset_pins

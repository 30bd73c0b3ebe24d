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

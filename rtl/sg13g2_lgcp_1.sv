// sg13g2_lgcp_1: a behavioural model of the kit's integrated clock gate cell, for Verilator
// and Icarus only (the logic bench and the co-simulation library). Synthesis never reads this
// file: the flow (flow/config.mk) reads rtl/thetasf_sar.sv alone, and its instances of
// sg13g2_lgcp_1 are the kit's cell from the stdcell Liberty.
//
// As the kit's verilog ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v)
// and its Liberty (clock_gating_integrated_cell "latch_posedge"): a latch transparent while
// CLK is low holds GATE (int_GATE); GCLK = CLK and int_GATE. GATE is taken while the clock is
// low and held while it is high, so a GATE that changes after a rising edge (from the flops
// that GCLK clocks) acts from the next rising edge on and never cuts or lengthens a pulse.
// Timing (the kit's specify block, all zero) is left out.
`timescale 1ns / 1ps
module sg13g2_lgcp_1 (
    output logic GCLK,  // gated clock: CLK while the latched GATE is high, low otherwise
    input  logic CLK,
    input  logic GATE
);
  logic int_gate;  // the latch (the kit's int_GATE)
  always_latch begin
    if (!CLK) int_gate = GATE;
  end
  assign GCLK = CLK & int_gate;
endmodule

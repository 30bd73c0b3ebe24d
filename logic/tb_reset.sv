// tb_reset: the Icarus reset test of the search logic (rtl/thetasf_sar.sv, with the clock gate's
// model rtl/sg13g2_lgcp_1.sv).
// en is held low and the clock stopped (held low, never toggling) from time 0; en goes from
// unknown to low at time 0, as at power-up, and nothing else moves (track and cmp low). At
// 10 us every output bit (code[6:0], done, en_cal, strobe, rail, half) is read: one that is X
// or Z counts in unknown_outputs. The values are printed too (the reset state is code 64, done,
// en_cal, strobe, rail and half low).
`timescale 1ns / 1ps
module tb_reset;
  logic clk, en, track, cmp;
  wire [6:0] code;
  wire done, en_cal, strobe, rail, half;

  thetasf_sar dut (
      .clk(clk), .en(en), .track(track), .cmp(cmp),
      .code(code), .done(done), .en_cal(en_cal), .strobe(strobe), .rail(rail), .half(half)
  );

  initial begin
    clk   = 1'b0;
    en    = 1'b0;
    track = 1'b0;
    cmp   = 1'b0;
  end

  logic [11:0] outs;
  integer i, unknown;
  initial begin
    #10000;
    outs = {code, done, en_cal, strobe, rail, half};
    unknown = 0;
    for (i = 0; i < 12; i = i + 1) if (outs[i] === 1'bx || outs[i] === 1'bz) unknown = unknown + 1;
    $display("reset outputs: code %b, done %b, en_cal %b, strobe %b, rail %b, half %b", code, done,
             en_cal, strobe, rail, half);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

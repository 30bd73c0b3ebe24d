// thetasf_sar_cosim: the search logic seen by ngspice's d_cosim (Verilator), with one input
// vector and one output vector, because the shim's port scan reorders separate ports.
//   i = {clk, en, track, cmp}
//   o = {code[6:0], done, en_cal, strobe, rail, half}
// In the d_cosim instance each vector's nodes are listed most significant bit first.
// TPER, the track mode's update period in clocks, is passed down (the Makefile's cosim-track
// build sets it through Verilator's -G).
`timescale 1ns / 1ps
module thetasf_sar_cosim #(
    parameter int TPER = 4000
) (
    input  wire [3:0]  i,
    output wire [11:0] o
);
  thetasf_sar #(
      .TPER(TPER)
  ) u_sar (
      .clk   (i[3]),
      .en    (i[2]),
      .track (i[1]),
      .cmp   (i[0]),
      .code  (o[11:5]),
      .done  (o[4]),
      .en_cal(o[3]),
      .strobe(o[2]),
      .rail  (o[1]),
      .half  (o[0])
  );
endmodule

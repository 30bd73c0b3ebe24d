// thetasf_sar_cosim: the search logic seen by ngspice's d_cosim (Verilator), with one input
// vector and one output vector, because the shim's port scan reorders separate ports.
//   i = {clk, en, cmp}
//   o = {code[6:0], done, en_cal, strobe, rail}
// In the d_cosim instance each vector's nodes are listed most significant bit first.
`timescale 1ns / 1ps
module thetasf_sar_cosim (
    input  wire [2:0] i,
    output wire [10:0] o
);
  thetasf_sar u_sar (
      .clk   (i[2]),
      .en    (i[1]),
      .cmp   (i[0]),
      .code  (o[10:4]),
      .done  (o[3]),
      .en_cal(o[2]),
      .strobe(o[1]),
      .rail  (o[0])
  );
endmodule

// thetasf_sar: the cut-off calibration search of thetasf.
//
// A successive-approximation search on the 7-bit DAC code that sets the filter's follower
// bias current I_F. The comparator (cmp) says "gm too high" (cmp = 1) or "too low" (cmp = 0)
// for the trial code; a bit whose trial gives "too high" is cleared.
//
// Sequence, counted in rising edges of clk (1 MHz) from the first edge on which the
// synchronised enable is seen high:
//   edges 1 .. W0            start-up wait: replica and SC resistor settle (code = 64, MSB trial)
//   then 7 bits of TBIT edges each, MSB first:
//     phase 0 .. TSTROBE-1   the trial code is applied and the replica node settles
//     phase TSTROBE          strobe is high for one clock: the comparator decides on its rise
//     phase TBIT-1           the decision edge: the bit is kept or cleared, the next bit is set
//   edge W0 + 7*TBIT (272)   done rises, en_cal falls, the half-LSB DAC cell switches in;
//                            the code is frozen until en falls.
//
// en low is an asynchronous reset of every flop (code 64, done 0, en_cal 0, strobe 0),
// released through a two-flop synchroniser, so any en dropout, however short, restarts a
// whole calibration from the reset state, and no power-up state survives en low.
// Without a clock the reset leaves code 64 and done low: the filter works uncalibrated.

`timescale 1ns / 1ps
module thetasf_sar #(
    parameter int W0      = 48,  // start-up wait in clocks (replica start-up row: <= 40 us)
    parameter int TBIT    = 32,  // clocks per bit
    parameter int TSTROBE = 30   // clocks of settling before the strobe
) (
    input  logic       clk,
    input  logic       en,      // enable, active high; low is the asynchronous reset
    input  logic       cmp,     // comparator: 1 = gm too high for the trial code
    output logic [6:0] code,    // DAC code
    output logic       done,    // calibration finished; switches in the half-LSB cell
    output logic       en_cal,  // powers the replica, SC resistor and comparator
    output logic       strobe   // comparator clock
);

  localparam int TEND = W0 + 7 * TBIT;  // edges from the synchronised enable to done

  // Two-flop synchroniser of en (both flops reset by en low).
  logic en_meta, en_sync;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // t counts the edges since the synchronised enable; it stops at TEND.
  logic [8:0] t;
  logic [8:0] ts;        // t - W0: time since the end of the start-up wait
  logic [4:0] phase;     // clock within the bit
  logic [2:0] bit_from;  // 0 for the MSB trial, 6 for the LSB trial
  logic [2:0] bidx;      // index of the bit under trial (6 = MSB)
  logic       searching;

  assign ts        = t - 9'(W0);
  assign phase     = ts[4:0];
  assign bit_from  = ts[7:5];
  assign bidx      = 3'd6 - bit_from;
  assign searching = (t >= 9'(W0)) && (t < 9'(TEND));

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      t      <= '0;
      code   <= 7'd64;
      done   <= 1'b0;
      en_cal <= 1'b0;
      strobe <= 1'b0;
    end else if (en_sync && !done) begin
      t      <= t + 9'd1;
      en_cal <= 1'b1;
      strobe <= searching && (phase == 5'(TSTROBE - 1));
      if (searching && (phase == 5'(TBIT - 1))) begin
        // Decision edge of bit bidx: clear it if the trial made gm too high.
        if (cmp) code[bidx] <= 1'b0;
        if (bidx != 3'd0) begin
          code[bidx-3'd1] <= 1'b1;  // next trial
        end else begin
          done   <= 1'b1;
          en_cal <= 1'b0;
        end
      end
    end
  end

endmodule

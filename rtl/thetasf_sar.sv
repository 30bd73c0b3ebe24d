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
//
// rail (design review R15): high with done when the search ended at code 0 or 127, the DAC's
// ends, where the target may lie beyond the range (a search whose every trial said "too high"
// ends at 0, one whose every trial said "too low" at 127; the search can't tell a target beyond
// an end from one within that end code's own LSB, so both set it). It is combinational on the
// frozen code and done (no flop of its own): low while searching and at once with en low, and
// the list of reachable states below is unchanged by it.
//
// States that the search can't reach from reset (design review R10). With en high from
// power-up (no reset) the flops may start anywhere. The states reachable from reset are,
// with t the count since the synchronised enable:
//   en_sync low        t = 0, code 64, done, en_cal, strobe low (en_meta either)
//   en_sync high, t = 0             code 64, done, en_cal, strobe low
//   en_sync high, 0 < t < TEND      done low, en_cal high, strobe high exactly at phase
//                                   TSTROBE of a bit; the bit under trial (6 through the
//                                   wait) set and every bit below it clear; bits above free
//   en_sync high, t = TEND          done high, en_cal and strobe low; code free
// `legal` is that list read from the flops (en_meta left out: the synchroniser's first stage
// feeds nothing but the second). A state off the list is put back to the reset state, the
// synchroniser included, on the next rising edge of clk. The one unreachable kind that the
// list can't see, en_meta low with en_sync high, leaves en_sync low with t or done moved
// one edge later, which the list does see. So from any state, with en high and the clock
// running, the reset state follows within 2 rising edges; from there the whole search runs
// as after en rises: done within 2 + 2 + TEND = 276 edges of any start. A random state that
// happens to be on the list is a search under way (or finished) and is carried on: its
// code is not trusted, which is why en must be held low while vdd ramps (datasheet).
// The search also loads its start code (64, lower bits clear) on each edge of the wait, so
// the MSB trial never rests on the code register's earlier content; with `legal` in place
// this load never changes a state, and it is kept as the review's repair in its own right.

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
    output logic       strobe,  // comparator clock
    output logic       rail     // with done: the search ended at code 0 or 127 (range end)
);

  localparam int TEND = W0 + 7 * TBIT;  // edges from the synchronised enable to done

  // The range flag: done and the code at either end of 0..127.
  assign rail = done && ((code == 7'd0) || (code == 7'd127));

  // Two-flop synchroniser of en (both flops reset by en low, and cleared with the rest
  // when the state is not one that the search reaches from reset).
  logic en_meta, en_sync;
  logic legal;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else if (!legal) begin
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
  logic [2:0] bidx;      // index of the bit under trial (6 = MSB) while searching
  logic       searching;
  logic [8:0] tn;        // t after this edge
  logic [4:0] phase_n;   // phase after this edge
  logic       strobe_n;  // strobe after this edge: high through phase TSTROBE of each bit

  assign ts        = t - 9'(W0);
  assign phase     = ts[4:0];
  assign bit_from  = ts[7:5];
  assign bidx      = 3'd6 - bit_from;
  assign searching = (t >= 9'(W0)) && (t < 9'(TEND));
  assign tn        = t + 9'd1;
  assign phase_n   = 5'(tn - 9'(W0));
  assign strobe_n  = (tn >= 9'(W0)) && (tn < 9'(TEND)) && (phase_n == 5'(TSTROBE));

  // The reachable states (header): the bit under trial and the code that goes with it.
  logic [2:0] btrial;   // bit under trial: 6 through the wait
  logic [6:0] trial;    // that bit alone
  logic [6:0] below;    // the bits below it
  logic       code_ok;  // trial bit set, every bit below it clear
  logic       strobe_ok;
  assign btrial    = searching ? bidx : 3'd6;
  assign trial     = 7'd1 << btrial;
  assign below     = trial - 7'd1;
  assign code_ok   = (code & (trial | below)) == trial;
  assign strobe_ok = strobe == (searching && (phase == 5'(TSTROBE)));
  always_comb begin
    if (t == 9'd0)               legal = (code == 7'd64) && !done && !en_cal && !strobe;
    else if (!en_sync)           legal = 1'b0;
    else if (t < 9'(TEND))       legal = code_ok && !done && en_cal && strobe_ok;
    else if (t == 9'(TEND))      legal = done && !en_cal && !strobe;
    else                         legal = 1'b0;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      t      <= '0;
      code   <= 7'd64;
      done   <= 1'b0;
      en_cal <= 1'b0;
      strobe <= 1'b0;
    end else if (!legal) begin
      // not a state of the search: back to the reset state
      t      <= '0;
      code   <= 7'd64;
      done   <= 1'b0;
      en_cal <= 1'b0;
      strobe <= 1'b0;
    end else if (en_sync && !done) begin
      t      <= tn;
      en_cal <= 1'b1;
      strobe <= strobe_n;
      if (!searching) code <= 7'd64;  // the start code, MSB trial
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

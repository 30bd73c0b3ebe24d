// thetasf_sar: the cut-off calibration search of thetasf, and its track mode.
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
//   edge W0 + 7*TBIT (272)   done and half rise, en_cal falls (half switches in the half-LSB
//                            DAC cell); with track low the code is frozen until en falls.
//
// en low is an asynchronous reset of every flop (code 64, done, en_cal, strobe, rail and half
// 0), released through a two-flop synchroniser, so any en dropout, however short, restarts a
// whole calibration from the reset state, and no power-up state survives en low.
// Without a clock the reset leaves code 64 and done low: the filter works uncalibrated.
//
// Track mode (issue 13; design review R20). With track high after done, an update every TPER
// clocks (4000 = 4 ms at 1 MHz) moves the code by one LSB at most, with a dead band of one LSB.
// The code before an update is the held code h. Counted in rising edges from the update's
// start edge S (u, the update's count, is k after edge S + k):
//   edge S                   en_cal rises, half falls (the trials compare the same currents
//                            as the search: code + 0, without the half-LSB cell); code h
//   edges S+1 .. S+W0-1      wake: the replica, SC resistor and comparator settle from
//                            power-down (W0 = 48, as the search's start-up wait); code h
//   edge S+W0                trial 1: code h+1 for TBIT clocks, strobe at its phase TSTROBE;
//   edge S+W0+TBIT (S+80)    its decision: cmp = 0 (gm too low at h+1): the code stays h+1
//                            and the update ends; cmp = 1: trial 2 at code h
//   edge S+W0+2*TBIT (S+112) trial 2's decision: cmp = 1 (gm too high at h): code h-1;
//                            cmp = 0: code h (held); the update ends
//   the edge that ends it    en_cal falls, half rises, strobe low; code h+1, h or h-1
// The dead band: h is held while the target lies between h and h+1 LSB (I_F(h) not above it,
// I_F(h+1) not below it), so a steady loop settles on one code and stays: no limit cycle; a
// target that moves by less than one LSB between updates is followed one LSB an update.
// The range ends: the code never leaves 0..127. At h = 127 trial 1 is skipped (taken as "too
// high": no code above) and trial 2 follows the wake at once; at h = 0 a trial 1 that says
// "too high" ends the update at 0 (no code below: trial 2 could not move it). rail is high
// with done while the held code is 0 or 127 (during trial 1, when code is h+1, of h).
// The period: per counts the clocks with track high after done, from the synchronised track's
// rise; an update starts on the edge after per reaches TPER-1, and per restarts there, so
// updates start every TPER clocks (TPER + 2 after track rises). With TPER shorter than an
// update (the track bench's builds) per waits at TPER-1 and the next update starts on the edge
// after one ends. track is asynchronous: it reaches the state only through a two-flop
// synchroniser (trk_meta, trk_sync) in the period domain (below).
// per is not a register: it is read from prun and a ripple prescaler pq (NW = clog2(TPER-1)
// stages), per = 0 while prun is low, else the prescaler's count plus one. prun follows
// trk_sync (it rises on the edge after trk_sync is first seen high, and falls on the edge on
// which trk_sync is seen low) and is low for the one edge that starts an update (the count's
// restart). The prescaler's first stage pq0 is clocked with the period domain; it toggles on
// each edge with prun high before and after it (but for the hold at TPER-1 while an update
// runs), and is cleared on the others. Stage k (k >= 1) toggles on each rise of stage k-1 (a
// down counter: the count is the stages' two's complement), and is held at 0, asynchronously,
// while prun (or en) is low: a clear gives only falling edges, which clock no stage, and prun
// rises on an edge on which pq0 holds 0, so no stage is clocked near its reset's release. So
// per takes exactly the values of a synchronous counter (0 at rest and on the start edge, 1 on
// the edge after, then one more an edge) and the updates start on the same edges.
// Why a ripple prescaler: with track high, between updates, the period domain's clock reaches
// four flops (trk_meta, trk_sync, prun, pq0) on every 1 MHz edge; the other NW-1 stages are
// clocked at 1/2, 1/4, ... of it, together about one flop an edge: about 5 flop clocks an
// edge against 14 for a synchronous 12-bit counter (2 + 12). In the flow's power estimate with
// track high (fast corner, routed netlist with extracted wires; design run `signoff sim ...
// flow` on branch logic-power, flow/corner_reports.tcl) a flop clocked on every edge draws
// 80 nW with its data still (trk_meta, trk_sync, prun) and 130 nW toggling (pq0), and the
// eleven later stages 139 nW together: 508 nW for the period domain's flops. The other
// arrangement, a short synchronous low counter of L bits on the gated clock and the rest of
// the count on a third clock gate opened once in 2^L edges (cascaded from gclk_p), keeps
// 2 + L flops and that gate's latch on every edge; at its best (L = 3) those figures give it
// about 620 nW (trk_meta, trk_sync 160, the low bits about 330, the gate about 30, the 9 high
// bits clocked once in 8 edges about 100), so the ripple prescaler is the lower by about
// 110 nW, at the price of its generated clocks in the SDC and prun for its clear.
// track falling mid-update: the edge on which trk_sync is seen low ends the update with the
// code at h (a trial code in place is taken back), half high, en_cal and strobe low; that
// edge wins over a decision edge. track low after done: no update starts; the code is held.
// A clock gap mid-update: every flop holds (the flops change only on edges); when the clock
// returns the update goes on where it stopped. Its trial may then be decided on a replica node
// that drifted while the SC resistor was open (design review R11): the code may move one LSB
// wrongly in that update, which the next updates take back. So a gap costs at most that update.
// en low mid-update: the asynchronous reset, as at any time (code 64, done low): a new search.
//
// Clock gates (design review R18 (d)): two of the kit's integrated clock gates, sg13g2_lgcp_1
// (a latch open while clk is low, so that a gate's enable, from the flops that it clocks, acts
// from the next rising edge; rtl/sg13g2_lgcp_1.sv is its model for simulation only).
//   gate_s, the search and update state (en_meta, en_sync, t, code, done, en_cal, strobe,
//     upd, u, rail, half): clocked while done is low (en low, synchronising, searching), while
//     an update runs, on the edge that starts one, and on any edge from a state off the list
//     below (or with en_meta low).
//   gate_p, the period domain (trk_meta, trk_sync, prun, pq0): clocked only after done with
//     track or its synchronised copies high (and one edge more to clear prun after they
//     fall), and from a state off the list. The raw track reaches nothing but this gate's
//     enable and trk_meta: the gate's latch and trk_meta are the only elements that may see it
//     change at an edge (every other flop of the domain holds its value at rest: prun and pq0
//     0, trk_sync 0). The prescaler's later stages have no gate: each is clocked by the stage
//     before it, and at rest they are held at 0 (prun low) and see no edge.
// After done with track low (and trk_meta, trk_sync, prun, the prescaler at rest) neither gate
// opens: no flop of the logic is clocked; the clock drives only the two gates' clock pins.
//
// rail (design review R15): high with done when the held code is 0 or 127, the DAC's ends,
// where the target may lie beyond the range (a search whose every trial said "too high" ends
// at 0, one whose every trial said "too low" at 127; the search can't tell a target beyond an
// end from one within that end code's own LSB, so both set it). A flop of the state domain,
// set on the edge that sets done or ends an update (so that it does not glitch while an update
// moves the code), low while searching and at once with en low.
// half: a flop of the state domain, done and no update under way.
//
// States that the logic can't reach from reset (design review R10). With en high from
// power-up (no reset) the flops may start anywhere. The states reachable from reset are,
// with t the count since the synchronised enable, u the update's count, h the held code:
//   en_sync low        t = 0, code 64, done, en_cal, strobe low (en_meta either)
//   en_sync high, t = 0             code 64, done, en_cal, strobe low
//   en_sync high, 0 < t < TEND      done low, en_cal high, strobe high exactly at phase
//                                   TSTROBE of a bit; the bit under trial (6 through the
//                                   wait) set and every bit below it clear; bits above free
//     (in those three: no update (upd, u 0), the period domain at reset (trk_meta, trk_sync,
//     prun, pq0 0, and so per 0), rail and half low: nothing but done opens gate_p, and done
//     is low)
//   en_sync high, t = TEND          done high; trk_meta, trk_sync, prun free; per 0 .. TPER-1
//                                   (prun high: the prescaler's count 0 .. TPER-2; prun
//                                   low: pq0 0);
//                                   rail high exactly when h is 0 or 127; and either
//     no update (upd low):          u 0, en_cal and strobe low, half high; code (= h) free
//     an update (upd high):         u 0 .. W0+2*TBIT-1, en_cal high, half low, strobe high
//                                   exactly at phase TSTROBE of a trial; in trial 1 code
//                                   1 .. 127 (h+1), in trial 2 code 1 .. 127 (h: 0 never
//                                   has a trial 2); through the wake code free
// (per may stand anywhere in 0 .. TPER-1 with trk_sync low for one edge after track falls,
// and upd may be high with trk_sync low for the edge that ends the update: both free.)
// (The prescaler's stages 1 .. NW-1 are 0 whenever prun is low, held so by their reset: the
// list does not read them then.)
// `legal` is that list read from the flops (en_meta left out: the synchroniser's first stage
// feeds nothing but the second and gate_s's enable; trk_meta, free, is not read either). A
// state off the list is put back to the reset state, both synchronisers included, on the next
// rising edge of clk: each gate opens for it (the prescaler's later stages with them: prun
// falls on that edge and holds them at 0). The one unreachable kind that the list can't
// see, en_meta low with en_sync high, opens gate_s (its enable reads en_meta, whose value is
// settled whenever done is high: en has then been high for 274 edges) and leaves en_sync low
// with t or done moved one edge later, which the list does see. So from any state, with en
// high and the clock running, the reset state follows within 2 rising edges; from there the
// whole search runs as after en rises: done within 2 + 2 + TEND = 276 edges of any start. A
// random state that happens to be on the list is a search or an update under way (or
// finished) and is carried on: its code is not trusted, which is why en must be held low
// while vdd ramps (datasheet).
// The search also loads its start code (64, lower bits clear) on each edge of the wait, so
// the MSB trial never rests on the code register's earlier content; with `legal` in place
// this load never changes a state, and it is kept as the review's repair in its own right.
// (The count phases assume TBIT = 32: a bit's and a trial's phase is 5 bits.)

`timescale 1ns / 1ps
module thetasf_sar #(
    parameter int W0      = 48,   // start-up wait and update wake in clocks (replica start-up row: <= 40 us)
    parameter int TBIT    = 32,   // clocks per bit and per trial
    parameter int TSTROBE = 30,   // clocks of settling before the strobe
    parameter int TPER    = 4000  // clocks between the starts of two updates (track high after done)
) (
    input  logic       clk,
    input  logic       en,      // enable, active high; low is the asynchronous reset
    input  logic       track,   // track mode: high after done runs the updates; low holds the code
    input  logic       cmp,     // comparator: 1 = gm too high for the trial code
    output logic [6:0] code,    // DAC code
    output logic       done,    // calibration finished (stays high through the updates)
    output logic       en_cal,  // powers the replica, SC resistor and comparator
    output logic       strobe,  // comparator clock
    output logic       rail,    // with done: the held code at 0 or 127 (range end)
    output logic       half     // the half-LSB DAC cell: after done, except during an update
);

  localparam int TEND = W0 + 7 * TBIT;  // edges from the synchronised enable to done
  localparam int UEND = W0 + 2 * TBIT;  // the longest update's count (112)
  localparam int UW   = $clog2(UEND);   // u: 0 .. UEND-1
  localparam int PW   = $clog2(TPER);   // per: 0 .. TPER-1
  localparam int NW   = $clog2(TPER - 1);  // pq, pcnt: 0 .. TPER-2

  // The two gated clocks (header): gclk_s for the search and update state, gclk_p for the
  // period domain.
  logic gate_s, gate_p, gclk_s, gclk_p;
  sg13g2_lgcp_1 u_cg_state  (.GCLK(gclk_s), .CLK(clk), .GATE(gate_s));
  sg13g2_lgcp_1 u_cg_period (.GCLK(gclk_p), .CLK(clk), .GATE(gate_p));

  // Two-flop synchroniser of en (both flops reset by en low, and cleared with the rest
  // when the state is not one that the logic reaches from reset).
  logic en_meta, en_sync;
  logic legal;
  always_ff @(posedge gclk_s or negedge en) begin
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

  // The update (header): upd while one runs, u its count; the period domain.
  logic          upd;
  logic [UW-1:0] u;
  logic          trk_meta, trk_sync;  // track's synchroniser (period domain)
  logic          prun;                // the period count runs (period domain; header)
  logic          pq0;                 // the prescaler's first stage (period domain)
  wire  [NW-1:0] pq;                  // the ripple prescaler: pq[0] on gclk_p, pq[k] on pq[k-1]
  logic [NW-1:0] pcnt;                // the prescaler's count: edges counted since prun rose
  logic [PW-1:0] per;                 // clocks since the last update's start (from prun, pcnt)
  logic          at_top;              // per = TPER-1
  logic          prun_nx;             // prun after this edge
  logic          prst_n;              // the prescaler's reset (stages 1 .. NW-1), active low
  logic [4:0]    uphase;              // clock within a trial
  logic          in_tr1, in_tr2;      // trial 1 (code h+1), trial 2 (code h)
  logic [6:0]    hcode;               // the held code h
  logic          start;               // this edge starts an update
  assign uphase = 5'(u - UW'(W0));
  assign in_tr1 = upd && (u >= UW'(W0)) && (u < UW'(W0 + TBIT));
  assign in_tr2 = upd && (u >= UW'(W0 + TBIT));
  assign hcode  = code - {6'd0, in_tr1};
  // The prescaler counts down (a stage toggles on its lower neighbour's rise), so the count is
  // its complement plus one; per is that count plus one while prun is high, else 0.
  assign pcnt   = NW'(0) - pq;
  assign per    = prun ? PW'(pcnt) + PW'(1) : '0;
  assign at_top = per == PW'(TPER - 1);
  assign start  = done && !upd && trk_sync && at_top;

  // The reachable states (header): the bit under trial and the code that goes with it.
  logic [2:0] btrial;   // bit under trial: 6 through the wait
  logic [6:0] trial;    // that bit alone
  logic [6:0] below;    // the bits below it
  logic       code_ok;  // trial bit set, every bit below it clear
  logic       strobe_ok;
  logic       quiet;    // before done: no update, the period domain at reset, rail, half low
  logic       rail_ok, rest_ok, upd_ok;
  logic       per_ok;   // the period domain: prescaler at rest with prun low, count in range
  assign btrial    = searching ? bidx : 3'd6;
  assign trial     = 7'd1 << btrial;
  assign below     = trial - 7'd1;
  assign code_ok   = (code & (trial | below)) == trial;
  assign strobe_ok = strobe == (searching && (phase == 5'(TSTROBE)));
  assign quiet     = !upd && (u == '0) && !trk_meta && !trk_sync && !prun && !pq0 && !rail && !half;
  assign per_ok    = prun ? ({1'b0, pcnt} <= (NW + 1)'(TPER - 2)) : !pq[0];
  assign rail_ok   = rail == ((hcode == 7'd0) || (hcode == 7'd127));
  assign rest_ok   = (u == '0) && !en_cal && !strobe && half;
  assign upd_ok    = (u < UW'(UEND)) && en_cal && !half &&
                     (strobe == ((u >= UW'(W0)) && (uphase == 5'(TSTROBE)))) &&
                     !((in_tr1 || in_tr2) && (code == 7'd0));
  always_comb begin
    if (t == 9'd0)               legal = (code == 7'd64) && !done && !en_cal && !strobe && quiet;
    else if (!en_sync)           legal = 1'b0;
    else if (t < 9'(TEND))       legal = code_ok && !done && en_cal && strobe_ok && quiet;
    else if (t == 9'(TEND))      legal = done && rail_ok && per_ok && (upd ? upd_ok : rest_ok);
    else                         legal = 1'b0;
  end

  // The gates' enables (header). gate_s reads en_meta only when done is high (en settled);
  // gate_p reads the raw track only when done is high.
  assign gate_s = !done || upd || start || !legal || !en_meta;
  assign gate_p = (done && (track || trk_meta || trk_sync || prun)) || !legal;

  // The state after this edge.
  logic [8:0]    t_nx;
  logic [6:0]    code_nx, hcode_nx;
  logic          done_nx, en_cal_nx, strobe_nx, upd_nx;
  logic [UW-1:0] u_nx;
  always_comb begin
    t_nx      = t;
    code_nx   = code;
    done_nx   = done;
    en_cal_nx = en_cal;
    strobe_nx = strobe;
    upd_nx    = upd;
    u_nx      = u;
    if (en_sync && !done) begin
      // the search
      t_nx      = tn;
      en_cal_nx = 1'b1;
      strobe_nx = strobe_n;
      if (!searching) code_nx = 7'd64;  // the start code, MSB trial
      if (searching && (phase == 5'(TBIT - 1))) begin
        // Decision edge of bit bidx: clear it if the trial made gm too high.
        if (cmp) code_nx[bidx] = 1'b0;
        if (bidx != 3'd0) begin
          code_nx[bidx-3'd1] = 1'b1;  // next trial
        end else begin
          done_nx   = 1'b1;
          en_cal_nx = 1'b0;
        end
      end
    end else if (done && upd) begin
      // an update under way
      u_nx = u + UW'(1);
      if (!trk_sync) begin
        // track fell: the update ends with the code held (a trial code taken back)
        upd_nx  = 1'b0;
        code_nx = hcode;
      end else if (u == UW'(W0 - 1)) begin
        // the wake's last edge: trial 1 at h+1, or at 127 straight to trial 2
        if (code == 7'd127) u_nx = UW'(W0 + TBIT);
        else code_nx = code + 7'd1;
      end else if (in_tr1 && (uphase == 5'(TBIT - 1))) begin
        // trial 1's decision: too low at h+1 -> h+1; too high -> trial 2 at h (at 0: end)
        if (!cmp) begin
          upd_nx = 1'b0;
        end else begin
          code_nx = code - 7'd1;
          if (code == 7'd1) upd_nx = 1'b0;
        end
      end else if (in_tr2 && (uphase == 5'(TBIT - 1))) begin
        // trial 2's decision: too high at h -> h-1; else h is held
        upd_nx = 1'b0;
        if (cmp) code_nx = code - 7'd1;
      end
      if (!upd_nx) begin
        u_nx      = '0;
        en_cal_nx = 1'b0;
      end
      strobe_nx = upd_nx && (u_nx >= UW'(W0)) && (5'(u_nx - UW'(W0)) == 5'(TSTROBE));
    end else if (start) begin
      // an update starts: wake
      upd_nx    = 1'b1;
      u_nx      = '0;
      en_cal_nx = 1'b1;
      strobe_nx = 1'b0;
    end
    hcode_nx = code_nx - {6'd0, upd_nx && (u_nx >= UW'(W0)) && (u_nx < UW'(W0 + TBIT))};
  end

  always_ff @(posedge gclk_s or negedge en) begin
    if (!en) begin
      t      <= '0;
      code   <= 7'd64;
      done   <= 1'b0;
      en_cal <= 1'b0;
      strobe <= 1'b0;
      upd    <= 1'b0;
      u      <= '0;
      rail   <= 1'b0;
      half   <= 1'b0;
    end else if (!legal) begin
      // not a state of the logic: back to the reset state
      t      <= '0;
      code   <= 7'd64;
      done   <= 1'b0;
      en_cal <= 1'b0;
      strobe <= 1'b0;
      upd    <= 1'b0;
      u      <= '0;
      rail   <= 1'b0;
      half   <= 1'b0;
    end else begin
      t      <= t_nx;
      code   <= code_nx;
      done   <= done_nx;
      en_cal <= en_cal_nx;
      strobe <= strobe_nx;
      upd    <= upd_nx;
      u      <= u_nx;
      rail   <= done_nx && ((hcode_nx == 7'd0) || (hcode_nx == 7'd127));
      half   <= done_nx && !upd_nx;
    end
  end

  // The period domain: track's synchroniser, prun and the prescaler's first stage (gclk_p).
  // prun follows trk_sync, and falls for one edge at the edge that starts an update (at_top,
  // no update: the count restarts). pq[0] toggles on the edges with prun high before and
  // after them, but for the hold at TPER-1 while an update runs; else it is cleared.
  assign prun_nx = trk_sync && !(at_top && !upd);
  always_ff @(posedge gclk_p or negedge en) begin
    if (!en) begin
      trk_meta <= 1'b0;
      trk_sync <= 1'b0;
      prun     <= 1'b0;
      pq0      <= 1'b0;
    end else if (!legal) begin
      trk_meta <= 1'b0;
      trk_sync <= 1'b0;
      prun     <= 1'b0;
      pq0      <= 1'b0;
    end else begin
      trk_meta <= track;
      trk_sync <= trk_meta;
      prun     <= prun_nx;
      if (!(prun && prun_nx)) pq0 <= 1'b0;          // at rest, and the edge that restarts
      else if (!(at_top && upd)) pq0 <= !pq0;       // count (down: pq0 rises on the first)
    end
  end

  // The prescaler's later stages: each toggles on its lower neighbour's rising edge (a ripple
  // down counter), and is held at 0 while prun is low (or en low). Only falling edges come from
  // a clear, and they clock no stage.
  assign prst_n = en && prun;
  assign pq[0]  = pq0;
  for (genvar k = 1; k < NW; k++) begin : g_pre
    logic q;  // stage k
    always_ff @(posedge pq[k-1] or negedge prst_n) begin
      if (!prst_n) q <= 1'b0;
      else         q <= !q;
    end
    assign pq[k] = q;
  end

endmodule

// tb_loop: the search logic (rtl/thetasf_sar.sv, Verilator) closed around a model of the loop,
// self-checking. Built twice and run by logic/run.sh: `tb_loop product` on the product's
// update period (TPER 4000: the search's cases, with track low, and the track mode's period and
// clock gates at that TPER), `tb_loop track` on a build with TPER = 16 (-GTPER=16 and
// -DTB_TPER=16: updates nearly back to back, so that a run holds hundreds of them). Each prints
// one line a case and `failed cases = N`; logic/run.sh prints their sum as `failures = N`.
//
// The model of the loop, in units of one DAC LSB (I_u):
//   I_F(code, half) = N0 + code + half/2, N0 = 56          (cs_dac7, the architecture's DAC;
//                                                           half is done with track low)
//   error e = I_F(code, half) - I_target                     (> 0: gm too high)
//   the replica node v follows e through a first-order lag of time constant TAU_US while clk
//   runs (the SC resistor is clocked; the model steps half a clock at a time); while clk is
//   stopped the SC resistor is open and v drifts at DRIFT_LSB_PER_US (design review R11), or
//   holds where a case sets no drift;
//   while en_cal is low the replica is off and the model puts v on e (the start-up itself is
//   the `startup` bench's figure, not this model's);
//   the comparator latches sign(v) at each rising edge of strobe and holds it until the next
//   (an SR output, as strongarm's); one case drives cmp itself.
// The time constant is the replica's at the slow corner (the run is named at TAU_US).
//
// The sequence that the checks hold the logic to (architecture, the search): the synchronised
// enable 2 edges after en rises, then W0 = 48 edges of wait and 7 bits of 32 edges, the strobe
// high through phase 30 of each bit, done on edge 2 + 272 = 274 after en rises, en_cal high
// from edge 3 until done, the code frozen after done until en falls. en low is an asynchronous
// reset: code 64, done, en_cal, strobe and rail low at once. rail (the range flag) is high
// exactly when done is high and the code is 0 or 127, checked on every edge of every search.
//
// Random initial states: Verilator's random reset of every variable (--x-initial unique,
// randReset(2)) with fixed seeds, one model a seed (the period count's ripple prescaler
// excepted where its reset is held: Bench::hold_prescaler_reset).
//
// The period count (the logic's header): per is read from prun and the ripple prescaler's
// stages (State::per); prescaler_product checks the stages' activity over a period (the one
// that the flow's power report gives them), their rest with track low and their reset.
//
// The track mode (issue 13; the logic's header): with track high after done, an update every
// TPER clocks: en_cal high and half low from its start edge; a wake of W0 = 48 edges at the held
// code h; trial 1 at h+1 for TBIT = 32 edges (strobe at phase 30, decision on the edge after
// phase 31): too low -> h+1, the end; too high -> trial 2 at h for 32 edges: too high -> h-1,
// else h held; at 127 trial 1 is skipped, at 0 a "too high" trial 1 ends the update at 0; the
// end edge drops en_cal and strobe and raises half. done stays high. Updates start every TPER
// edges, the first TPER + 2 edges after track is seen high (the synchroniser), and, when TPER is
// shorter than an update, on the edge after one ends. track seen low mid-update (the third edge
// after it falls) ends the update with the code h. rail is high exactly when the held code is
// 0 or 127. The bench's own model of that specification (Ref below) is stepped on every rising
// edge after done in the track cases, and every output is compared with it after every edge:
// code, done, en_cal, strobe, rail and half; and the two gated clocks (gclk_s: search and update
// state; gclk_p: period domain) with the edges that the header says they run on.
#include <verilated.h>
#include <verilated_syms.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vthetasf_sar.h"
#include "Vthetasf_sar___024root.h"

namespace {

// --- the specified sequence (architecture, the search) --------------------------------------
constexpr int W0 = 48;
constexpr int TBIT = 32;
constexpr int TSTROBE = 30;
constexpr int TEND = W0 + 7 * TBIT;    // 272 counting edges
constexpr int SYNC = 2;                // edges of the synchroniser
constexpr int DONE_EDGE = SYNC + TEND; // 274: edge on which done rises, counted from en's rise
// From any state with en high: back to the reset state within 2 edges, then a whole search
// (rtl/thetasf_sar.sv's header gives the reasoning; the bench checks the count).
constexpr int BOUND_RESET = 2;
constexpr int BOUND_DONE = BOUND_RESET + DONE_EDGE;  // 276
// From any state with track low: any update under way has ended and the period domain is at
// rest after 3 edges (track's synchroniser, 2 edges, then the edge that ends the update).
constexpr int BOUND_QUIET = 3;

// --- the track mode ----------------------------------------------------------------------------
#ifndef TB_TPER
#error "TB_TPER (the build's TPER, as -GTPER) is not set"
#endif
constexpr int TPER = TB_TPER;
constexpr int UEND = W0 + 2 * TBIT;     // 112: the longest update
constexpr int TPER_PRODUCT = 4000;      // the product's period (the contract: 4 ms at 1 MHz)
// The period count's ripple prescaler (the logic's header): NW stages, pq[0] on gclk_p and
// stage k on stage k-1's rise (a down counter); NW = clog2(TPER - 1), as the RTL's.
constexpr int clog2(int n) { return n <= 1 ? 0 : 1 + clog2((n + 1) / 2); }
constexpr int NW = clog2(TPER - 1);

// --- the loop ----------------------------------------------------------------------------------
constexpr double N0 = 56.0;
// TAU_US: the replica's settling as one time constant, from the run
//   signoff sim signoff/thetasf.toml replica --corner slow --samples 0
// (a design run on commit 3a29233's circuit; sf_replica extracted, bias, sc_ref and the buffer
// schematic):
// settle_us = 16 (the first strobe-phase sample within 0.1 LSB comes 16.5 us after the +1/8 and
// the -1/8 steps of I_F), the step fu - fd = 13.83 mV with mv_per_lsb = 0.940 mV: 14.7 LSB.
// A first-order lag takes ln(14.7 / 0.1) = 4.99 time constants for that: 16.5 / 4.99 = 3.31 us.
// (The per-clock errors of the same run fall by e every 3.1 to 3.3 us.)
constexpr double TAU_US = 3.31;
// DRIFT_LSB_PER_US: the replica node while clk is stopped (SC resistor open): design review R11's
// hand estimate of 30 mV/us (not a run), over mv_per_lsb = 0.940 mV of the same replica run.
constexpr double DRIFT_LSB_PER_US = 30.0 / 0.940;

struct State {  // the flops, read through --public-flat-rw
  int en_meta, en_sync, t, code, done, en_cal, strobe;
  int upd, u, trk_meta, trk_sync, rail, half;  // the track mode's and the flag flops
  int prun, pq;  // the period count: prun and the prescaler's stages (pq[0] the first)
  // per, the clocks since the last update's start (the header): the prescaler's count (it
  // counts down from 0) plus one while prun is high, else 0
  int per() const { return prun ? ((-pq) & ((1 << NW) - 1)) + 1 : 0; }
};

// The states that the search reaches from reset (the bench's own statement of the sequence).
// Before done: no update, the period domain at reset, rail and half low.
bool quiet(const State& s) {
  return !s.upd && s.u == 0 && !s.trk_meta && !s.trk_sync && !s.prun && s.pq == 0 && !s.rail &&
         !s.half;
}
bool reachable(const State& s) {
  if (!s.en_sync) return s.t == 0 && s.code == 64 && !s.done && !s.en_cal && !s.strobe && quiet(s);
  if (!s.en_meta) return false;
  if (s.t == 0) return s.code == 64 && !s.done && !s.en_cal && !s.strobe && quiet(s);
  if (s.t < TEND) {
    const int m = s.t - W0;
    const int b = m < 0 ? 6 : 6 - m / TBIT;  // bit under trial
    const bool st = m >= 0 && m % TBIT == TSTROBE;
    return !s.done && s.en_cal && s.strobe == st && ((s.code >> b) & 1) &&
           (s.code & ((1 << b) - 1)) == 0 && quiet(s);
  }
  if (s.t == TEND) {
    // done; trk_meta, trk_sync free; per below TPER (with prun low the prescaler at 0); then
    // no update, or one under way
    if (!s.done || s.per() >= TPER || (!s.prun && s.pq != 0)) return false;
    if (!s.upd) {
      return s.u == 0 && !s.en_cal && !s.strobe && s.half &&
             s.rail == (s.code == 0 || s.code == 127);
    }
    if (s.u >= UEND || !s.en_cal || s.half) return false;
    const bool tr1 = s.u >= W0 && s.u < W0 + TBIT, tr2 = s.u >= W0 + TBIT;
    const int h = tr1 ? s.code - 1 : s.code;  // the held code (trial 1 shows h+1)
    const bool st = (tr1 || tr2) && (s.u - W0) % TBIT == TSTROBE;
    if ((tr1 || tr2) && s.code == 0) return false;
    return s.strobe == st && s.rail == (h == 0 || h == 127);
  }
  return false;
}

bool is_reset_state(const State& s) {
  return !s.en_meta && !s.en_sync && s.t == 0 && s.code == 64 && !s.done && !s.en_cal &&
         !s.strobe && quiet(s);
}

// The outputs as one word: code, done, en_cal, strobe, rail, half (the cosim wrapper's order).
int pack(int code, int done, int en_cal, int strobe, int rail, int half) {
  return (code << 5) | (done << 4) | (en_cal << 3) | (strobe << 2) | (rail << 1) | half;
}
const int RESET_OUT = pack(64, 0, 0, 0, 0, 0);  // code 64, every flag low

// The bench's model of the track mode's specification after done (header), stepped on each
// rising edge with the inputs that edge sees. Stage: idle, wake, trial 1, trial 2; j the edges
// into the stage (0 on the edge that entered it); h the held code. tm, ts: track as the
// synchroniser has it (track seen high on the second edge); per the edges since the last start.
struct Ref {
  enum Stage { IDLE, WAKE, TR1, TR2 };
  Stage stage = IDLE;
  int j = 0, h = 0, code = 0, strobe = 0;
  int tm = 0, ts = 0, per = 0;
  long updates = 0;      // updates started
  long update_edges = 0; // rising edges with an update under way after them
  void init(int c) { *this = Ref(); h = code = c; }
  int out() const {
    const int busy = stage != IDLE;
    return pack(code, 1, busy, strobe, h == 0 || h == 127, !busy);
  }
  // One rising edge: returns the gated clocks that the edge should see (bit 0: gclk_s, bit 1:
  // gclk_p), from the state before it.
  int edge(bool track, bool cmp) {
    const bool start = stage == IDLE && ts && per == TPER - 1;
    const int gates = ((stage != IDLE || start) ? 1 : 0) | ((track || tm || ts || per) ? 2 : 0);
    const bool was_idle = stage == IDLE;
    if (stage != IDLE && !ts) {
      code = h;  // track fell: the update ends, the code held
      stage = IDLE;
    } else if (stage == WAKE) {
      if (++j == W0) {
        j = 0;
        if (h == 127) {
          stage = TR2;  // no code above: straight to trial 2 at h
        } else {
          stage = TR1;
          code = h + 1;
        }
      }
    } else if (stage == TR1) {
      if (++j == TBIT) {
        j = 0;
        if (!cmp) {
          stage = IDLE;  // too low at h+1: h+1
        } else if (h == 0) {
          code = 0;  // too high at 1: 0, no code below
          stage = IDLE;
        } else {
          code = h;
          stage = TR2;
        }
      }
    } else if (stage == TR2) {
      if (++j == TBIT) {
        j = 0;
        code = cmp ? h - 1 : h;
        stage = IDLE;
      }
    } else if (start) {
      stage = WAKE;
      j = 0;
      ++updates;
    }
    if (stage == IDLE) h = code;
    strobe = (stage == TR1 || stage == TR2) && j == TSTROBE;
    if (stage != IDLE) ++update_edges;
    // the period domain
    if (gates & 2) {
      if (!ts) per = 0;
      else if (per != TPER - 1) ++per;
      else if (was_idle) per = 0;
      ts = tm;
      tm = track;
    }
    return gates;
  }
};

// The right code for a target: the largest code whose I_F is not above it (0..127).
int right_code(double target) {
  int c = static_cast<int>(std::floor(target - N0));
  return c < 0 ? 0 : (c > 127 ? 127 : c);
}

class Bench {
 public:
  explicit Bench(int seed, bool random_init) : ctx_(new VerilatedContext) {
    ctx_->randReset(random_init ? 2 : 0);
    ctx_->randSeed(seed);
    dut_.reset(new Vthetasf_sar{ctx_.get()});
    dut_->clk = 0;
    dut_->en = 0;
    dut_->track = 0;
    dut_->cmp = 0;
  }
  ~Bench() { dut_->final(); }

  Vthetasf_sar& dut() { return *dut_; }
  State state() const {
    const auto* r = dut_->rootp;
    return {r->thetasf_sar__DOT__en_meta,  r->thetasf_sar__DOT__en_sync,
            r->thetasf_sar__DOT__t,        dut_->code,
            dut_->done,                    dut_->en_cal,
            dut_->strobe,                  r->thetasf_sar__DOT__upd,
            r->thetasf_sar__DOT__u,        r->thetasf_sar__DOT__trk_meta,
            r->thetasf_sar__DOT__trk_sync, dut_->rail,
            dut_->half,                    r->thetasf_sar__DOT__prun,
            static_cast<int>(r->thetasf_sar__DOT__pq)};
  }
  int outputs() const {
    return pack(dut_->code, dut_->done, dut_->en_cal, dut_->strobe, dut_->rail, dut_->half);
  }
  // the two gated clocks (the clock gates' outputs)
  bool gclk_s() const { return dut_->rootp->thetasf_sar__DOT__gclk_s; }
  bool gclk_p() const { return dut_->rootp->thetasf_sar__DOT__gclk_p; }
  // rail as specified: done and the code at an end of 0..127
  bool rail_right() const {
    return dut_->rail == (dut_->done && (dut_->code == 0 || dut_->code == 127));
  }

  double target = N0 + 48.25;
  double v = 0.0;         // replica node (LSB)
  bool cmp = false;       // comparator latch
  bool drive_cmp = false; // the case drives cmp itself (cmp_forced)
  bool cmp_forced = false;
  double drift = 0.0;     // LSB/us while clk is stopped
  long edges = 0;         // rising edges of clk since construction
  bool prev_strobe = false;
  bool reach_fail = false;  // a state off the reachable list seen on an edge after the bound
  long reach_checks_from = 0;  // the edge from which every state must be reachable
  bool track = false;     // the track input
  long gs_edges = 0, gp_edges = 0;  // rising edges of gclk_s and gclk_p
  // the specification's model after done (Ref), in the cases that set use_ref
  bool use_ref = false;
  bool ref_on = false;
  Ref ref;
  long ref_errors = 0;    // edges with an output differing from Ref's
  long gate_errors = 0;   // edges with a gated clock differing from Ref's
  std::string first_error;

  double error() const {
    return N0 + dut_->code + 0.5 * dut_->half - target;
  }

  // Set en (between clock edges): the asynchronous reset acts at once.
  void set_en(bool en) {
    dut_->en = en;
    eval();
    if (!en) ref_on = false;
  }
  // Set track (between clock edges).
  void set_track(bool t) {
    track = t;
    eval();
  }

  // Half a clock period (0.5 us) with the clock running: the clock toggles, then the node
  // relaxes for the half period.
  void half() {
    const bool cmp_at_edge = drive_cmp ? cmp_forced : cmp;  // what a rising edge samples
    const bool track_at_edge = track;
    const bool done_before = dut_->done;
    dut_->clk = !dut_->clk;
    eval();
    if (dut_->clk) {
      ++edges;
      if (edges >= reach_checks_from && !reachable(state())) reach_fail = true;
      if (gclk_s()) ++gs_edges;
      if (gclk_p()) ++gp_edges;
      if (ref_on) {
        const int g = ref.edge(track_at_edge, cmp_at_edge);
        if (g != ((gclk_s() ? 1 : 0) | (gclk_p() ? 2 : 0))) note_gate(g);
        if (outputs() != ref.out()) note_error();
      } else if (use_ref && dut_->done && !done_before) {
        ref.init(dut_->code);  // done rose on this edge
        ref_on = true;
        if (outputs() != ref.out()) note_error();
      }
    }
    relax(0.5);
  }
  void clocks(long n) {
    for (long i = 0; i < 2 * n; ++i) half();
  }
  // Run until the next rising edge has happened (the clock ends high).
  void to_rise() {
    do half(); while (!dut_->clk);
  }

  // The clock stopped (held at its level) for us microseconds: the node drifts; returns the
  // count of output changes seen, sampled every 0.1 us.
  int stopped(double us) {
    const int o0 = outputs();
    int changes = 0;
    for (int k = 0; k < static_cast<int>(std::lround(us * 10)); ++k) {
      if (dut_->en_cal) v += drift * 0.1;
      eval();
      if (outputs() != o0) ++changes;
    }
    return changes;
  }

 private:
  void note_error() {
    if (ref_errors++ == 0) {
      char s[200];
      std::snprintf(s, sizeof s, "edge %ld: outputs %03x, the specification %03x", edges,
                    outputs(), ref.out());
      first_error = s;
    }
  }
  void note_gate(int g) {
    if (gate_errors++ == 0 && first_error.empty()) {
      char s[200];
      std::snprintf(s, sizeof s, "edge %ld: gated clocks s/p %d/%d, the header's %d/%d", edges,
                    gclk_s(), gclk_p(), g & 1, (g >> 1) & 1);
      first_error = s;
    }
  }
  void eval() {
    dut_->track = track;
    dut_->cmp = drive_cmp ? cmp_forced : cmp;
    dut_->eval();
    if (edges == 0 && hold_prescaler_reset()) dut_->eval();
    ctx_->timeInc(1);
    if (dut_->strobe && !prev_strobe) cmp = v > 0.0;  // the comparator decides on the strobe's rise
    prev_strobe = dut_->strobe;
  }
  // The prescaler's stages 1 .. NW-1 are held at 0 while their reset (en and prun) is low. A
  // random start (--x-initial unique) gives them random values even where that reset is low
  // from time 0, and Verilator clears them only on an edge of it; a flop whose reset is held
  // reads 0, so until the first rising edge of clk the bench clears them there (through
  // Verilator's scopes). Returns whether it changed one.
  bool hold_prescaler_reset() {
    if (dut_->en && dut_->rootp->thetasf_sar__DOT__prun) return false;
    bool changed = false;
    for (int k = 1; k < NW; ++k) {
      const std::string scope = "TOP.thetasf_sar.g_pre[" + std::to_string(k) + "]";
      const VerilatedScope* sc = ctx_->scopeFind(scope.c_str());
      VerilatedVar* q = sc ? sc->varFind("q") : nullptr;
      if (!q) {
        std::printf("tb_loop: no prescaler stage %s.q\n", scope.c_str());
        std::exit(1);
      }
      CData* d = static_cast<CData*>(q->datap());
      if (*d) changed = true;
      *d = 0;
    }
    return changed;
  }
  void relax(double us) {
    const double e = error();
    if (!dut_->en_cal) {
      v = e;
    } else {
      v = e + (v - e) * std::exp(-us / TAU_US);
    }
  }

  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vthetasf_sar> dut_;
};

// A search from en's rise, the clock running, with its timing checked edge by edge:
// strobe rises on edges SYNC + W0 + 32 j + TSTROBE and falls one edge later; en_cal rises on
// edge 3 and falls with done on edge 274; code is not checked here. Returns the problems seen
// (0 = the specified sequence) and leaves the bench just after done (or the limit).
struct SearchResult {
  int code = -1;
  long done_edge = -1;  // edges after en's rise
  int timing_errors = 0;
  int rail_errors = 0;  // edges on which rail differs from done && code at 0 or 127
  bool rail = false;    // rail when done rose
};

SearchResult search_from_rise(Bench& b, long limit = 400) {
  SearchResult r;
  // en has just risen between two rising edges of clk: edge 1 is the next rising edge
  const long e0 = b.edges;
  for (long k = 1; k <= limit; ++k) {
    b.to_rise();  // edge k after en's rise
    const auto& d = b.dut();
    const long m = k - SYNC - W0 - TSTROBE;  // strobe edges: m = 32 j, j = 0..6
    const bool strobe_exp = m >= 0 && m % TBIT == 0 && m / TBIT < 7;
    const bool en_cal_exp = k >= SYNC + 1 && k < DONE_EDGE;
    const bool done_exp = k >= DONE_EDGE;
    if (d.strobe != strobe_exp || d.en_cal != en_cal_exp || d.done != done_exp) ++r.timing_errors;
    if (!b.rail_right()) ++r.rail_errors;
    if (d.done && r.done_edge < 0) {
      r.done_edge = b.edges - e0;
      r.code = d.code;
      r.rail = d.rail;
      break;
    }
  }
  if (r.done_edge != DONE_EDGE) ++r.timing_errors;
  return r;
}

// After done: the outputs stay frozen for n clocks.
bool frozen(Bench& b, long n) {
  const int o = b.outputs();
  for (long k = 0; k < 2 * n; ++k) {
    b.half();
    if (b.outputs() != o) return false;
  }
  return true;
}

int g_failures = 0;
void report(const std::string& name, bool pass, const std::string& info) {
  if (!pass) ++g_failures;
  std::printf("case %-28s %s  %s\n", name.c_str(), pass ? "pass" : "FAIL", info.c_str());
}

// A bench reset by en low for 4 clocks, then en rising on the falling edge of clk (between
// rising edges).
void reset_and_rise(Bench& b) {
  b.set_en(false);
  b.clocks(3);
  b.half();  // clock high
  b.half();  // clock low
  b.set_en(true);
}

// --- cases ----------------------------------------------------------------------------------

// Every target code 0..127, a quarter and three quarters of an LSB above it.
void case_targets() {
  int wrong = 0, timing = 0, moved = 0, n = 0, worst_c = -1, rail_bad = 0, rail_set = 0;
  double worst = 0.0;
  for (int c = 0; c <= 127; ++c) {
    for (double f : {0.25, 0.75}) {
      Bench b(1, false);
      b.target = N0 + c + f;
      reset_and_rise(b);
      const SearchResult r = search_from_rise(b);
      ++n;
      const double err = std::fabs(N0 + r.code + 0.5 * b.dut().done - b.target);
      if (r.code < 0 || err > 0.5) ++wrong;
      if (r.code < 0 || err > worst) {
        worst = r.code < 0 ? 999.0 : err;
        worst_c = c;
      }
      if (r.timing_errors) ++timing;
      if (!frozen(b, 64)) ++moved;
      if (b.reach_fail) ++timing;
      if (r.rail_errors) ++rail_bad;
      // inside the range (codes 1..126) the flag is clear; at the end codes the search can't
      // tell a target within the end code's LSB from one beyond it, and the flag is set
      const bool rail_exp = c == 0 || c == 127;
      if (r.rail != rail_exp) ++rail_bad;
      if (r.rail) ++rail_set;
    }
  }
  char info[300];
  std::snprintf(info, sizeof info,
                "%d searches: %d off the half-LSB step (largest |I_F - I_target| %.2f LSB, target code %d), %d off the "
                "sequence, %d not frozen; rail set in %d (the targets of codes 0 and 127), %d with rail wrong",
                n, wrong, worst, worst_c, timing, moved, rail_set, rail_bad);
  report("targets_0_127", wrong == 0 && timing == 0 && moved == 0 && rail_bad == 0 && rail_set == 4, info);
}

// Targets beyond the DAC's ends: the search saturates at 0 and at 127.
void case_range_ends() {
  int bad = 0;
  std::string info = "targets 10 and 0.5 LSB below code 0, 1.5 and 73 LSB above code 127: codes";
  const double ts[] = {N0 - 10.0, N0 - 0.5, N0 + 128.5, N0 + 200.0};
  for (double t : ts) {
    Bench b(1, false);
    b.target = t;
    reset_and_rise(b);
    const SearchResult r = search_from_rise(b);
    if (r.code != right_code(t) || r.timing_errors || b.reach_fail) ++bad;
    if (!r.rail || r.rail_errors) ++bad;  // the range flag set with done, and only then
    info += " " + std::to_string(r.code) + "/rail " + std::to_string(r.rail);
  }
  report("range_ends", bad == 0, info + " (right: 0 0 127 127, rail 1 each)");
}

// Random initial states of every flop, en high from the start (no reset), track low.
// Promised: within BOUND_RESET edges the state is one that the search reaches from reset, and
// stays so; done rises within BOUND_DONE edges and the outputs then stay frozen (from edge
// BOUND_QUIET on: a random start in an update, or one with track's synchroniser high, ends
// it and comes to rest within that count); a start off
// the reachable list passes through the reset state and ends with the right code. Not promised:
// the code after a start that is itself reachable (a search under way or a finished one with
// random bits): that is why en must be low while vdd ramps.
void case_random_en_high(int seeds) {
  int off_list = 0, on_list = 0, bad_reach = 0, late = 0, moved = 0, wrong = 0, no_reset = 0;
  long worst_done = 0;
  std::set<std::string> starts;  // distinct initial states: the random reset must act
  std::mt19937 rng(12345);
  for (int s = 1; s <= seeds; ++s) {
    Bench b(s, true);
    b.target = N0 + (rng() % 128) + 0.25 + 0.5 * (rng() % 2);
    b.dut().en = 1;
    b.dut().clk = 0;
    // settle the combinational outputs on the random flops (no edge yet)
    b.set_en(true);
    const State s0 = b.state();
    starts.insert(std::to_string(s0.en_meta) + "," + std::to_string(s0.en_sync) + "," +
                  std::to_string(s0.t) + "," + std::to_string(s0.code) + "," +
                  std::to_string(s0.done) + std::to_string(s0.en_cal) + std::to_string(s0.strobe));
    const bool start_reachable = reachable(s0);
    start_reachable ? ++on_list : ++off_list;
    b.v = b.error();
    b.reach_checks_from = BOUND_RESET;
    bool saw_reset = is_reset_state(s0);
    long done_at = -1;  // the first edge after which done is high (a random start may show it)
    for (long k = 1; k <= BOUND_DONE + 10 && done_at < 0; ++k) {
      b.to_rise();
      if (k <= BOUND_RESET && is_reset_state(b.state())) saw_reset = true;
      if (b.dut().done) done_at = k;
    }
    if (b.reach_fail) ++bad_reach;
    if (done_at < 0 || done_at > BOUND_DONE) {
      ++late;
      continue;
    }
    if (done_at > worst_done) worst_done = done_at;
    for (long k = done_at; k < BOUND_QUIET; ++k) b.to_rise();
    if (!frozen(b, 300)) ++moved;
    if (!start_reachable) {
      if (!saw_reset) ++no_reset;
      if (b.dut().code != right_code(b.target)) ++wrong;
    }
  }
  const int distinct = static_cast<int>(starts.size());
  char info[400];
  std::snprintf(info, sizeof info,
                "%d seeds, %d distinct starts (%d off the reachable list, %d on it): %d off the "
                "list after %d edges, %d off-list starts not through the reset state, %d done "
                "later than %d edges (latest %ld), %d not frozen, %d off-list starts with a "
                "wrong code",
                seeds, distinct, off_list, on_list, bad_reach, BOUND_RESET, no_reset, late,
                BOUND_DONE, worst_done, moved, wrong);
  // fewer than 9 in 10 distinct starts: the random reset did not act, and the case proves nothing
  const bool random_ok = 10 * distinct >= 9 * seeds;
  report("random_state_en_high",
         random_ok && bad_reach + late + moved + wrong + no_reset == 0, info);
}

// Random initial states, en low from the start, the clock running: the first edge leaves the
// reset state; after en rises, a whole search with the right code on the specified sequence.
void case_random_en_low(int seeds) {
  int not_reset = 0, wrong = 0, timing = 0;
  std::mt19937 rng(54321);
  for (int s = 1; s <= seeds; ++s) {
    Bench b(1000 + s, true);
    b.target = N0 + (rng() % 128) + 0.25 + 0.5 * (rng() % 2);
    b.dut().en = 0;
    b.set_en(false);
    b.to_rise();
    if (!is_reset_state(b.state())) ++not_reset;
    b.clocks(2);
    b.half();  // clock low
    b.set_en(true);
    const SearchResult r = search_from_rise(b);
    if (r.code != right_code(b.target)) ++wrong;
    if (r.timing_errors || b.reach_fail) ++timing;
  }
  char info[200];
  std::snprintf(info, sizeof info,
                "%d seeds: %d not in the reset state after an edge with en low, %d wrong codes, "
                "%d off the sequence",
                seeds, not_reset, wrong, timing);
  report("random_state_en_low", not_reset + wrong + timing == 0, info);
}

// en low for 0.5 us in the middle of a bit (phase 12): the outputs go to the reset values at
// once, and a whole search follows with the right code on the specified sequence. Bits 6 and 4:
// the dropout lies between two rising edges of clk (it holds only a falling edge, design review
// R7's case); bits 2 and 0: it holds a rising edge.
void case_en_dropout() {
  int bad = 0;
  std::string info;
  const double target = N0 + 81.75;
  for (int bit = 6; bit >= 0; bit -= 2) {
    Bench b(1, false);
    b.target = target;
    reset_and_rise(b);
    const long drop_edge = SYNC + W0 + (6 - bit) * TBIT + 12;  // phase 12 of the bit
    for (long k = 0; k < drop_edge; ++k) b.to_rise();
    const bool over_edge = bit <= 2;
    if (over_edge) b.half();  // clock low: the dropout will hold the next rising edge
    b.set_en(false);
    if (b.outputs() != RESET_OUT) ++bad;  // code 64, done, en_cal, strobe, rail low at once
    b.half();        // 0.5 us later
    b.set_en(true);  // en back high, between edges
    const SearchResult r = search_from_rise(b);
    if (r.code != right_code(target) || r.timing_errors || b.reach_fail) ++bad;
    info += " bit" + std::to_string(bit) + (over_edge ? "/over-edge:" : "/between-edges:") +
            std::to_string(r.code);
  }
  report("en_dropout_mid_bit", bad == 0,
         "0.5 us dropouts at phase 12, codes" + info + " (right: " +
             std::to_string(right_code(target)) + ")");
}

// The clock stopped mid-search and resumed (design review R11). Promised by the logic: no output
// changes while clk is stopped; done after the same count of running edges; the bits decided
// before the gap keep their values. Without drift (the node held) the code is the right one; with
// the node drifting the code reached is printed for information, not judged.
void case_clock_stop() {
  struct Gap { int bit, phase; bool high; double us; };
  const Gap gaps[] = {{5, 10, false, 5.0}, {2, 29, true, 8.0}, {0, 30, false, 3.0}, {6, 5, true, 20.0}};
  int bad = 0;
  std::string info;
  const double target = N0 + 37.25;  // code 37 = 0100101: bits 5, 2 and 0 set
  for (const Gap& g : gaps) {
    for (bool with_drift : {false, true}) {
      Bench b(1, false);
      b.target = target;
      b.drift = with_drift ? DRIFT_LSB_PER_US : 0.0;
      reset_and_rise(b);
      const long gap_edge = SYNC + W0 + (6 - g.bit) * TBIT + g.phase;
      for (long k = 0; k < gap_edge; ++k) b.to_rise();
      if (!g.high) b.half();  // stop with the clock low
      const int decided = b.dut().code & ~((1 << (g.bit + 1)) - 1);
      const int mask = ~((1 << (g.bit + 1)) - 1) & 127;
      const long running_before = b.edges;
      const int changes = b.stopped(g.us);
      // resume: count the running edges to done from the search's start
      long k = gap_edge;
      while (!b.dut().done && k < 600) {
        b.to_rise();
        ++k;
      }
      (void)running_before;
      const bool same_count = k == DONE_EDGE;
      const bool kept = (b.dut().code & mask) == decided;
      bool ok = changes == 0 && same_count && kept && !b.reach_fail;
      if (!with_drift) ok = ok && b.dut().code == right_code(target);
      if (!ok) ++bad;
      char s[120];
      std::snprintf(s, sizeof s, " bit%d/ph%d/%s/%.0fus%s:%d", g.bit, g.phase, g.high ? "hi" : "lo",
                    g.us, with_drift ? "/drift" : "", b.dut().code);
      info += s;
    }
  }
  report("clock_stop_mid_search", bad == 0,
         "codes (right: " + std::to_string(right_code(target)) + ";" + " with drift for information)" + info);
}

// done held and the code frozen while cmp toggles for many clocks.
void case_done_hold() {
  Bench b(1, false);
  b.target = N0 + 100.75;
  reset_and_rise(b);
  const SearchResult r = search_from_rise(b);
  std::mt19937 rng(7);
  b.drive_cmp = true;
  const int o = b.outputs();
  int moved = 0;
  for (long k = 0; k < 2 * 5000; ++k) {
    b.cmp_forced = rng() & 1;
    b.half();
    if (b.outputs() != o) ++moved;
  }
  report("done_hold_cmp_toggling", r.code == 100 && moved == 0 && !b.reach_fail,
         "5000 clocks of random cmp after done: " + std::to_string(moved) + " output changes");
}

// en low, then high again: a new search with the right code for a new target.
void case_en_cycle() {
  Bench b(1, false);
  b.target = N0 + 20.25;
  reset_and_rise(b);
  const SearchResult r1 = search_from_rise(b);
  b.clocks(10);
  b.target = N0 + 110.75;
  b.half();  // clock low
  b.set_en(false);
  const bool reset_at_once = b.outputs() == RESET_OUT;
  b.clocks(3);
  b.set_en(true);
  const SearchResult r2 = search_from_rise(b);
  const bool ok = r1.code == 20 && r2.code == 110 && reset_at_once && !r1.timing_errors &&
                  !r2.timing_errors && !b.reach_fail;
  report("en_cycle_new_search", ok,
         "codes " + std::to_string(r1.code) + " then " + std::to_string(r2.code) + " (right: 20, 110)");
}

// The range flag cleared by en low (design review R15): a search that ends above the range
// (rail high), then en low between edges: rail falls at once with done; the next search, to a
// target inside, ends with rail low; then one below the range sets it again.
void case_rail_en() {
  Bench b(1, false);
  b.target = N0 + 150.0;
  reset_and_rise(b);
  const SearchResult r1 = search_from_rise(b);
  const bool high_after = b.dut().rail && frozen(b, 20) && b.dut().rail;
  b.half();  // clock low
  b.set_en(false);
  const bool cleared = !b.dut().rail && b.outputs() == RESET_OUT;
  int low_while_en_low = 0;
  for (long k = 0; k < 6; ++k) {
    b.half();
    if (b.dut().rail) ++low_while_en_low;
  }
  b.target = N0 + 63.25;
  b.set_en(true);
  const SearchResult r2 = search_from_rise(b);
  b.clocks(4);
  b.half();
  b.set_en(false);
  b.target = N0 - 3.0;
  b.clocks(3);
  b.set_en(true);
  const SearchResult r3 = search_from_rise(b);
  const bool ok = r1.code == 127 && r1.rail && high_after && cleared && low_while_en_low == 0 &&
                  r2.code == 63 && !r2.rail && r3.code == 0 && r3.rail && !r1.rail_errors &&
                  !r2.rail_errors && !r3.rail_errors && !b.reach_fail;
  report("rail_cleared_by_en", ok,
         "codes/rail " + std::to_string(r1.code) + "/" + std::to_string(r1.rail) + ", en low: rail " +
             std::to_string(cleared ? 0 : 1) + ", then " + std::to_string(r2.code) + "/" +
             std::to_string(r2.rail) + ", " + std::to_string(r3.code) + "/" + std::to_string(r3.rail) +
             " (right: 127/1, rail 0, 63/0, 0/1)");
}

// --- the track mode's cases -------------------------------------------------------------------

// A calibration with the specification's model (Ref) stepped from done on: reset, en rise,
// the search with its timing checked (search_from_rise).
SearchResult calibrate(Bench& b, double target) {
  b.target = target;
  b.use_ref = true;
  reset_and_rise(b);
  return search_from_rise(b);
}

// The updates as the logic's outputs show them after done: an update runs from the edge that
// raises en_cal to the edge that drops it. Watch::edge, after each rising edge, returns 1 on an
// update's start edge and 2 on its end edge; h0 is the code at the start (the held code), moves
// the updates that ended on another code, worst the largest |end code - h0|, steps the edges
// on which the code changed by more than one LSB (a wrap at a range end would be one).
struct Watch {
  bool prev_en_cal = false;
  int prev_code = -1;
  int h0 = -1;
  long started = 0, ended = 0, moves = 0, steps = 0;
  int worst = 0;
  int edge(const Bench& b) {
    const auto& d = const_cast<Bench&>(b).dut();
    int r = 0;
    if (d.done) {
      if (prev_code >= 0 && std::abs(static_cast<int>(d.code) - prev_code) > 1) ++steps;
      if (d.en_cal && !prev_en_cal) {
        h0 = d.code;
        ++started;
        r = 1;
      } else if (!d.en_cal && prev_en_cal && h0 >= 0) {
        const int m = std::abs(static_cast<int>(d.code) - h0);
        if (m) ++moves;
        if (m > worst) worst = m;
        ++ended;
        r = 2;
      }
      prev_code = d.code;
    } else {
      prev_code = -1;
    }
    prev_en_cal = d.en_cal;
    return r;
  }
};

// Run rising edges until n more updates have ended (or max_edges); on_end(h0, code) at each end.
template <class F>
long run_updates(Bench& b, Watch& w, long n, F on_end, long max_edges = 0) {
  const long goal = w.ended + n;
  if (max_edges == 0) max_edges = (n + 2) * (TPER + UEND + 4);
  long k = 0;
  while (w.ended < goal && k < max_edges) {
    b.to_rise();
    ++k;
    if (w.edge(b) == 2) on_end(w.h0, static_cast<int>(b.dut().code));
  }
  return k;
}
long run_updates(Bench& b, Watch& w, long n) {
  return run_updates(b, w, n, [](int, int) {});
}

// Run rising edges until the specification's model stands at (stage, j) after an edge.
bool run_to(Bench& b, Watch& w, Ref::Stage stage, int j, long max_edges = 4 * (TPER + UEND)) {
  for (long k = 0; k < max_edges; ++k) {
    b.to_rise();
    w.edge(b);
    if (b.ref_on && b.ref.stage == stage && b.ref.j == j) return true;
  }
  return false;
}

std::string ref_note(const Bench& b) {
  char s[120];
  std::snprintf(s, sizeof s, "%ld off the specification, %ld gated-clock errors%s%s", b.ref_errors,
                b.gate_errors, b.first_error.empty() ? "" : "; first: ", b.first_error.c_str());
  return s;
}
bool ref_clean(const Bench& b) { return b.ref_on && b.ref_errors == 0 && b.gate_errors == 0 && !b.reach_fail; }

// A steady loop over many updates: no limit cycle. Targets a fraction f of an LSB above codes
// 0 .. 127 (f from 0.02 to 0.98, so that the dead band's edges are met too); after the search,
// track high for 300 updates. Promised: after every update the code is within one LSB of the
// search's code, and it moves at most once over the run (the dead band: a steady target settles
// on one code), every output on the specification (Ref) on every edge.
void case_track_steady() {
  const int codes[] = {0, 1, 37, 64, 100, 126, 127};
  const double fracs[] = {0.02, 0.25, 0.5, 0.75, 0.98};
  int runs = 0, bad = 0, worst_moves = 0, off_one = 0;
  long updates = 0;
  std::string first;
  for (int c : codes) {
    for (double f : fracs) {
      Bench b(1, false);
      const SearchResult r = calibrate(b, N0 + c + f);
      b.set_track(true);
      Watch w;
      int far = 0;
      run_updates(b, w, 300, [&](int, int code) {
        if (std::abs(code - r.code) > 1) ++far;
      });
      ++runs;
      updates += w.ended;
      if (w.moves > worst_moves) worst_moves = static_cast<int>(w.moves);
      if (far) ++off_one;
      const bool ok = r.code == right_code(N0 + c + f) && !r.timing_errors && w.ended == 300 &&
                      far == 0 && w.moves <= 1 && w.steps == 0 && ref_clean(b);
      if (!ok) {
        ++bad;
        if (first.empty()) first = " first bad: code " + std::to_string(c) + " + " + std::to_string(f) + ": " + ref_note(b);
      }
    }
  }
  char info[300];
  std::snprintf(info, sizeof info,
                "%d steady targets, %ld updates: %d runs with a code over 1 LSB from the search's, "
                "at most %d moves in a run (limit 1), %d runs off the specification%s",
                runs, updates, off_one, worst_moves, bad, first.c_str());
  report("track_steady_no_limit_cycle", bad == 0, info);
}

// A drifting target, moved between updates (at each update's end) by `rate` LSB, up from code
// 40 to 90 and back down to 20 (0.05 LSB from a code's edge at the nearest: the model's trials
// settle to well within that). Promised: each update moves the code by one LSB at most, and
// after each the code is within one LSB of the right code for the target then; each update
// does what the dead band asks for the target it saw (up one when I_F(h+1) is not above the
// target, down one when I_F(h) is above it, else h held: no move away from the target, none
// missed); when the target stops, the right code within 2 updates.
void case_track_drift() {
  int bad = 0;
  std::string info;
  for (double rate : {0.3, 0.9}) {
    Bench b(1, false);
    calibrate(b, N0 + 40.55);
    b.set_track(true);
    Watch w;
    int far = 0, against = 0, worst_lag = 0;
    double dir = 1.0;
    bool stop = false;
    long ramp = 0;  // updates until the target stopped
    run_updates(b, w, 10000, [&](int h0, int code) {
      const int lag = std::abs(code - right_code(b.target));
      if (lag > worst_lag) worst_lag = lag;
      if (lag > 1) ++far;
      const double x = b.target - N0;  // the target the update saw
      const int asked = x >= h0 + 1 ? std::min(h0 + 1, 127) : (x < h0 ? std::max(h0 - 1, 0) : h0);
      if (code != asked) ++against;
      if (stop) return;
      ++ramp;
      b.target += dir * rate;
      if (dir > 0 && b.target >= N0 + 90.0) dir = -1.0;
      if (dir < 0 && b.target <= N0 + 20.0) stop = true;
    }, 400 * (TPER + UEND + 4));
    // the target held: the right code within 2 updates, then held
    run_updates(b, w, 2);
    const int code_after_2 = b.dut().code;
    run_updates(b, w, 20);
    const bool ok = stop && far == 0 && against == 0 && w.worst <= 1 && w.steps == 0 &&
                    code_after_2 == right_code(b.target) && b.dut().code == right_code(b.target) &&
                    ref_clean(b);
    if (!ok) ++bad;
    char s[300];
    std::snprintf(s, sizeof s, "%s %.1f LSB/update: %ld updates of the ramp (%ld in all), largest move %d, largest lag %d LSB, "
                  "%d over 1, %d not as the dead band asks, code %d after the target stopped at %.1f "
                  "(right %d), %s", info.empty() ? "" : ";", rate, ramp, w.ended, w.worst, worst_lag,
                  far, against, code_after_2, b.target - N0, right_code(b.target), ref_note(b).c_str());
    info += s;
  }
  report("track_drift_followed", bad == 0, info);
}

// Both range ends: the target moved past code 0 (down to 5 LSB below it) and past 127 (to 8 LSB
// above), 0.5 LSB an update, then back inside. Promised: the code goes to the end and stays
// there (never outside 0..127, never a step of more than one LSB: no wrap), rail high exactly
// while the held code is 0 or 127 (Ref, every edge), and the code follows back inside.
void case_track_range_ends() {
  int bad = 0;
  std::string info;
  struct Leg { double from, to, back; int end; };
  const Leg legs[] = {{3.5, -5.0, 4.5, 0}, {123.5, 135.0, 120.5, 127}};
  for (const Leg& g : legs) {
    Bench b(1, false);
    calibrate(b, N0 + g.from);
    b.set_track(true);
    Watch w;
    const double dir = g.to < g.from ? -1.0 : 1.0;
    int rail_at_end = 0, end_updates = 0, left_end = 0;
    bool going = true;
    run_updates(b, w, 60, [&](int, int code) {
      if (!going) return;
      if ((b.target - N0 - g.to) * dir < 0) {
        b.target += dir * 0.5;
      } else {
        ++end_updates;
        if (code == g.end && b.dut().rail) ++rail_at_end;
        if (code != g.end) ++left_end;
        if (end_updates == 20) going = false;
      }
    });
    const int code_end = b.dut().code;
    const bool rail_end = b.dut().rail;
    // back inside, in one step: the code follows one LSB an update
    b.target = N0 + g.back;
    run_updates(b, w, 12);
    const bool ok = code_end == g.end && rail_end && rail_at_end == 20 && left_end == 0 &&
                    b.dut().code == right_code(b.target) && !b.dut().rail && w.steps == 0 &&
                    w.worst <= 1 && ref_clean(b);
    if (!ok) ++bad;
    char s[300];
    std::snprintf(s, sizeof s, "%s target to %.1f: code %d rail %d, held there %d of 20 updates "
                  "with rail; back to %.1f: code %d rail %d (right %d), %ld steps over 1 LSB, %s",
                  info.empty() ? "" : ";", g.to, code_end, rail_end, rail_at_end, g.back,
                  b.dut().code, b.dut().rail, right_code(b.target), w.steps, ref_note(b).c_str());
    info += s;
  }
  report("track_range_ends", bad == 0, info);
}

// en dropping mid-update (0.5 us; between two rising edges, or holding one): the outputs take
// the reset values at once, and a whole search follows on the specified sequence, with the
// right code; then the updates go on (track still high), on the specification.
void case_track_en_drop() {
  struct Pos { Ref::Stage st; int j; bool over_edge; const char* name; };
  const Pos pos[] = {{Ref::WAKE, 20, false, "wake"},   {Ref::TR1, 10, false, "trial1"},
                     {Ref::TR1, 30, true, "trial1-strobe"}, {Ref::TR2, 15, true, "trial2"},
                     {Ref::TR2, 31, false, "trial2-decision"}};
  int bad = 0;
  std::string info = "dropouts in";
  const double target = N0 + 61.25;
  for (const Pos& p : pos) {
    Bench b(1, false);
    calibrate(b, target);
    b.set_track(true);
    Watch w;
    const bool there = run_to(b, w, p.st, p.j);
    if (p.over_edge) b.half();  // clock low: the dropout holds the next rising edge
    b.set_en(false);
    const bool at_once = b.outputs() == RESET_OUT;
    b.half();
    b.set_en(true);
    const SearchResult r = search_from_rise(b);
    Watch w2;
    run_updates(b, w2, 5);
    const bool ok = there && at_once && r.code == right_code(target) && !r.timing_errors &&
                    b.dut().code == right_code(target) && w2.ended == 5 && ref_clean(b);
    if (!ok) ++bad;
    info += std::string(" ") + p.name + (p.over_edge ? "/over-edge" : "/between-edges") + ":" +
            (at_once ? "reset" : "NOT-reset") + "," + std::to_string(r.code);
  }
  report("track_en_drop_mid_update", bad == 0,
         info + " (reset at once, then the search's code; right " + std::to_string(right_code(target)) + ")");
}

// The clock stopped mid-update (held low or high), the replica node held or drifting (design
// review R11's estimate). Promised: no output changes while the clock is stopped; the update
// goes on where it stopped (the same count of running edges: Ref); held, the right code after
// it; drifting, at most one LSB off after that update and the right code after the next one
// (a gap costs at most that update).
void case_track_clock_stop() {
  struct Gap { Ref::Stage st; int j; bool high; double us; const char* name; };
  const Gap gaps[] = {{Ref::WAKE, 10, false, 20.0, "wake"},
                      {Ref::TR1, 29, true, 8.0, "trial1-ph29"},
                      {Ref::TR1, 30, false, 3.0, "trial1-strobe"},
                      {Ref::TR2, 29, false, 5.0, "trial2-ph29"},
                      {Ref::TR2, 5, true, 20.0, "trial2-ph5"}};
  int bad = 0;
  std::string info = "codes after that update/the next (right " ;
  const double target = N0 + 37.25;
  info += std::to_string(right_code(target)) + "):";
  for (const Gap& g : gaps) {
    for (bool with_drift : {false, true}) {
      Bench b(1, false);
      calibrate(b, target);
      b.drift = with_drift ? DRIFT_LSB_PER_US : 0.0;
      b.set_track(true);
      Watch w;
      const bool there = run_to(b, w, g.st, g.j);
      if (!g.high) b.half();  // stop with the clock low
      const int changes = b.stopped(g.us);
      run_updates(b, w, 1);
      const int after = b.dut().code;
      run_updates(b, w, 1);
      const int next = b.dut().code;
      const int right = right_code(target);
      bool ok = there && changes == 0 && ref_clean(b) && std::abs(after - right) <= 1 && next == right;
      if (!with_drift) ok = ok && after == right;
      if (!ok) ++bad;
      char s[120];
      std::snprintf(s, sizeof s, " %s/%s/%.0fus%s:%d/%d", g.name, g.high ? "hi" : "lo", g.us,
                    with_drift ? "/drift" : "", after, next);
      info += s;
    }
  }
  report("track_clock_stop_mid_update", bad == 0, info);
}

// track falling mid-update (between two edges), held low, then high again. Promised: the update
// ends on the third edge after the fall (the synchroniser, then the state) with the code it
// started on (a trial code taken back), half high, en_cal and strobe low; no update while track
// is low, the outputs frozen and neither gated clock running from the fourth edge on; updates
// again after track rises (the first TPER + 2 edges after), on the specification. Also a
// toggle: track low for one clock only, which ends the update too. A fall within 3 edges of a
// decision meets that decision first (Ref decides the expected outcome).
void case_track_toggle() {
  struct Pos { Ref::Stage st; int j; int low_clocks; const char* name; };
  const Pos pos[] = {{Ref::WAKE, 10, 200, "wake"},       {Ref::TR1, 5, 200, "trial1-ph5"},
                     {Ref::TR1, 28, 200, "trial1-ph28"}, {Ref::TR2, 10, 200, "trial2-ph10"},
                     {Ref::TR2, 28, 200, "trial2-ph28"}, {Ref::TR1, 5, 1, "trial1-ph5/1clk"},
                     {Ref::TR1, 30, 200, "trial1-ph30"}};
  int bad = 0;
  std::string info;
  const double target = N0 + 87.5;
  for (const Pos& p : pos) {
    Bench b(1, false);
    calibrate(b, target);
    b.set_track(true);
    Watch w;
    const bool there = run_to(b, w, p.st, p.j);
    const int h0 = w.h0;
    b.half();  // clock low
    b.set_track(false);
    int ended_at = 0;
    for (int k = 1; k <= 6; ++k) {
      b.to_rise();
      if (w.edge(b) == 2 && !ended_at) ended_at = k;
      if (k == 1 && p.low_clocks == 1) {
        b.half();
        b.set_track(true);  // back high before the second edge (a one-clock toggle)
      }
    }
    const bool by_decision = p.j >= 29;  // the decision edge comes within 3 edges
    bool ok = there && (by_decision ? ended_at >= 1 : ended_at == 3) && !b.dut().en_cal &&
              b.dut().half && !b.dut().strobe && b.dut().done;
    if (!by_decision) ok = ok && b.dut().code == h0;
    const int code_end = b.dut().code;
    long gs0 = 0, gp0 = 0;
    int moved = 0;
    bool still = true;
    if (p.low_clocks > 1) {
      gs0 = b.gs_edges;
      gp0 = b.gp_edges;
      const int o = b.outputs();
      for (int k = 0; k < p.low_clocks; ++k) {
        b.to_rise();
        w.edge(b);
        if (b.outputs() != o) ++moved;
      }
      still = moved == 0 && b.gs_edges == gs0 && b.gp_edges == gp0;
      ok = ok && still;
      b.half();
      b.set_track(true);
    }
    run_updates(b, w, 3);
    ok = ok && b.dut().code == right_code(target) && ref_clean(b);
    if (!ok) ++bad;
    char s[200];
    std::snprintf(s, sizeof s, "%s %s: ended on edge %d, code %d (started %d)%s", info.empty() ? "" : ";",
                  p.name, ended_at, code_end, h0,
                  p.low_clocks > 1 ? (still ? ", then frozen, no gated clock" : ", NOT frozen") : "");
    info += s;
  }
  report("track_toggled_mid_update", bad == 0, info + "; then updates again to " + std::to_string(right_code(target)));
}

// half low exactly during updates: over 500 updates of a drifting target, every edge after done
// compared with the specification's update windows (Ref): half low exactly on the edges after
// which an update is under way, en_cal high exactly on those, done high on all.
void case_track_half() {
  Bench b(1, false);
  calibrate(b, N0 + 30.5);
  b.set_track(true);
  Watch w;
  long edges = 0, half_low = 0, en_cal_high = 0, in_update = 0, half_bad = 0, en_cal_bad = 0, done_low = 0;
  double dir = 1.0;
  for (long k = 0; k < 500L * (UEND + 2) && w.ended < 500; ++k) {
    b.to_rise();
    if (w.edge(b) == 2) {
      b.target += dir * 0.4;
      if (b.target > N0 + 70.0) dir = -1.0;
      if (b.target < N0 + 25.0) dir = 1.0;
    }
    const auto& d = b.dut();
    const bool busy = b.ref.stage != Ref::IDLE;
    ++edges;
    if (!d.half) ++half_low;
    if (d.en_cal) ++en_cal_high;
    if (busy) ++in_update;
    if (d.half == busy) ++half_bad;
    if (d.en_cal != busy) ++en_cal_bad;
    if (!d.done) ++done_low;
  }
  char info[300];
  std::snprintf(info, sizeof info,
                "%ld edges, %ld updates (%ld moved the code): %ld edges in updates, half low on %ld, "
                "en_cal high on %ld; %ld half and %ld en_cal off the update windows, done low on %ld; %s",
                edges, w.ended, w.moves, in_update, half_low, en_cal_high, half_bad, en_cal_bad,
                done_low, ref_note(b).c_str());
  report("track_half_low_in_updates",
         w.ended == 500 && half_bad == 0 && en_cal_bad == 0 && done_low == 0 && in_update > 0 &&
             ref_clean(b),
         info);
}

// The clock gates: during the search gclk_s runs on every edge and gclk_p on none; after done
// with track low neither runs (2000 clocks); with track high gclk_p runs on every edge and
// gclk_s on exactly an update's edges (its start edge to its end edge: Ref, every edge); after
// track falls both stop within 4 edges and stay stopped (2000 clocks).
void case_gates_track() {
  Bench b(1, false);
  b.target = N0 + 52.25;
  b.use_ref = true;
  reset_and_rise(b);
  const long s0 = b.gs_edges, p0 = b.gp_edges, e0 = b.edges;
  const SearchResult r = search_from_rise(b);
  const long search_edges = b.edges - e0, search_gs = b.gs_edges - s0, search_gp = b.gp_edges - p0;
  long s1 = b.gs_edges, p1 = b.gp_edges;
  b.clocks(2000);
  const long idle_gs = b.gs_edges - s1, idle_gp = b.gp_edges - p1;
  b.half();
  b.set_track(true);
  Watch w;
  s1 = b.gs_edges;
  p1 = b.gp_edges;
  const long e1 = b.edges;
  run_updates(b, w, 50);
  const long tr_edges = b.edges - e1, tr_gs = b.gs_edges - s1, tr_gp = b.gp_edges - p1;
  // update edges: each update's start edge and every edge up to its end edge
  const long upd_edges = b.ref.update_edges + w.ended;
  b.half();
  b.set_track(false);
  b.clocks(4);
  s1 = b.gs_edges;
  p1 = b.gp_edges;
  b.clocks(2000);
  const long after_gs = b.gs_edges - s1, after_gp = b.gp_edges - p1;
  char info[400];
  std::snprintf(info, sizeof info,
                "search: gclk_s on %ld of %ld edges, gclk_p on %ld; done, track low: %ld/%ld of 2000; "
                "track high, %ld updates: gclk_p on %ld of %ld edges, gclk_s on %ld (update edges "
                "%ld); track low again: %ld/%ld of 2000; %s",
                search_gs, search_edges, search_gp, idle_gs, idle_gp, w.ended, tr_gp, tr_edges, tr_gs,
                upd_edges, after_gs, after_gp, ref_note(b).c_str());
  report("gates_track", r.code == 52 && search_gs == search_edges && search_gp == 0 &&
                            idle_gs == 0 && idle_gp == 0 && tr_gp == tr_edges && tr_gs == upd_edges &&
                            after_gs == 0 && after_gp == 0 && ref_clean(b),
         info);
}

// Random initial states, en and track high from the start (no reset). Promised: within
// BOUND_RESET edges a state on the reachable list, and on it at every edge after; then the
// updates bring any code to the right one (127 updates at most): the right code after 20000
// edges from any start, done high.
void case_track_random(int seeds) {
  int bad_reach = 0, wrong = 0, not_done = 0;
  std::mt19937 rng(24680);
  for (int s = 1; s <= seeds; ++s) {
    Bench b(5000 + s, true);
    b.target = N0 + (rng() % 128) + 0.25 + 0.5 * (rng() % 2);
    b.dut().en = 1;
    b.dut().clk = 0;
    b.track = true;
    b.set_en(true);
    b.v = b.error();
    b.reach_checks_from = BOUND_RESET;
    b.clocks(20000);
    if (b.reach_fail) ++bad_reach;
    if (!b.dut().done) ++not_done;
    else if (b.dut().code != right_code(b.target)) ++wrong;
  }
  char info[200];
  std::snprintf(info, sizeof info,
                "%d seeds, track high: %d off the reachable list after %d edges, %d not done, %d "
                "with a code other than the right one after 20000 edges",
                seeds, bad_reach, BOUND_RESET, not_done, wrong);
  report("track_random_state", bad_reach + wrong + not_done == 0, info);
}

// --- the product's period (TPER 4000) -------------------------------------------------------

// After done with track low: no gated clock runs (5000 clocks), and none of the period domain
// during the search.
void case_gates_idle() {
  Bench b(1, false);
  b.target = N0 + 77.75;
  reset_and_rise(b);
  const long p0 = b.gp_edges;
  const SearchResult r = search_from_rise(b);
  const long search_gp = b.gp_edges - p0;
  const long s1 = b.gs_edges, p1 = b.gp_edges;
  const bool still = frozen(b, 5000);
  const long gs = b.gs_edges - s1, gp = b.gp_edges - p1;
  report("gates_idle_track_low", r.code == 77 && still && gs == 0 && gp == 0 && search_gp == 0,
         "after done, track low, 5000 clocks: gclk_s on " + std::to_string(gs) + " edges, gclk_p on " +
             std::to_string(gp) + "; gclk_p during the search: " + std::to_string(search_gp));
}

// The product's period: track raised 100 clocks after done; updates start TPER + 2 edges after,
// then every TPER edges (3 updates); a steady target holds the code; every edge on the
// specification (Ref), gclk_s on the update edges only.
void case_track_period_product() {
  Bench b(1, false);
  calibrate(b, N0 + 64.75);
  b.clocks(100);
  b.half();  // clock low
  b.set_track(true);
  const long e0 = b.edges;
  std::vector<long> starts;
  Watch w;
  const long s0 = b.gs_edges;
  for (long k = 0; k < 3L * TPER + 200; ++k) {
    b.to_rise();
    if (w.edge(b) == 1) starts.push_back(b.edges - e0);
  }
  const long upd_edges = b.ref.update_edges + w.ended;
  const long gs = b.gs_edges - s0;
  bool timing = starts.size() == 3;
  for (size_t i = 0; i < starts.size(); ++i) timing = timing && starts[i] == TPER + 2 + static_cast<long>(i) * TPER;
  std::string st;
  for (long e : starts) st += " " + std::to_string(e);
  report("track_period_product",
         TPER == TPER_PRODUCT && timing && w.ended == 3 && w.moves == 0 && b.dut().code == 64 &&
             gs == upd_edges && ref_clean(b),
         "TPER " + std::to_string(TPER) + ": updates started on edges" + st + " after track rose (right: " +
             std::to_string(TPER + 2) + " " + std::to_string(2 * TPER + 2) + " " +
             std::to_string(3 * TPER + 2) + "), " + std::to_string(w.moves) + " moves, code " +
             std::to_string(b.dut().code) + "; gclk_s on " + std::to_string(gs) + " edges (update edges " +
             std::to_string(upd_edges) + "); " + ref_note(b));
}

// The period count's ripple prescaler at the product's period (the logic's header): track high
// after done for two whole periods, from an update's start edge to the one after the next.
// Promised: each stage's output makes, over a period, the transitions and spends the edges
// high that a down count from 0 to -(TPER-2) and its clear give (the bench's own count: these
// are the activities that the flow's power report, flow/corner_reports.tcl, gives the stages),
// stage k is clocked (stage k-1 rises) TPER / 2^k times a period or so; the period domain's own
// clock runs on every edge. Then track low: prun and every stage at 0 from the third edge on,
// and no stage moves for 5000 clocks; then track high again, and en low mid-count: every stage
// at 0 at once (the asynchronous reset), before any edge.
void case_prescaler_product() {
  Bench b(1, false);
  calibrate(b, N0 + 45.25);
  b.clocks(10);
  b.half();
  b.set_track(true);
  Watch w;
  auto pq = [&b]() { return static_cast<int>(b.dut().rootp->thetasf_sar__DOT__pq); };
  // to the first update's start edge
  long k = 0;
  while (w.started < 1 && k < TPER + 10) {
    b.to_rise();
    w.edge(b);
    ++k;
  }
  std::vector<long> trans(NW, 0), high(NW, 0), rises(NW, 0);
  long edges = 0, gp = 0;
  int prev = pq();
  while (w.started < 3 && edges < 3 * TPER) {
    const long gp0 = b.gp_edges;
    b.to_rise();
    w.edge(b);
    gp += b.gp_edges - gp0;
    ++edges;
    const int now = pq();
    for (int j = 0; j < NW; ++j) {
      const int a = (prev >> j) & 1, c = (now >> j) & 1;
      if (a != c) ++trans[j];
      if (!a && c) ++rises[j];
      high[j] += c;
    }
    prev = now;
    if (w.started == 3) break;  // the third start edge (its clear) closes the two periods
  }
  // the bench's own count over one period: edges 0 (the start edge) and 1 at 0, then count n
  // on edge n (n = 1 .. TPER-2: the stages at -n mod 2^NW), back to 0 on the next start edge
  std::vector<long> want_trans(NW, 0), want_high(NW, 0);
  const int mask = (1 << NW) - 1;
  std::vector<int> seq = {0, 0};
  for (int n = 1; n <= TPER - 2; ++n) seq.push_back((-n) & mask);
  for (int j = 0; j < NW; ++j) {
    int p = (seq.back() >> j) & 1;
    for (int v : seq) {
      const int c = (v >> j) & 1;
      if (c != p) ++want_trans[j];
      want_high[j] += c;
      p = c;
    }
  }
  int bad = 0;
  std::string info = "2 periods, " + std::to_string(edges) + " edges, gclk_p on " + std::to_string(gp) +
                     "; transitions a period, stage 0..: ";
  for (int j = 0; j < NW; ++j) {
    // the two periods counted from the edge after a start edge to the third start edge (its
    // clear included); a period's figures are half of theirs
    if (trans[j] != 2 * want_trans[j] || high[j] != 2 * want_high[j]) ++bad;
    info += std::to_string(trans[j] / 2) + (j + 1 < NW ? "," : "");
  }
  // the clock of stage k (the rises of stage k-1): TPER / 2^k a period, within one
  for (int j = 1; j < NW; ++j) {
    const double want = static_cast<double>(TPER) / (1 << j);
    if (std::fabs(rises[j - 1] / 2.0 - want) > 1.0) ++bad;
  }
  // track low: prun and the stages at rest from the third edge, then still
  b.half();
  b.set_track(false);
  b.clocks(3);
  const State r = b.state();
  const bool rest = !r.prun && r.pq == 0;
  int moved = 0;
  for (long i = 0; i < 5000; ++i) {
    b.to_rise();
    if (pq() != 0 || b.state().prun) ++moved;
  }
  // track high again, then en low mid-count (between edges): the stages at 0 at once
  b.half();
  b.set_track(true);
  for (long i = 0; i < 777; ++i) b.to_rise();
  const int before = pq();
  const bool spec = ref_clean(b);
  const std::string spec_note = ref_note(b);
  b.half();
  b.set_en(false);
  const bool cleared = pq() == 0 && !b.state().prun;
  const bool ok = bad == 0 && gp == edges && edges == 2 * TPER && w.started == 3 && rest && moved == 0 && before != 0 &&
                  cleared && spec;
  info += std::string("; track low: ") + (rest ? "at rest" : "NOT at rest") + ", " + std::to_string(moved) +
          " edges moved of 5000; en low mid-count (stages " + std::to_string(before) + "): " +
          (cleared ? "cleared at once" : "NOT cleared") + "; " + spec_note;
  report("prescaler_product", ok, info);
}

}  // namespace

int main(int argc, char** argv) {
  const std::string mode = argc > 1 ? argv[1] : "";
  if (mode == "product") {
    // the search's cases, track low, and the product's period
    const int seeds_high = 2000, seeds_low = 300;
    std::printf("loop model: N0 %.0f, tau %.2f us, drift %.1f LSB/us while clk is stopped; TPER %d\n",
                N0, TAU_US, DRIFT_LSB_PER_US, TPER);
    case_targets();
    case_range_ends();
    case_random_en_high(seeds_high);
    case_random_en_low(seeds_low);
    case_en_dropout();
    case_clock_stop();
    case_done_hold();
    case_en_cycle();
    case_rail_en();
    case_gates_idle();
    case_track_period_product();
    case_prescaler_product();
  } else if (mode == "track") {
    std::printf("track mode: TPER %d (the track build), the same loop model\n", TPER);
    case_track_steady();
    case_track_drift();
    case_track_range_ends();
    case_track_en_drop();
    case_track_clock_stop();
    case_track_toggle();
    case_track_half();
    case_gates_track();
    case_track_random(300);
  } else {
    std::printf("usage: tb_loop product|track\n");
    return 2;
  }
  std::printf("failed cases = %d\n", g_failures);
  return 0;
}

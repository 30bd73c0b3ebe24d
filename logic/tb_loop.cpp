// tb_loop: the search logic (rtl/thetasf_sar.sv, Verilator) closed around a model of the loop,
// self-checking. Built and run by logic/run.sh; prints one line a case and `failures = N`.
//
// The model of the loop, in units of one DAC LSB (I_u):
//   I_F(code, done) = N0 + code + done/2, N0 = 56          (cs_dac7, the architecture's DAC)
//   error e = I_F(code, done) - I_target                     (> 0: gm too high)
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
// randReset(2)) with fixed seeds, one model a seed.
#include <verilated.h>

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
};

// The states that the search reaches from reset (the bench's own statement of the sequence).
bool reachable(const State& s) {
  if (!s.en_sync) return s.t == 0 && s.code == 64 && !s.done && !s.en_cal && !s.strobe;
  if (!s.en_meta) return false;
  if (s.t == 0) return s.code == 64 && !s.done && !s.en_cal && !s.strobe;
  if (s.t < TEND) {
    const int m = s.t - W0;
    const int b = m < 0 ? 6 : 6 - m / TBIT;  // bit under trial
    const bool st = m >= 0 && m % TBIT == TSTROBE;
    return !s.done && s.en_cal && s.strobe == st && ((s.code >> b) & 1) &&
           (s.code & ((1 << b) - 1)) == 0;
  }
  if (s.t == TEND) return s.done && !s.en_cal && !s.strobe;
  return false;
}

bool is_reset_state(const State& s) {
  return !s.en_meta && !s.en_sync && s.t == 0 && s.code == 64 && !s.done && !s.en_cal &&
         !s.strobe;
}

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
    dut_->cmp = 0;
  }
  ~Bench() { dut_->final(); }

  Vthetasf_sar& dut() { return *dut_; }
  State state() const {
    const auto* r = dut_->rootp;
    return {r->thetasf_sar__DOT__en_meta, r->thetasf_sar__DOT__en_sync,
            r->thetasf_sar__DOT__t,       dut_->code,
            dut_->done,                   dut_->en_cal,
            dut_->strobe};
  }
  int outputs() const {
    return (dut_->code << 4) | (dut_->done << 3) | (dut_->en_cal << 2) | (dut_->strobe << 1) |
           dut_->rail;
  }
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

  double error() const {
    return N0 + dut_->code + 0.5 * dut_->done - target;
  }

  // Set en (between clock edges): the asynchronous reset acts at once.
  void set_en(bool en) {
    dut_->en = en;
    eval();
  }

  // Half a clock period (0.5 us) with the clock running: the clock toggles, then the node
  // relaxes for the half period.
  void half() {
    dut_->clk = !dut_->clk;
    eval();
    if (dut_->clk) {
      ++edges;
      if (edges >= reach_checks_from && !reachable(state())) reach_fail = true;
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
  void eval() {
    dut_->cmp = drive_cmp ? cmp_forced : cmp;
    dut_->eval();
    ctx_->timeInc(1);
    if (dut_->strobe && !prev_strobe) cmp = v > 0.0;  // the comparator decides on the strobe's rise
    prev_strobe = dut_->strobe;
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

// Random initial states of every flop, en high from the start (no reset).
// Promised: within BOUND_RESET edges the state is one that the search reaches from reset, and
// stays so; done rises within BOUND_DONE edges and the outputs then stay frozen; a start off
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
    if (b.outputs() != (64 << 4)) ++bad;  // code 64, done, en_cal, strobe, rail low at once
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
  const bool reset_at_once = b.outputs() == (64 << 4);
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
  const bool cleared = !b.dut().rail && b.outputs() == (64 << 4);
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

}  // namespace

int main(int argc, char** argv) {
  (void)argc;
  (void)argv;
  const int seeds_high = 2000, seeds_low = 300;
  std::printf("loop model: N0 %.0f, tau %.2f us, drift %.1f LSB/us while clk is stopped\n", N0,
              TAU_US, DRIFT_LSB_PER_US);
  case_targets();
  case_range_ends();
  case_random_en_high(seeds_high);
  case_random_en_low(seeds_low);
  case_en_dropout();
  case_clock_stop();
  case_done_hold();
  case_en_cycle();
  case_rail_en();
  std::printf("failures = %d\n", g_failures);
  return 0;
}

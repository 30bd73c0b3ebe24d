# thetasf

A self-calibrating, fully differential 2nd-order Butterworth anti-alias low-pass at 100 kHz for
a sensor-interface chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), drawing 2.25 uA from 1.2 V
after calibration (tt, `cal`, drawn core extracted, the CI run below; 1.14..1.32 V, 0..70 C). At
every enable it trims its own cut-off against the chip's 1 MHz clock: a successive-approximation
search (SystemVerilog) sets the follower bias current through a 7-bit DAC until a replica's gm
meets a switched-capacitor resistor.

Status: every row of the specification has a figure, and every locked row is met. The whole
circuit calibrates at every corner on transistors with the search logic acting; its core
(sf_biquad and sf_replica) is drawn, DRC and LVS clean, and simulated extracted in every row;
the other blocks are schematics. The margins of the review of the third landing (R14..R18) are
built: the follower's gate feedthrough is neutralised (stopband at least 42.4 dB from 1 to
100 MHz at every corner), the DAC's range leaves at least 3 sigma of mismatch to both ends at
every corner and crossing, with a range flag `rail`, the skew crossings calibrate, and `make
demo` builds what it needs in a fresh clone. The Verilog-A model agrees with the transistors
within 1.3 %; the search logic passes its self-checking bench and the Icarus reset test, and
routes through the stock OpenROAD flow with positive slack; all six planted faults are caught.
The track mode (issue 13, design review R20) is built: with `track` high after done the logic
updates the code every 4 ms by one LSB at most, with a dead band of one LSB, on the shared DAC;
the `track` bench follows a -2.5 % bias step to a fresh search's code, and the model holds the
cut-off within 0.52 % of 100 kHz over 0..70 C; two clock gates stop the logic's clock after done
with track low, and with track high a ripple prescaler counts the period (four flops clocked on
every edge).
The comparator's offset is judged at the level the replica gives its inputs, at every corner
(design review R26): its current-limiting tail keeps the cut-off's shift from it at
0.29..0.34 % sigma, where the wide switch before it reached 3.4 % at fast.
`signoff run` gives SIGNOFF PASS for `signoff/thetasf.toml` and SIGNOFF OPEN for
`signoff/thetasf_core.toml`, whose open rows signoff holds open while blocks in their benches
are undrawn (core_replica_startup and core_filter_startup, both met) or are
not built yet (the lock's rows of the drawn comparator, DAC and SC resistor; drawing those blocks
and then the macro is the work after the specification). The project's own open items (mismatch
sigma against the 1.5 % aimed at until `make mc` is rerun, G's spread over corners, the flow's
density items, the logic's current with track high, a near-threshold decision against sc_ref's
switch events, the track bench at slow and fast) are in `signoff/pending`. The whole check
(`.ci/run`) took 21 min 55 s on 8 cores and 135.4 CPU-minutes in the CI run below. The datasheet
is `docs/datasheet.md`.

## Block diagram

```
  ibias --> [bias] --ibias-> [cs_dac7] --nbias = I_F(code)--+-------------+--------------+
  en ----->    |                 ^                          |             |              |
               | vref (rppd)     | code, half               v             v              v
               |                 |                    [sf_biquad]     [sc_ref] <-- clk  [sf_replica]
               |                 |        inp, inn --> Ca, Cb --> outp, outn | vx     ^   | vr1, vrk
               +-----------------|-------------------------------------------+--------+   v
                                 |                                                    [strongarm]
  clk, en, track -------> [thetasf_sar] <------------------- cmp ----------------------+    ^
  (SystemVerilog, d_cosim)       +--> strobe --------------------------------------------+
                                 +--> en_cal: powers sf_replica, sc_ref, strongarm during calibration and updates
                                 +--> half: the DAC's half-LSB cell (after done, off during an update)
                                 +--> done, rail: calibrated; the held code at 0 or 127 (to the chip)
```

| file | block |
|---|---|
| `ip/sf_biquad.spice` | the filter: per side a PMOS source follower (own n-well tied to its source) in a flipped-voltage-follower loop closed by an NMOS device; Ca from A to the output, Cb at the outputs (mostly differential); per side a neutraliser (3 of the follower's 4 fingers, gate on the other input, on this side's output) against the follower's gate feedthrough |
| `ip/cs_dac7.spice` | 7-bit current-steering DAC of PMOS unit sources: I_F = I_u (56 + code + half/2); a header switch opens the array and holds its reference at vss while en is low |
| `ip/bias.spice` | ibias diode (the pin itself is the reference that cs_dac7 mirrors), vref (a copy of ibias through rppd, while calibrating), power-down |
| `ip/sf_replica.spice` | 1-unit and 64-unit replicas of the filter's follower, gates on the SC resistor's terminals |
| `ip/sc_ref.spice` | switched-capacitor resistor R_sc = 1/(f_clk C_sc) carrying a copy of I_F, non-overlap generator; C_sc is its own subcircuit `sc_ref_csc` |
| `ip/strongarm.spice` | PMOS-input StrongARM comparator with a current-limiting tail (its offset hardly depends on the input level) and SR latch |
| `ip/thetasf.spice` | the top: instances only, with the kit's sg13g2_buf_1 at the logic boundary |
| `layout/thetasf_core.py` | the drawn core: sf_biquad and sf_replica, one klayout.db script placing the kit's PCells |
| `rtl/thetasf_sar.sv` | the search: en as asynchronous reset, two-flop synchroniser, 48-clock wait (start code loaded), 7 bits of 32 clocks, strobe, en_cal, done, half, the range flag `rail`; the track mode (an update every TPER = 4000 clocks with track high: trials at code + 1 and code, a dead band of one LSB; the period counted by a ripple prescaler); two clock gates (the kit's sg13g2_lgcp_1); every state that reset can't reach goes back to reset on the next edge |
| `rtl/sg13g2_lgcp_1.sv` | a behavioural model of the kit's clock-gate cell, for Verilator, Icarus and the co-simulation only (the flow maps the kit's cell) |
| `model/thetasf_biquad.va` | the Verilog-A model of sf_biquad with cs_dac7's law (OpenVAF) |
| `logic/` | the logic's bench: a Verilator bench around a model of the loop (`tb_loop.cpp`), the Icarus reset test (`tb_reset.sv`), its driver (`run.sh`) |
| `flow/` | the search logic through the stock OpenROAD flow (ihp-sg13g2, sg13g2_stdcell): `run.sh`, `config.mk`, the SDC, the report reader `figures.py` |

## Results

All figures in this table come from one clean-clone run of `.ci/run` (an empty HOME, the lock
beside it, `env -i` with PATH alone) on commit d17b339, which ran `signoff run` whole on
`signoff/thetasf_core.toml` and `signoff/thetasf.toml`: SIGNOFF OPEN for thetasf_core (its
failing items in `signoff/pending`) and SIGNOFF PASS for thetasf (36 of 36 spec items; faults 4
of 4), 189 pytest cases passed, exit 0; 21 min 55 s on 8 cores with nothing else running,
135.4 CPU-minutes (user) and 1.2 (system). Against the CI run on 0c8ec53, the comparator's
current-limiting tail and C_sc's re-centring (design review R26) moved the calibration: codes
41 / 65 / 28 at tt / slow / fast (were 41 / 63 / 31), cut-offs 100.13 / 102.81 / 97.01 kHz
(100.13 / 101.27 / 100.24), the 8 mismatch samples 97.17..100.27 kHz, sigma 1.00 %
(97.87..101.20, 1.14 %); at slow and fast THD -46.1 / -48.3 dB (-45.7 / -49.1) and noise 79.6 /
106.3 uVrms (81.3 / 101.6); the replica's start-up at fast 15 us (14); the track bench's spur
-139.8 dBc (-139.9) and added current 0.106 uA (0.109); the offset rows take the comparator's
inputs at the replica's level; every other figure is the same. The clean-clone CI run on
9dfa463 (the mended circuit, before the offset bench's ramp, en_low's latch start and the
lock's two new files) took 17 min 8 s and 104.5 CPU-minutes and exited 2: the lock check
failed on those files, one offset sample stopped ngspice, and en_low read 37 uA at tt (failure
notes, the comparator's level, 4 and 6); its other figures are those of this table. Netlists: sf_biquad and
sf_replica **extracted** (capacitance only, fingers merged, `make pex`), the other blocks
schematic; kit models, junction areas, the search logic acting in every `cal` run. Corners of
the locked limits: tt (1.2 V, 27 C, 100 nA), slow (ss, 1.14 V, 0 C, wcs passives, 80 nA) and fast
(ff, 1.32 V, 70 C, bcs passives, 120 nA). The cut-off, the calibration time and the code are
taken *after calibration*; the step, start-up and stopband benches run with the code tied
(*before calibration*: codes 0 and 127, 64, and the code nearest 100 kHz). Noise is a `.noise`
estimate (ngspice has no periodic noise analysis), referred to the differential input. Rows
marked (project) are the project's own, with the limit that the README sets; (stretch) rows
are printed, with an aim or none.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| fc_cal_typ, fc_cal: -3 dB cut-off after calibration | 94..106 kHz | 100.13 | 102.81 | 97.01 | `cal` (whole circuit, logic acting) |
| fc_cal_mismatch: the same, 8 fixed-seed mismatch samples at tt | 90..110 kHz | 97.17..100.27 (sigma 1.00 %) | | | `cal` |
| calibrated code | | 41 | 65 | 28 | `cal`, `filter` |
| cal_time: en rise to done rise | <= 300 us | 273.5 | 273.5 | 273.5 | `cal` |
| supply_current: vdd current after calibration, ibias excluded | <= 4 uA at tt | 2.25 | (2.14) | (2.53) | `cal` |
| dc_gain, at the calibrated code | -1..0 dB | -0.0096 | -0.0104 | -0.0093 | `filter` (two passes) |
| thd, 200 mVpp differential, 20 kHz | <= -40 dB | -46.8 | -46.1 | -48.3 | `filter` |
| noise, input-referred, 100 Hz..200 kHz | <= 150 uVrms | 91.4 | 79.6 | 106.3 | `filter` (.noise estimate) |
| step_overshoot, worst of codes 0 and 127 | <= 10 % | 5.71 | 5.28 | 5.63 | `step` |
| step_settle to 1 %, worst of codes 0 and 127 | <= 50 us | 18.0 | 21.3 | 16.2 | `step` |
| replica_startup, from 0 V | <= 40 us | 24 | 30 | 15 | `startup` |
| filter_startup, from 0 V | <= 100 us | 7 | 11 | 5 | `startup` |
| offset_sigma: cut-off shift from comparator offset, sigma of 20 samples, the inputs at the replica's level | <= 2 % | 0.29 | | | `offset` |
| offset_sigma_corners (project, R26): the same at every corner | <= 2 % | 0.29 | 0.29 | 0.34 | `offset` |
| cmp_offset_sigma (project): StrongARM offset at the replica's level, sigma of 20 samples | <= 1.2 mV | 0.39 | | | `offset` |
| icm_window_low/high/sink (project), worst of 1.14 and 1.32 V | >= 50 mV | 179.5 / 244.2 / 204.3 | 175.2 / 184.1 / 298.5 | 171.9 / 318.9 / 89.3 | `biquad_window` |
| replica_sign_change (project, R1) | = 1 | 1 | 1 | 1 | `replica` |
| stopband (project, R14): worst attenuation 1..30 MHz, code nearest 100 kHz | >= 40 dB | 43.13 | 42.37 | 43.69 | `stopband` (whole circuit, code tied) |
| stopband_100meg (stretch): the same, 1..100 MHz | aim >= 40 dB | 43.13 | 42.37 | 43.69 | `stopband` |
| dac_span_low, dac_span_high (project, R15): I_F at code 0 and 127 over code 48 | <= 0.60, >= 1.70 | 0.5486 / 1.7346 | 0.5474 / 1.7372 | 0.5487 / 1.7332 | `dac` |
| range_flag (project, R15): `rail` after the search | = 0 | 0 | 0 | 0 | `cal` |
| track_code_err (project, R20): the code after tracking a -2.5 % bias step against a fresh search's | <= 1 LSB | 0 (43 and 43) | | | `track` (whole circuit, logic acting) |
| track_fc_err (project, R20): the cut-off after tracking against 100 kHz | <= 1.5 % | 0.120 (99.88 kHz) | | | `track` (.ac at the tracked code) |
| track_disturb (project, R20): largest differential output excursion over the updates, steady input | <= 100 uV | 50.1 | | | `track` |
| track_spur (project, R20): the 1 MHz component at the output while sc_ref runs, against 200 mVpp | <= -60 dBc | -139.8 | | | `track` |
| track_supply (project, R20): the added average vdd current, an update every 4 ms | <= 0.2 uA | 0.106 | | | `track` |
| track_drift (project, R20): the model's cut-off 0..70 C and back with tracking, after a calibration at 0, 27 or 70 C | <= 1.5 % | 0.515 | | | `model` (model) |
| core_dc_gain (`thetasf_core`): the drawn biquad alone, worst half | -1..0 dB | -0.0096 | -0.0104 | -0.0093 | `core_dc` |
| core_replica_startup, core_filter_startup (`thetasf_core`) | <= 40 us, <= 100 us | 24 / 7 | 30 / 11 | 15 / 5 | `startup`; held open by signoff while the bench's other blocks are undrawn (`signoff/pending`) |
| model_agreement: model against transistor cut-off, worst of codes 0, 48, 64, 127 | <= 3 % | 0.96 | 1.25 | 0.77 | `model` (model; its transistor runs with the drawn sf_biquad extracted) |
| drift_0_70C (stretch): cut-off change 0..70 C, code frozen at 27 C's (41) | <= 15 % | 12.6 | | | `model` (model) |
| drift_cal0, drift_cal70 (stretch, R18): the same against a calibration at 0 C (code 31) and at 70 C (code 55) | none | 20.6 (at 70 C) / 25.4 (at 0 C) | | | `model` (model) |
| en_low_current (stretch, R18): vdd current with en low | none | 12.6 nA | 2.0 nA | 164 nA | `en_low` |
| en_low_zout (stretch, R18): outp's impedance at 1 Hz with en low | none | 15.8 MOhm | 606.5 MOhm | 4.2 MOhm | `en_low` |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | | | `logic` (Verilator, no corners) |
| logic_reset: unknown outputs with en low and the clock stopped | 0 | 0 | | | `logic` (Icarus, no corners) |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, >= 0 ns, >= 0 ns, >= 5 % | 0, 497.03 ns, 0.119 ns, 5 % | | | `flow` (stock OpenROAD flow, its slow and fast Liberty corners; 505 cells, 6760 um^2) |
| logic_idle_current (stretch, R18): the logic's vdd current after done, track low, clk at 1 MHz | none | 448.9 nA (the flow's slow corner; 311 nA at its fast; the clock gates closed) | | | `flow` (routed netlist, the flow's power report) |
| logic_track_current (stretch): the same with track high (an estimate: toggle rates and an update's duty set by hand) | none | 894.4 nA (the slow corner; 861 nA at its fast) | | | `flow` |

Supply current is the row's figure at tt only; slow and fast are printed for reference. The
input common mode is 0.40 V at every corner (window 0.23..0.58 V with 50 mV kept at both ends);
the output common mode is self-biased at V_ICM + V_SG, 0.685 V at tt (`core_dc`, extracted).
The planted faults of `thetasf` are caught (faults: 4 of 4, each a patch applied to a copy by
signoff): an update without the dead band (one trial at the held code, up or down on its
decision) fails `spec:logic_bench` (10 failed checks: up to 300 moves in a steady run, design
run on a patched copy); the follower's n-wells tied to its drain (node A) in schematic and layout fails
`spec:model_agreement` (10.4..11.3 %, design run on a patched copy); the search strobing at the
start of each bit, before the replica has settled, fails `spec:logic_bench` (9 failed checks);
the neutralisers' gates on their own side's input (design review R14's slip) in schematic and
layout fails `spec:stopband` (25.7..27.2 dB). The follower's length halved, the fault that the
plan suggested, was tried first and not caught: the model, fed by the netlist's own devices,
follows it (docs/failures.md). The planted faults of `thetasf_core` are caught (faults: 2 of 2):
one Ca unit left unconnected in the layout script fails `lvs`; M1p's n-well tied to vdd in
schematic and layout fails `spec:core_dc_gain` (-1.30 dB on that half at slow, design run). The
kit's KLayout LVS deck (`make lvs-klayout`, in the same CI run): PASS for both cells.

## The drawn core

`layout/thetasf_core.py` places the kit's PCells one at a time and wires them with straight
metal; its header says which gradient each arrangement cancels. In the CI run: DRC no violation
(the kit's KLayout deck), LVS match (sf_biquad 279 devices and 7 ports, sf_replica 108 devices
and 8 ports), extraction capacitance only (wiring 1378 fF and 1192 fF).

| cell | area | picture |
|---|---|---|
| sf_biquad | 65331 um^2 | ![sf_biquad](docs/sf_biquad.png) |
| sf_replica | 29068 um^2 | ![sf_replica](docs/sf_replica.png) |

- sf_biquad: one 29 x 11 cap_cmim array (238 active units and a ring of dummies): Ca_p, Ca_n
  and Cd each centred on the array, so a linear gradient moves both sides alike and Ca/Cb not at
  all (three positions became shorted dummies when Cb was re-centred for the neutralisers: Cd's
  centroid now 2.2 um from Ca's); the follower row reads MNn | M1p | M1n | M1p | MNp, the
  neutralisers (design review R14) mirrored about the centre, each in its own n-well, so that
  the followers' pair and the neutralisers' pair share one centroid and the feedthrough's
  cancellation holds under a linear gradient; the top sources centred on their reference.
- sf_replica: the 64-unit follower on an 8 x 8 grid of the filter's own unit, the 1-unit at its
  centroid in its own well; the vr1 and vrk capacitors in one 6 x 5 array, both patterns
  centred. Extraction lowered the biquad's cut-off at a fixed I_F by 2.3 % (MIM bottom plates
  on the outputs); C_sc was re-centred (13 units), again after the neutralisers (12 units and
  a 10u x 6.9u trim) and again for the comparator's current-limiting tail (a 10u x 11.2u trim;
  `docs/failures.md`).

## The model (`make model`, bench `model`)

`model/thetasf_biquad.va` is sf_biquad's half circuit, with cs_dac7's law and gm = I/(n U_T)
times the moderate-inversion factor 2/(1 + sqrt(1 + 4 I/I_spec)); its header lists the terms
beyond the cell header's H(s) (CA0, gA, Cgs1, Cgd1, and Cn, the neutraliser's gate capacitance
from the other side's input to the output, design review R14), each taken from a block run. The `model`
bench (`benches/model.py`, a command bench of `sf_biquad`, `cs_dac7`, `bias`) runs at its corner
the DAC (I_F at each code; I_u and N0), the biquad's operating point and its devices there (k1,
k2, n and I_spec of the follower and of the feedback stack, Cgs1, Cgd1, gA), reads Ca, Cb and CA0
from the netlist (extracted where drawn) with the cap_cmim unit of the corner, and compares the
model's -3 dB point with the transistor biquad's at codes 0, 48, 64 and 127 (done high). In the
CI run: 0.96 % (tt), 1.25 % (slow), 0.77 % (fast), the worst at code 0 or 127, where I1/I_F and
I2/I_F, held at code 64's values, move most. At tt it then freezes the model's code for
100 kHz at 27 C (41) and takes the block runs again at 0..70 C: 110.48 kHz at 0 C, 87.92 kHz at
70 C, drift 12.6 %; and likewise for a calibration at 0 C (code 31: -20.6 % at 70 C) and at 70 C
(code 55: +25.4 % at 0 C; design review R18, the datasheet's drift table). The model's parameters per corner are in the datasheet. Four attempts to
reach the row are in docs/failures.md (the header's equation alone missed by 9 %).

## The search logic (`make logic-bench`, `make flow`; benches `logic`, `flow`)

- R10 repairs in `rtl/thetasf_sar.sv`: the start code is loaded through the wait, and every
  state off the list of states reachable from reset (the RTL's header) goes back to the reset
  state on the next clock edge: from any state, the reset state within 2 edges and done within
  276. Behaviour from reset was unchanged by them (`cal` at tt gave code 52, 99.27 kHz, before
  and after, on 74f3d76's circuit).
- `logic` (`logic/run.sh`, built from source in the run's folder, no corners): a Verilator bench
  around a model of the loop (the comparator as sign(I_F(code) - I_target), the replica node a
  first-order lag with tau = 3.31 us from the `replica` bench at slow, settle_us 16 after a
  14.7 LSB step: design run on 3a29233's circuit, sf_replica extracted), and the Icarus reset test. In the CI run all cases pass (failures 0): every
  target code 0..127 at +0.25 and +0.75 LSB (256 searches, largest error 0.25 LSB; `rail` set
  in the 4 whose code is 0 or 127 and in no other), the range ends (targets below code 0 and
  above code 127: codes 0 and 127, `rail` high with done), 2000 random initial states with en
  high (reset state within 2 edges, done within 276, the right code from every state off the
  reachable list) and 300 with en low, en dropouts mid-bit, the clock stopped mid-search (no
  output change while stopped, the same count of running edges, the decided bits kept), done
  held with cmp toggling for 5000 clocks, en cycled, `rail` cleared at once by en low (design
  review R15). The reset test (en low, clock stopped) finds no X or Z output (unknown_outputs 0).
- The track mode's cases and the clock gates' (section Track mode): the bench builds the logic
  twice, the product (TPER 4000) and a build with TPER 16, and prints the sum of their failed
  cases once; every case above runs with track low and is unchanged (the random-state case
  takes the code as frozen from edge 3 on, since a random start may lie in an update).
- `flow` (`flow/run.sh`): `rtl/thetasf_sar.sv` through the stock flow in `$FLOW_HOME`
  (ihp-sg13g2, read by yosys's read_slang), at the flow's slow (1.08 V, 125 C) and fast (1.32 V,
  -40 C) Liberty corners, 5 % derate (early 0.95, late 1.05, read back from the final SDC),
  routed, in the CI run: 505 cells, 6760 um^2 of cells, no routing, antenna,
  slew/capacitance/fanout or KLayout DRC violation, setup slack 497.03 ns (the I/O budget of
  half a period each dominates), hold slack 0.119 ns. The two clock gates are the kit's
  sg13g2_lgcp_1 (the platform lists it as dont_use; `flow/run.sh` fails unless both instances
  are that cell in the final netlist and no latch cell is left). The KLayout DRC's 15 density
  and coverage items on the unfilled die are printed and not counted (`signoff/pending`,
  flow_density). The flow's power report after done with clk at 1 MHz (design review R18):
  with track low, every register static at its value after done (the gates then closed:
  propagated from the registers, not set by hand), 448.9 nA (row `logic_idle_current`, the
  larger corner; 1.34..1.59 uA before the gates); with track high, an estimate (the prescaler
  stages' toggle rates over one period and an update's duty of 113 in 4000 clocks set by hand),
  894.4 nA (row `logic_track_current`; 1562 nA with the 12-bit synchronous counter that the
  prescaler replaced). The period count is a ripple prescaler: track's synchroniser, its run
  flop prun and its first stage are clocked by the period domain's gate on every edge, each
  later stage by the rise of the one before (the SDC defines a generated clock at each stage's
  clock pin; the removal check of the stages' reset is waived, since no stage is clocked on the
  edge that releases it; CTS builds trees for clk and gclk_s alone, `flow/config.mk`). The
  first report of the gated logic gave every register a duty of
  0.5, which opened both gates (3677 nA); `flow/corner_reports.tcl` now sets each register to
  its state after done, with the complement where yosys built a set register from a reset-only
  flop with inverted data (code[6]).

## Clock gap mid-search (design review R11, `make clock-gap-run`, outside CI)

`cal` at slow with the clock held low for 5 clocks, 15 clocks before the strobe of the bit under
trial (commit 8dccc05's bench with the logic before the R10 repairs, whose behaviour from reset
is the same; drawn core extracted). Without a gap: code 83, 101.10 kHz (the CI run on 74f3d76,
the same circuit). Not rerun on the present circuit (neutralisers, N0 = 56): the cost of a gap
is set by the logic's search, which the track mode left unchanged (track low: the same
sequence, the `logic` bench's cases), and by the trial's distance from the answer.

| gap in | trial against the answer (83) | code | fc after calibration |
|---|---|---|---|
| bit 6, from 70 us | 64: 19 LSB below | 83 | 101.12 kHz |
| bit 2, from 197 us | 84: 1 LSB above | 83 | 101.12 kHz |
| bit 1, from 229 us | 82: 1 LSB below | 81 | 99.90 kHz |

The replica node drifts towards "gm too high" while the SC resistor stops, so a bit whose trial
lies a little below the answer can be cleared wrongly. No missing-clock detector was built; the
datasheet requires clk to run while calibrating and states this cost.

## Crossings (`make crossings`, outside CI)

`make crossings XJ=8` on commit 9dfa463 (the circuit of the CI run, its offset bench still a
bisection; drawn core extracted, the other blocks schematic; 25 min on 8 cores, 103 CPU-minutes),
`crossings/thetasf_crossings.toml`: `cal` at each crossing of the specification's ranges with
ibias at both of its ends, at the DAC range's two ends (design review R5), and at the skew
crossings (design review R16: sf and fs MOS at the hot, 80 nA, wcs end and the cold, 120 nA,
bcs end, at both supply ends); the table and margins by `crossings/table.py`. The margins
(design review R15) are in sigmas of the code: the DAC's and bias's mismatch against what the
loop asks for (`mirrors`, 20 fixed-seed samples at each crossing and its code,
`crossings/mirrors_at_codes.py`) and the comparator's (`offset`, 0.289 % at tt, the inputs at
the replica's level; the ramp of the CI run reads 0.287 %) in quadrature, 1.27..1.76 % of I_F,
1.10..2.15 codes.

| crossing | ibias | fc after calibration | code | supply | margin to code 0 | margin to code 127 |
|---|---|---|---|---|---|---|
| ss / 0 C / 1.32 V, wcs passives (ss_hv) | 80 nA | 99.59 kHz | 60 | 2.11 uA | 30.0 sigma | 33.5 sigma |
| ss / 0 C / 1.32 V, wcs passives (ss_hv) | 120 nA | 99.27 kHz | 21 | 2.35 uA | 16.8 sigma | 84.9 sigma |
| ff / 70 C / 1.14 V, bcs passives (ff_lv) | 80 nA | 99.31 kHz | 74 | 2.27 uA | 41.0 sigma | 29.4 sigma |
| ff / 70 C / 1.14 V, bcs passives (ff_lv) | 120 nA | 99.52 kHz | 31 | 2.51 uA | 27.1 sigma | 83.8 sigma |
| ss / 0 C / 1.14 V, bcs passives (ss_bcs) | 80 nA | 102.84 kHz | 42 | 1.84 uA | 23.6 sigma | 47.8 sigma |
| ss / 0 C / 1.14 V, bcs passives (ss_bcs) | 120 nA | 102.43 kHz | 9 | 2.08 uA | 8.2 sigma | 107.7 sigma |
| ff / 70 C / 1.32 V, wcs passives (ff_wcs) | 80 nA | 97.25 kHz | 99 | 2.66 uA | 46.5 sigma | 13.2 sigma |
| ff / 70 C / 1.32 V, wcs passives (ff_wcs) | 120 nA | 96.73 kHz | 47 | 2.89 uA | 34.7 sigma | 59.1 sigma |
| tt / 70 C / 1.2 V, wcs (dac_hi, R5) | 80 nA | 100.13 kHz | 99 | 2.58 uA | 47.4 sigma | 13.4 sigma |
| tt / 0 C / 1.2 V, bcs (dac_lo, R5) | 120 nA | 99.68 kHz | 9 | 2.06 uA | 8.1 sigma | 105.8 sigma |
| sf / 70 C / 1.14 V, wcs (sf_hot_lv, R16) | 80 nA | 101.94 kHz | 104 | 2.61 uA | 48.3 sigma | 10.7 sigma |
| sf / 70 C / 1.32 V, wcs (sf_hot_hv) | 80 nA | 99.60 kHz | 99 | 2.58 uA | 47.1 sigma | 13.3 sigma |
| fs / 70 C / 1.14 V, wcs (fs_hot_lv) | 80 nA | 100.28 kHz | 99 | 2.59 uA | 47.5 sigma | 13.4 sigma |
| fs / 70 C / 1.32 V, wcs (fs_hot_hv) | 80 nA | 97.87 kHz | 94 | 2.58 uA | 47.6 sigma | 16.7 sigma |
| sf / 0 C / 1.14 V, bcs (sf_cold_lv) | 120 nA | 101.07 kHz | 11 | 2.06 uA | 9.5 sigma | 100.1 sigma |
| sf / 0 C / 1.32 V, bcs (sf_cold_hv) | 120 nA | 98.95 kHz | 9 | 2.06 uA | 8.1 sigma | 105.6 sigma |
| fs / 0 C / 1.14 V, bcs (fs_cold_lv) | 120 nA | 100.02 kHz | 9 | 2.07 uA | 8.1 sigma | 106.4 sigma |
| fs / 0 C / 1.32 V, bcs (fs_cold_hv, R16) | 120 nA | 96.38 kHz | 6 | 2.05 uA | 5.5 sigma | 110.3 sigma |

Every one of the 18 `cal` runs simulated and calibrated within 94..106 kHz (96.38..102.84 kHz)
in 273.5 us, the range flag 0 at each; the codes run from 6 to 104, each at least 5.5 sigma
from code 0 (fs_cold_hv) and 10.7 sigma from code 127 (sf_hot_lv): at least 3 everywhere (no
margin miss). The spread is wider than before the comparator's current-limiting tail
(97.79..102.43 kHz on 2839f84): the wide switch's kick on the replica's outputs had offset part
of G's spread over the corners (docs/failures.md, the comparator's level; pending r3_g_spread).
In the same run the block benches at the four locked-corner crossings and at the DAC range's
ends met every project row: DAC span 0.5465..0.5502 / 1.730..1.740, window margins >= 89.3 mV,
one sign change of the replica's error at each, G at balance 3.640..3.781; at the skew
crossings `dac` and `bias_op` ran (span 0.5472..0.5507 / 1.730..1.738).
The 8 fixed seeds at sf_hot_lv (`make hot-seeds`, section Mismatch) reached codes 100..110,
100.83..102.59 kHz.

## Mismatch (CI's 8 samples; `make hot-seeds` and `make mc`, outside CI)

CI's 8 fixed-seed samples at tt (row `fc_cal_mismatch`, seeds 1..8) and `make hot-seeds MC_J=8`
on commit 9dfa463 (the analog circuit and `cal` bench of the CI run; drawn core extracted; 6 min
39 s on 8 cores, 30.4 CPU-minutes): `cal` at the hottest, lowest-bias crossing (sf, 70 C, 1.14 V,
wcs passives, 80 nA), the one whose code is highest (design review R15), with the 8 fixed seeds
20001..20008 (`signoff sim crossings/thetasf_crossings.toml cal --corner sf_hot_lv --samples 8
--seed 2`). Every sample simulated (design review R13); none is outside 94..106 kHz, none set
the range flag.

| samples | code | min | max | mean | sigma |
|---|---|---|---|---|---|
| 8 of CI at tt (seeds 1..8; nominal code 41) | 36..45 | 97.17 kHz | 100.27 kHz | 99.22 kHz | 0.99 kHz (1.00 %) |
| 8 of `make hot-seeds` at sf_hot_lv (seeds 20001..20008; nominal code 104, 101.94 kHz) | 100..110 | 100.83 kHz | 102.59 kHz | 101.98 kHz | 0.54 kHz (0.53 %) |

Per seed at sf_hot_lv (code, kHz): 20001 106 100.83, 20002 102 102.04, 20003 106 102.37, 20004
110 102.59, 20005 107 102.31, 20006 106 101.72, 20007 109 101.95, 20008 100 102.00. The highest
code, 110, leaves 17 codes to the end of the range, 7.9 sigma of that crossing's 2.15 codes.
Before the comparator's current-limiting tail, with the wide switch, the same seeds gave
99.64..103.75 kHz, sigma 1.60 % (4290968), and CI's 8 1.14 % (0c8ec53); the comparator's share fell with its offset
at the replica's level (at tt 1.30 % with the wide switch, design run, and 0.29 % now, `offset`).

`make mc` (24 further seeds at tt) was last run on fd0c296, before the neutralisers and the R15
bias and DAC: 96.80..102.79 kHz, sigma 1.61 % (1.72 % over those 24 and that commit's 8 of CI).
It was not rerun on this design (about 25 `cal` runs, 3 CPU-hours); the 1.5 % aimed at for sigma
stays open (`signoff/pending`, r12_sigma). The largest mismatch contributors by the `mirrors`
bench before R15 (24 fixed seeds, tt, schematic, DC; sigma in % of the cut-off): sc_ref's copy
of I_F 0.67, the filter's unit sinks 0.67, the comparator 0.48 (`offset` then, at 0.60 V; with
the current-limiting tail 0.29 at the replica's level, CI run), the replica's term 0.30; after R15 the pin's diode and the DAC's copy were resized, the term that `mirrors` then
named largest (cs_dac7's header: the code's sigma from the DAC and bias 2.84 % before, 1.24 %
after). The crossings run's `mirrors` figures at each crossing's code are in section Crossings.

## Track mode (issue 13, design review R20; benches `track`, `model`, `logic`)

The specification freezes the code after done until en falls. With the chip's ibias flat over
temperature the cut-off then moves as 1/T (gm = I/(n U_T)): -20.6 % from a calibration at 0 C
to 70 C, +25.4 % the other way (model, the drift rows). With `track` high after done, the logic
keeps the cut-off calibrated while the filter runs:

- **An update every TPER = 4000 clocks** (4 ms at 1 MHz; the period counter runs from track's
  synchronised rise): en_cal high and half low (the half-LSB cell off, so that the trials
  compare the same currents as the search did, R20), a wake of 48 clocks (the replica, the SC
  resistor and the comparator settle from power-down, as at the search's start), trial 1 at
  code h + 1 for 32 clocks (strobe at clock 30): "gm too low" there moves the code to h + 1 and
  ends the update (80 clocks); otherwise trial 2 at h: "gm too high" there moves it to h - 1,
  otherwise h is held (112 clocks). So the code moves by one LSB at most, and holds while the
  target lies within the LSB between h and h + 1: a dead band of one LSB, no limit cycle. Never
  outside 0..127 (at 127 trial 1 is skipped, at 0 an update ends after trial 1); rail is high
  while the held code is 0 or 127. track falling mid-update ends it with the code at h; en low
  resets everything, as without the mode; a clock gap mid-update costs at most that update.
- **The shared DAC.** The trials run on the filter's own DAC (no trial DAC of its own): each
  update moves the live filter's I_F by half an LSB (the half cell off) and one LSB more for
  trial 1 (0.4 to 1.3 % of the cut-off for up to 64 us). The passband gain hardly sees it (unity
  DC gain; at 20 kHz a 1 % shift of the cut-off changes the gain by about 3e-5); what the output
  sees is the transients at the update's edges, bounded by the track bench below. A trial DAC
  of its own would add a second set of unit sources whose mismatch against the filter's enters
  the calibrated cut-off 1:1 (the `mirrors` bench ranks the I_F copies first), to remove a
  disturbance that is already below the filter's noise.
- **The track bench** (`benches/track.py`, a command bench at tt; the whole circuit on
  transistors, sf_biquad and sf_replica extracted, the logic acting). Three ngspice runs in the
  run's folder, the first two at once: (A) the calibration with track high, the logic's library
  built with TPER = 16 clocks (`make cosim-track`: the updates follow one another; the product's
  period is 4000), the input steady at its common mode, and the chip's bias current into the
  ibias pin stepped down by 2.5 % at 285 us, after done (a bias step stands in for a temperature
  step, which one ngspice run can't make: it moves I_F at a fixed code as warming moves gm); (B)
  a fresh search with track low at the stepped bias; (C) an .ac at the code that A's tracking
  reached, half high, at the stepped bias (the -3 dB point by the fit that `cal` uses).
  In the CI run (Results):

  | row (project) | limit | tt |
  |---|---|---|
  | track_code_err: the code after tracking against a fresh search's at the new bias | <= 1 LSB | 0 (41 after the search, then 42, 43, 43; fresh search 43) |
  | track_fc_err: the cut-off after tracking against 100 kHz | <= 1.5 % | 0.120 % (99.88 kHz) |
  | track_disturb: the largest differential output excursion over the updates, steady input | <= 100 uV (the filter's integrated noise, about 100 uV) | 50.1 uV |
  | track_spur: the 1 MHz component at the output while sc_ref runs (an update's trials), against 200 mVpp | <= -60 dBc | -139.8 dBc |
  | track_supply: the added average vdd current at the 4 ms period (the largest update's charge above the idle current, over 4 ms) | <= 0.2 uA | 0.106 uA (0.422 nC an update) |
  | track_drift (`model`): the model's cut-off 0..70 C and back with tracking, after a calibration at 0, 27 or 70 C | <= 1.5 % | 0.515 % |
  | logic_track_current (stretch, `flow`): the logic's vdd current after done with track high | none | 894.4 nA (an estimate of the power report: the prescaler's stages' toggling, an update's duty) |

  The updates (en_cal high) ran 296.5..376.5, 377.5..457.5 and 458.5..570.5 us; the code went 41 -> 42 -> 43 in the first two (80
  clocks each: trial 1 said "gm too low") and the third held 43 (112 clocks), the fresh search's
  code. The disturbance is the edges of an update (en_cal switching the replica's and sc_ref's
  sinks onto nbias, the half cell and the trial code on the shared DAC), against a quiet window
  just before the first update; it is the largest over the three updates. At slow and fast
  (design runs `signoff sim signoff/thetasf.toml track --corner slow|fast` on 19c67c1 with the
  trtol change, outside CI) the same step moves the code by 3 LSB, and the 600 us run ends
  after the third update, which still moved it, so the bench reports "not settled" there: at
  slow 63 -> 64 -> 65 -> 66, the fresh search's 66 (20 ns bound); at fast 30 -> 31 -> 32 -> 33
  (the 50 ns bound, whose calibration there found 30 where the 20 ns bound finds 31); those runs
  predate the comparator's current-limiting tail, with which `cal` finds 65 at slow and 28 at
  fast. CI runs the bench at tt alone (failure notes, the track mode, 5).
- **The model's tracking** (`model` at tt, `meas/track.py`; model, parameters from block runs with
  sf_biquad extracted, in the CI run): the dead band applied to the
  model's cut-off at each code, stepping 1 C at a time from the calibration temperature up to
  70 C, down to 0 C and back (parameters interpolated between the bench's block runs), a
  trial counting as "gm too high" where the bench's own choice of the code nearest 100 kHz
  switches: tracked codes 31, 35, 38, 40, 45, 48, 52, 55 at 0, 10, 20, 27, 40, 50, 60, 70 C, the cut-off
  within 99.49..100.51 kHz, 0.515 % at worst, from each of the three calibrations alike (the drift plot's right
  panel), against 20.6 and 25.4 % frozen. (At 27 C the drift sweep's block run holds code 40,
  99.64 kHz, where the bench's corner parameters gave 41, 100.61 kHz: the first update after a
  27 C calibration moves the code once; the two parameter sets differ by about 1 % at 27 C.)
- **The logic** (`logic` bench in the CI run, RTL; a second build with TPER = 16 besides the
  product's; the bench's own model of the update checked on every edge): a steady loop over 10,500 updates (35 targets
  0.02..0.98 LSB above a code: no move), a target drifting 0.3 and 0.9 LSB an update (followed
  one LSB an update, within one LSB), both range ends (0 and 127 held, rail), en dropping, the
  clock stopping and track toggled mid-update at 5 to 7 positions each, half low exactly through
  the updates, 300 random states with track high, the product's period (updates on edges 4002,
  8002, 12002 after track rises), and the clock gates (no edge on either gated clock after done
  with track low; the period counter's only with track high). Planted fault `track_no_deadband`
  (an update of one trial at the held code, up or down on its decision: a limit cycle) fails
  `spec:logic_bench`.
- **Use it** when the die temperature moves by more than a few C while the filter runs and no
  re-enable (273.5 us with the output not valid) can be afforded: it holds the cut-off within
  the model's 0.5 % of 100 kHz over 0..70 C for 0.1 uA (analog, at the 4 ms period) and about
  1.1 uA more in the logic while track is high (the clock gates' figures). Leave track low when
  the temperature is steady or a re-enable is cheap: then the logic's clock gates close at done
  and the code is frozen, as the specification asks.

## Departures from the plan

- **Biquad half**: the flipped-voltage-follower loop closes through an NMOS feedback device
  (gate on node A, source on vss) instead of a PMOS from vdd with a level shifter, so that one
  input common mode serves every corner (second review, case 1). H(s) = 1/(1 + s Ca/gm1 +
  s^2 Ca Cb/(gm1 gm2)), Q = sqrt(Cb gm1/(Ca gm2)); the derivation is in `sf_biquad`'s header.
  The feedback device is eight short NMOS segments in series, which keeps it in weak
  inversion with enough V_GS for the sink at A (docs/failures.md).
- **DAC**: PMOS unit sources with current steering (an NMOS unit at 2 nA sits at V_GS = 14 mV
  at the fast corner). N0 = 56 always-on units and I_u about 2.54 nA at tt (a reference copy
  of 1.5*ibias): a span of 0.55..1.73 of code 48's current, so that the code found at every
  corner and crossing leaves at least 3 sigma of the DAC's and bias's mismatch to both ends
  (design review R15; the first cut had N0 = 66, span 0.59..1.67, and reached code 126 at the
  hot, low-bias, sf end). The pin's diode and the DAC's copy of it, which the `mirrors` bench
  named as the largest part of that sigma, are 1u x 32u fingers (self-cascoded).
- **vref**: 4*ibias into 297 kOhm of rppd while calibrating, so the replica outputs (the
  comparator's inputs) sit at 0.48 / 0.54 / 0.41 V at tt / slow / fast (the `offset` bench's
  level; 0.40..0.54 V at the crossings), where the PMOS-input StrongARM decides at 1.14 V; its
  current-limiting tail holds the input pair's V_SG near 0.47 V whatever that level, so its
  offset hardly depends on it (design review R26).
- **Replica outputs** carry 3.0 pF (vr1) and 1.5 pF (vrk) of MIM against the comparator's
  kickback, and sc_ref's switch events come ~80 ns after each clk edge.
- **C_sc** is centred on the whole calibration loop, not only on the replica bench's G, with
  the core drawn, and between slow and fast: 12 units of cap_cmim 10u x 10u and a 10u x 11.2u
  trim (1.99 pF at tt in the CI run's `replica` bench). It was 12 units and a 10u x 7u trim on
  the schematic, 13 units once sf_biquad and sf_replica were extracted (97.74 kHz at tt before),
  12 units and a 10u x 6.9u trim after the neutralisers raised the cut-off at a fixed I_F by
  2.4 %, and grew by 3.4 % when the comparator's current-limiting tail took away most of its
  kick on the replica's outputs, which had been part of the balance (docs/failures.md, the
  comparator's level).
- **Neutralisers** (design review R14): per side a copy of three of the follower's four fingers
  (W=24u L=2u), gate on the other side's input, source, drain and own n-well on this side's
  output, so that its gate capacitance carries the opposite input to the output and cancels the
  follower's feedthrough. Three quarters of the width was sized on the `stopband` bench: the
  follower's Cgd goes to node A, not to the output, and a full-width copy over-cancels. Cb was
  re-centred for them (Cd 22 units).
- **Mirrors for matching** (design review R12): every NMOS unit sink of I_F is W=2u L=16u (four
  times the area of the first W=1u L=8u, the same W/L, so the same headroom), and sc_ref's copy
  of I_F averages four sinks into a four-unit PMOS diode.
- **DAC start-up**: a header PMOS opens the whole array (reference included) while en is low and
  the reference node is held at vss, so it starts below its operating point (replica start-up).
- **bias**: the ibias pin is the reference node itself (one net, one port; no nref port).
- **The whole-circuit transients** (`cal`, `filter`'s first pass and the `track` bench's runs)
  bound ngspice's largest time step (design review R16): with the 100 ns default a skew
  crossing's nominal run (sf, 70 C, 1.14 V, wcs, 80 nA) stopped at 242.65 us ("timestep too
  small") at one of sc_ref's switch events; 20 ns and 50 ns both ran it (docs/failures.md).
  They also keep ngspice's truncation-error factor trtol at its default 7 (`set xtrtol=7`),
  which ngspice otherwise lowers to 1 for the whole circuit because of the logic's XSPICE
  devices: a `cal` run takes about half the time points and CPU. With trtol at 7 the bound is
  20 ns: at 50 ns the track bench's fresh search at slow stopped at 5.185 us (failure notes,
  the track mode, 5). The `replica` bench, which stepped at its 20 ns output step by default,
  takes a 50 ns bound (the largest part of the CI's wall time was once its slow run).
- **The drawn cells are simulated** from signoff's own extraction with each device's parallel
  fingers merged into one instance (`make pex`), which signoff matches to the schematic; Magic's
  finger-by-finger netlist made `cal` slower than 30 minutes.

## Commands

- `make demo`: the calibration at the typical corner (whole circuit, logic acting, sf_biquad
  and sf_replica extracted); it builds what it simulates (the Python venv, the logic's
  co-simulation library, the drawn core and its extraction) and prints when done rose, the
  calibration time, the code, the cut-off and the supply current, read from the run's own files
  (build/demo). In a fresh clone of d17b339 with an empty HOME (`env -i`, PATH alone): exit 0,
  done at 278.5 us, 273.5 us, code 41, 100.13 kHz, 2.25 uA; 3 min 58 s and 4.0 CPU-minutes, most
  of it the one `cal` run (design review R17; before the trtol change, 7 min 37 s on 4290968).
- `make check`: the whole check, as CI runs it (`.ci/run` calls it): installs the pinned Python
  packages, builds the co-simulation library from `rtl/` with Verilator (ngspice's `vlnggen`),
  draws the core (`make layout`), extracts it (`make pex`), runs the kit's KLayout LVS on it
  (`make lvs-klayout`), runs `signoff run` whole on `signoff/thetasf_core.toml` and
  `signoff/thetasf.toml`, prints `signoff/pending`, and runs pytest.
- `make layout`: `layout/thetasf_core.py` with `$PYTHON_EXE` writes build/layout/sf_biquad.gds and
  sf_replica.gds. `make pex`: signoff's own extraction of both (Magic, capacitance only, matched
  against the schematic), each device's parallel fingers merged into one instance by
  `layout/merge_fingers.py`, into build/pex/: the netlists that both configurations simulate.
  `make lvs-klayout`: the kit's KLayout LVS deck on each drawn cell against its schematic written
  as CDL (`layout/cdl.sed`); it fails unless the deck's own summary says PASS. `make views`: the
  drawn cells' pictures in docs/ (`layout/plot.py`).
- Outside CI: `make crossings` (each block's shortest bench and `cal` at crossings of the
  specification's ranges, `crossings/thetasf_crossings.toml`, a table by `crossings/table.py`),
  `make hot-seeds` (`cal` with 8 fixed seeds at the hottest, lowest-bias crossing, HOT,
  `crossings/seeds.py`: each sample's code, its margin to both ends, cut-off and range flag),
  `make mc` (`cal` at tt with further fixed seeds, its spread by `crossings/mc.py`),
  `make restart-run` (design review R7), `make clock-gap-run` (R11; GAP_AT, GAP_CORNER).
- `make cosim-track`: the logic's co-simulation library with TPER = TRACK_TPER clocks (16 by
  default) into build/cosim_track, for the `track` bench (part of `make check`).
- `make model`: the Verilog-A model compiled by OpenVAF into build/model/ (part of `make
  check`). `make logic-bench`: the `logic` bench alone. `make flow`: the stock flow into
  build/flow. `make datasheet`: the datasheet's plots and table (`docs/plots.py`, matplotlib
  from `requirements-plots.txt`) from the run folders of the last `make signoff`.

The project needs `signoff`, its sign-off tool, installed on the machine with ngspice 45,
Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow), Magic, Netgen, KLayout (`$PYTHON_EXE` with the klayout
module) and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`;
`SIGNOFF FAIL` means something failed that is not.

## Design review

The findings of the design review of the plan (R1..R7, held before any circuit existed), of the
review of the first landing (R8..R13), of the review of the third landing (R14..R18), the track
mode's (R20), the comparator's level (R26) and the input level's frequency bound (R27), each
with the run or test that shows its fix.
"CI run" is the clean-clone `.ci/run` on commit d17b339 (drawn core extracted, the other blocks
schematic, kit models); "crossings run" is `make crossings` on commit 9dfa463 and "hot-seeds run"
`make hot-seeds` on 9dfa463, the same analog circuit and `cal` bench as the CI run.

| id | finding | fix in the design | shown by | result |
|---|---|---|---|---|
| R1 | the comparator could not decide sign(I_F R_sc - dV) as wired | the replica followers' gates on the SC resistor's two terminals (64-unit on the higher), PMOS-input StrongARM | `replica` bench: vrk - vr1 at I_F steps 1 LSB apart; `cal` | sign_changes = 1 at tt, slow and fast (row `replica_sign_change`, CI run); every `cal` run converges (codes 41/65/28, CI run; every crossing, crossings run; every hot-end seed) |
| R2 | three comparator-offset budgets disagreed | one budget, sigma_os <= 1.2 mV; input pair 32 um^2 each; then (R26) a current-limiting tail and the NMOS cross pair 25 um^2 each | rows `cmp_offset_sigma` and `offset_sigma`, 20 fixed-seed samples at tt, the inputs at the replica's level | sigma_os = 0.39 mV; offset_sigma = 0.29 % (CI run) |
| R3 | the balance sits ~3 % low at the real inversion level | G measured at balance by the replica bench, C_sc centred on the whole loop | `replica` bench prints g_bal; `cal` at every corner | G = 3.695 (tt), 3.780 (slow), 3.623 (fast), against a +-0.5 % budget: open (`signoff/pending`, r3_g_spread); the cut-off after calibration 100.13/102.81/97.01 kHz (CI run), C_sc centred between slow and fast; G at balance 3.640..3.781 at the crossings (crossings run) |
| R4 | the search truncates (0 to -1 LSB) | a half-unit DAC cell switched in by done | `cal`: half_cell_pre_v / half_cell_post_v; `dac`: done_step_lsb | the cell's control is 0 V before done and vdd 10 us after it at every corner (CI run) |
| R5 | the DAC range held only because the corners pair 80 nA with 0 C | first N0 = 66 (span 0.59..1.67); then R15's N0 = 56, I_u x 1.19 | `dac` bench span_lo, span_hi; `cal` at the DAC range's ends and the skew crossings (`make crossings`) | span 0.547..1.737 (rows `dac_span_low`, `dac_span_high`, CI run); codes 6..104 over every crossing, each at least 5.5 sigma from code 0 and 10.7 sigma from code 127 (crossings run): closed by R15 |
| R6 | .ac and .noise after the calibration transient linearise at t = 0 | `filter` is a command bench in two passes and fails if pass 2's code differs from pass 1's | `filter`: code and code_cal | equal at every corner: 41, 65, 28 (CI run), the same as `cal`'s |
| R7 | reset and start needed a clock and an en edge | en is the asynchronous reset of every flop, released through a two-flop synchroniser | `make restart-run` (outside CI) | a 0.5 us en dropout at 120.7 us: the search restarted, code 50, 99.70 kHz (first landing, schematic; not rerun on this commit) |
| R8 | the replica bench measured at a stale operating point | vref from the IP's own bias block at the corner's ibias | `replica` bench at each corner, beside `cal` | vref 0.197 V at balance (tt); G 3.695/3.780/3.623 beside 100.13/102.81/97.01 kHz (CI run) |
| R9 | figures typed in from other benches | C_sc is sc_ref's subcircuit `sc_ref_csc`, charged and measured in the replica bench; the offset bench takes the loop's slope from the circuit's sf_replica in its own run | no such constant in a bench (`benches/replica.sp`, `benches/offset.sp`) | C_sc = 1.989 / 2.186 / 1.792 pF (tt / slow / fast, 12 units and a trim at the corners' cap models); the offset bench reads C_sc and the comparator's input level from the circuit too (R26); slope 134.8..136.7 mV in the 20 offset samples at tt; offset_sigma 0.29 % (CI run) |
| R10 | the search relied on its reset value | the start code loaded through the wait; every state off the list reachable from reset back to the reset state on the next edge (the RTL's header); en low while vdd ramps is a datasheet requirement | `logic` bench: random initial states, en high (2000 seeds) and low (300) | failures 0 (CI run): reset state within 2 edges, done within 276, the right code from every start off the list; the RTL before the repair failed the same case (973 of 2000 seeds off the list after 2 edges, 1440 wrong codes); `cal` at tt unchanged by the repair (code 52, 99.27 kHz on 74f3d76's circuit) |
| R11 | a clock gap mid-search corrupts the next decision | no detector: the datasheet requires clk to run while calibrating and states what a gap costs; the logic keeps its count and decided bits across a gap | `make clock-gap-run` at slow (outside CI); the `logic` bench's clock-stop case | gaps of 5 clocks in bits 6 and 2: code 83, 101.12 kHz (unchanged); in bit 1 (trial 1 LSB below the answer): code 81, 99.90 kHz (-1.2 %) (on 74f3d76's circuit); clock-stop case passes (CI run) |
| R12 | the calibrated cut-off's mismatch spread left thin margin | every unit sink of I_F at four times the area (W=2u L=16u, same W/L); sc_ref's copy from four sinks; then (R15) the pin's diode and the DAC's copy sized for matching | `mirrors` bench (contributors), CI's 8 samples, `make hot-seeds` | sigma of the cut-off 1.00 % over CI's 8 samples (97.17..100.27 kHz) and 0.53 % over the 8 hot-end seeds (hot-seeds run), against the 1.5 % aimed at (before R15: 1.72 % over 32 samples of fd0c296); open until `make mc` is rerun on this design (`signoff/pending`, r12_sigma) |
| R13 | some mismatch draws could not be simulated | the circuit searched first (the node named, ibias, carries ~0.9 pF of gate; no stiff loop found); the time steps at sc_ref's switch events were set by ngspice's charge floor of the time-step error (chgtol, 1e-14 C): `cal` runs with chgtol=1e-13 | every sample simulated | every one of CI's 8 samples and the 8 hot-end seeds simulated (CI run, crossings run); 24 of 24 in `make mc` on fd0c296 |
| R14 | the drawn biquad's response floored at -32.5 dB from 5 to 30 MHz: the follower's gate capacitance carries the input to the output | per side a neutraliser (three quarters of the follower, gate on the other input, on this side's output), schematic and layout; Cb and C_sc re-centred; the model's term Cn | `stopband` bench (whole circuit, code nearest 100 kHz, 1 kHz..100 MHz); fault `neutral_same_side`; `model` | worst 1..30 MHz 43.13 / 42.37 / 43.69 dB (tt / slow / fast), the same to 100 MHz (rows `stopband`, `stopband_100meg`, CI run); the neutralisers on their own side's input fail `spec:stopband` (25.7..27.2 dB); the model within 1.25 % with Cn (CI run) |
| R15 | the DAC's range left no room for mismatch at the hot, low-bias end (code 123..126 of 127) | N0 = 56 and I_u x 1.19 (span 0.55..1.73 of code 48); the pin's diode and the DAC's copy 1u x 32u fingers (the `mirrors` bench's largest term); the range flag `rail` | `make crossings` (each code with its 3 sigma margins), `make hot-seeds`; `logic` cases; row `range_flag` | codes 6..104, at least 5.5 sigma from 0 and 10.7 from 127 (crossings run); the 8 hot-end seeds codes 100..110, 100.83..102.59 kHz (hot-seeds run); `rail` 0 at every corner (CI run); the logic's range cases pass (CI run) |
| R16 | `cal` at fs, 0 C, 1.32 V, bcs, 120 nA aborted 2.6 us after en ("timestep too small", node ibias) | the cause in the circuit: en_cal's switch-on of the vref branch kicked the ibias pin (+22 mV) through the gate-drain capacitance of the branch's top device, whose gate is the pin; that device is now 3u x 1u and the pin's diode larger (docs/failures.md, 5); then the largest time step bounded at 50 ns (a nominal sf crossing stopped at one of sc_ref's switch events with the default), and at 20 ns since the whole-circuit runs keep trtol at 7 | `make crossings` with sf and fs MOS at the ends that push the code furthest, at both supply ends | every one of 18 cal points simulated, 96.38..102.84 kHz, codes 6..104 (crossings run) |
| R17 | `make demo` stopped at once in a fresh clone ("there is no file build/pex/sf_biquad.spice") | `demo` depends on the venv, the co-simulation library and `make pex`, and prints the result from the run's own files | `make demo` in a fresh clone with an empty HOME (`env -i`, PATH alone) | exit 0 in a fresh clone of d17b339 with an empty HOME: it built the venv, the co-simulation library and the extraction, then printed done high at 278.5 us (en at 5.0 us), 273.5 us, code 41, 100.13 kHz, 2.25 uA; 3 min 58 s |
| R18 | the datasheet left out when the output is valid, the drift against the calibration's own temperature, the outputs with en low and the logic's idle current | the datasheet states each, with its run; rows `drift_cal0`, `drift_cal70`, `en_low_current`, `en_low_zout`, `logic_idle_current` | `model`, `en_low`, `flow` benches; `make demo` | -20.6 % at 70 C after a calibration at 0 C, +25.4 % at 0 C after one at 70 C (model); en low: 2.0..164 nA, outputs near 0.40..0.47 V behind 4.2..606.5 MOhm; the logic 448.9 nA after done with clk running and track low (the clock gates; 1.34..1.59 uA before them) (CI run) |
| R20 | a background recalibration on the shared DAC: trial codes move the live filter, a one-LSB up/down loop limit-cycles, the half-LSB cell follows done, en_cal's edges kick nbias and the ibias pin | trials at code + 1 and code with a dead band of one LSB; the half-LSB cell on its own line `half` (low through an update); the shared DAC kept (a trial DAC would add its mismatch to the cut-off), its excursion bounded by the bench | `track` bench at tt (whole circuit, logic acting, a -2.5 % bias step); the `logic` bench's track cases and fault `track_no_deadband`; `model`'s tracked sweeps | the tracked code 43 equals a fresh search's after a -2.5 % bias step (41 -> 42 -> 43, held), 99.88 kHz (0.120 %); 50.1 uV over three updates, -139.8 dBc spur, 0.106 uA at the 4 ms period (CI run); the model within 0.515 % over 0..70 C from each calibration (CI run); the track cases pass and `track_no_deadband` fails `spec:logic_bench` (CI run) |
| R26 | comparator offset judged at 0.60 V; its inputs sit at 0.40..0.54 V, where sigma reached 5.3 mV (fast) | current-limiting tail; C_sc re-centred | `offset_sigma_corners`, inputs at the replica's level | 0.29 / 0.29 / 0.34 % (CI run) |
| R27 | the datasheet gave 200 mVpp with no frequency bound | the level bound to the THD row's 20 kHz; content near and above the cut-off kept well below it (the followers slew) | datasheet's pin table, operating conditions | documents only |

Second review of the plan, case 1 (no single input common mode for slow and fast): held; fixed
by the biquad's NMOS feedback device (node A set from vss). Shown by the project's rows
`icm_window_low`, `icm_window_high` and `icm_window_sink` (`biquad_window` at each corner and at
both supply ends, V_ICM = 0.40 V, 200 mVpp differential, CI run): lowest margins 171.9 mV (input follower, fast, 1.32 V), 184.1 mV (top source, slow, 1.14 V), 89.3 mV (sink at A, fast, 1.14 V), all >= 50 mV. The case is entered in
docs/design_review.rst.

## Where things are

- `ip/`: one block a file; `layout/`: the drawn core's script, the finger merge, the CDL form for
  the kit's LVS, the pictures.
- `benches/`: plain ngspice decks and three command benches (`filter.py`, `model.py`, `track.py`; the
  `logic` and `flow` benches are `logic/run.sh` and `flow/run.sh`), each a `[[bench]]` of
  `signoff/thetasf.toml` (and `core_dc`, `startup` of `signoff/thetasf_core.toml`);
  `benches/fixture.spice` holds what the chip provides around the IP (the ibias PMOS mirror, the
  output loads). `signoff run` runs the benches that a row uses; the design benches
  `biquad_ac`, `pmos_n`, `comparator`, `bias_op` and `mirrors` (block figures, n of
  sg13_lv_pmos, the kit's rppd noise, the mismatch ranking) are run with `signoff sim
  signoff/thetasf.toml BENCH --corner C` and are not part of CI.
- `meas/`: the -3 dB point from a multitone and THD, from ngspice raw files (numpy, scipy);
  tested by `tests/test_meas.py`, whose raw files the tests write into `tests/cases/`. The
  model bench's measurements (`acfc.py`: the -3 dB point of an .ac run; `netlist.py`: the
  netlist's capacitors; `model_params.py`: fits and worst cases) are tested by
  `tests/test_model_meas.py`, the flow's report reader by `tests/test_flow_figures.py`, the
  finger merge by `tests/test_merge_fingers.py`; `tests/faults/` holds the planted faults.
- `signoff/thetasf.limits.toml`, `signoff/thetasf_core.limits.toml`: exact copies of the locked
  limits; `signoff/pending`: the open list. `crossings/`: the configuration and scripts of
  `make crossings` and `make mc` (outside CI).
- `model/`, `logic/`, `flow/`: the model, the logic's bench and reset test, the flow (above).
- `docs/datasheet.md`: the datasheet; `docs/fig_*.png`: its plots (`make datasheet`).
- `docs/failures.md`: each design failure, its cause and its fix; `docs/design_review.rst`: the
  second review's case that held for the plan; `docs/sf_biquad.png`, `docs/sf_replica.png`: the
  drawn cells.

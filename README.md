# thetasf

A self-calibrating, fully differential 2nd-order Butterworth anti-alias low-pass at 100 kHz for
a sensor-interface chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), drawing 2.27 uA from 1.2 V
after calibration (tt, `cal`, drawn core extracted, the CI run below; 1.14..1.32 V, 0..70 C). At
every enable it trims its own cut-off against the chip's 1 MHz clock: a successive-approximation
search (SystemVerilog) sets the follower bias current through a 7-bit DAC until a replica's gm
meets a switched-capacitor resistor.

Status: every row of the specification has a figure, and every locked row is met. The whole
circuit calibrates at every corner on transistors with the search logic acting; its core
(sf_biquad and sf_replica) is drawn, DRC and LVS clean, and simulated extracted in every row;
the other blocks are schematics. The Verilog-A model agrees with the transistors within 1.4 %;
the search logic passes its self-checking bench and the Icarus reset test, and routes through
the stock OpenROAD flow with positive slack; all four planted faults are caught. `signoff run`
gives SIGNOFF PASS for `signoff/thetasf.toml` and SIGNOFF OPEN for `signoff/thetasf_core.toml`,
whose one open row (core_replica_startup, met) signoff holds open while the start-up bench's
other blocks are undrawn. The project's own open items (DAC margin at the hot end, mismatch
sigma against the 1.5 % aimed at, G's spread over corners, the flow's density items) are in
`signoff/pending`. The datasheet is `docs/datasheet.md`.

## Block diagram

```
  ibias --> [bias] --ibias-> [cs_dac7] --nbias = I_F(code)--+-------------+--------------+
  en ----->    |                 ^                          |             |              |
               | vref (rppd)     | code, done               v             v              v
               |                 |                    [sf_biquad]     [sc_ref] <-- clk  [sf_replica]
               |                 |        inp, inn --> Ca, Cb --> outp, outn | vx     ^   | vr1, vrk
               +-----------------|-------------------------------------------+--------+   v
                                 |                                                    [strongarm]
  clk, en --------------> [thetasf_sar] <------------------- cmp ----------------------+    ^
  (SystemVerilog, d_cosim)       +--> strobe --------------------------------------------+
                                 +--> en_cal: powers sf_replica, sc_ref, strongarm during calibration
                                 +--> rail: the search ended at code 0 or 127 (to the chip)
```

| file | block |
|---|---|
| `ip/sf_biquad.spice` | the filter: per side a PMOS source follower (own n-well tied to its source) in a flipped-voltage-follower loop closed by an NMOS device; Ca from A to the output, Cb at the outputs (mostly differential); per side a neutraliser (3 of the follower's 4 fingers, gate on the other input, on this side's output) against the follower's gate feedthrough |
| `ip/cs_dac7.spice` | 7-bit current-steering DAC of PMOS unit sources: I_F = I_u (56 + code + done/2); a header switch opens the array and holds its reference at vss while en is low |
| `ip/bias.spice` | ibias diode (the pin itself is the reference that cs_dac7 mirrors), vref (a copy of ibias through rppd, while calibrating), power-down |
| `ip/sf_replica.spice` | 1-unit and 64-unit replicas of the filter's follower, gates on the SC resistor's terminals |
| `ip/sc_ref.spice` | switched-capacitor resistor R_sc = 1/(f_clk C_sc) carrying a copy of I_F, non-overlap generator; C_sc is its own subcircuit `sc_ref_csc` |
| `ip/strongarm.spice` | PMOS-input StrongARM comparator with SR latch |
| `ip/thetasf.spice` | the top: instances only, with the kit's sg13g2_buf_1 at the logic boundary |
| `layout/thetasf_core.py` | the drawn core: sf_biquad and sf_replica, one klayout.db script placing the kit's PCells |
| `rtl/thetasf_sar.sv` | the search: en as asynchronous reset, two-flop synchroniser, 48-clock wait (start code loaded), 7 bits of 32 clocks, strobe, en_cal, done, frozen code, the range flag `rail`; every state that reset can't reach goes back to reset on the next edge |
| `model/thetasf_biquad.va` | the Verilog-A model of sf_biquad with cs_dac7's law (OpenVAF) |
| `logic/` | the logic's bench: a Verilator bench around a model of the loop (`tb_loop.cpp`), the Icarus reset test (`tb_reset.sv`), its driver (`run.sh`) |
| `flow/` | the search logic through the stock OpenROAD flow (ihp-sg13g2, sg13g2_stdcell): `run.sh`, `config.mk`, the SDC, the report reader `figures.py` |

## Results

All figures in this table come from one clean-clone run of `.ci/run` (an empty HOME, the lock
beside it, `env -i` with PATH alone) on commit 74f3d76, which ran `signoff run` whole on
`signoff/thetasf_core.toml` and `signoff/thetasf.toml`: SIGNOFF OPEN for thetasf_core (its one
failing item in `signoff/pending`) and SIGNOFF PASS for thetasf (27 of 27 spec items; faults 2
of 2), 99 pytest cases passed, exit 0; 20 min 27 s on 8 cores, 130 CPU-minutes (user) and
1 CPU-minute (system). Netlists: sf_biquad and
sf_replica **extracted** (capacitance only, fingers merged, `make pex`), the other blocks
schematic; kit models, junction areas, the search logic acting in every `cal` run. Corners of
the locked limits: tt (1.2 V, 27 C, 100 nA), slow (ss, 1.14 V, 0 C, wcs passives, 80 nA) and fast
(ff, 1.32 V, 70 C, bcs passives, 120 nA). The cut-off, the calibration time and the code are
taken *after calibration*; the step and start-up benches run with the code tied (*before
calibration*, codes 0, 127 and 64). Noise is a `.noise` estimate (ngspice has no periodic noise
analysis), referred to the differential input.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| fc_cal_typ, fc_cal: -3 dB cut-off after calibration | 94..106 kHz | 99.27 | 101.10 | 99.98 | `cal` (whole circuit, logic acting) |
| fc_cal_mismatch: the same, 8 fixed-seed mismatch samples at tt | 90..110 kHz | 97.88..103.60 (sigma 1.96 %) | | | `cal` |
| calibrated code | | 52 | 83 | 37 | `cal`, `filter` |
| cal_time: en rise to done rise | <= 300 us | 273.5 | 273.5 | 273.5 | `cal` |
| supply_current: vdd current after calibration, ibias excluded | <= 4 uA at tt | 2.27 | (2.14) | (2.65) | `cal` |
| dc_gain, at the calibrated code | -1..0 dB | -0.0096 | -0.0105 | -0.0095 | `filter` (two passes) |
| thd, 200 mVpp differential, 20 kHz | <= -40 dB | -48.7 | -47.6 | -51.4 | `filter` |
| noise, input-referred, 100 Hz..200 kHz | <= 150 uVrms | 94.8 | 83.1 | 104.6 | `filter` (.noise estimate) |
| step_overshoot, worst of codes 0 and 127 | <= 10 % | 5.85 | 5.44 | 5.75 | `step` |
| step_settle to 1 %, worst of codes 0 and 127 | <= 50 us | 18.5 | 22.3 | 16.1 | `step` |
| replica_startup, from 0 V | <= 40 us | 24 | 31 | 15 | `startup` |
| filter_startup, from 0 V | <= 100 us | 10 | 15 | 6 | `startup` |
| offset_sigma: cut-off shift from comparator offset, sigma of 20 samples | <= 2 % | 0.48 | | | `offset` |
| cmp_offset_sigma (the project's row): StrongARM offset, sigma of 20 samples | <= 1.2 mV | 0.65 | | | `offset` |
| icm_window_low/high/sink (the project's rows), worst of 1.14 and 1.32 V | >= 50 mV | 179.5 / 244.2 / 204.3 | 175.2 / 184.1 / 298.5 | 171.9 / 318.9 / 89.3 | `biquad_window` |
| replica_sign_change (the project's row, R1) | = 1 | 1 | 1 | 1 | `replica` |
| core_dc_gain (`thetasf_core`): the drawn biquad alone, worst half | -1..0 dB | -0.0096 | -0.0104 | -0.0093 | `core_dc` |
| core_replica_startup (`thetasf_core`) | <= 40 us | 24 | 31 | 15 | `startup`; held open by signoff while the bench's other blocks are undrawn (`signoff/pending`) |
| model_agreement: model against transistor cut-off, worst of codes 0, 48, 64, 127 | <= 3 % | 1.18 | 1.40 | 1.05 | `model` (model; its transistor runs with the drawn sf_biquad extracted) |
| drift_0_70C (stretch): cut-off change 0..70 C, code frozen at 27 C's (53) | <= 15 % | 12.4 | | | `model` (model) |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | | | `logic` (Verilator, no corners) |
| logic_reset: unknown outputs with en low and the clock stopped | 0 | 0 | | | `logic` (Icarus, no corners) |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, >= 0 ns, >= 0 ns, >= 5 % | 0, 498.3 ns, 0.104 ns, 5 % | | | `flow` (stock OpenROAD flow, its slow and fast Liberty corners) |

Supply current is the row's figure at tt only; slow and fast are printed for reference. The
input common mode is 0.40 V at every corner (window 0.23..0.58 V with 50 mV kept at both ends);
the output common mode is self-biased at V_ICM + V_SG, 0.685 V at tt (`core_dc`, extracted).
The planted faults of `thetasf` are caught (faults: 2 of 2): the follower's n-wells tied to its
drain (node A) in schematic and layout fails `spec:model_agreement` (9.7 / 9.7 / 10.5 %, design
run on a patched copy); the search strobing at the start of each bit, before the replica has
settled, fails `spec:logic_bench` (8 failed checks, 252 of 256 targets given a wrong code). The
follower's length halved, the fault that the plan suggested, was tried first and not caught: the
model, fed by the netlist's own devices, follows it (docs/failures.md). The planted faults of
`thetasf_core` are caught (faults: 2 of 2): one Ca unit left unconnected
in the layout script fails `lvs`; M1p's n-well tied to vdd in schematic and layout fails
`spec:core_dc_gain` (-1.27 dB on that half at tt, design run). The kit's KLayout LVS deck
(`make lvs-klayout`, in the same CI run): PASS for both cells.

## The drawn core

`layout/thetasf_core.py` places the kit's PCells one at a time and wires them with straight
metal; its header says which gradient each arrangement cancels. In the CI run: DRC no violation
(the kit's KLayout deck), LVS match (sf_biquad 280 devices and 7 ports, sf_replica 108 devices
and 8 ports), extraction capacitance only (wiring 1360 fF and 1192 fF).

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
  on the outputs); C_sc was re-centred (13 units), and again after the neutralisers (12 units
  and a 10u x 6.9u trim; `docs/failures.md`).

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
CI run: 1.18 % (tt), 1.40 % (slow), 1.05 % (fast), the worst at code 0 or 127, where I1/I_F and
I2/I_F, held at code 64's values, move most. At tt it then freezes the model's code for
100 kHz at 27 C (53) and takes the block runs again at 0..70 C: 110.45 kHz at 0 C, 88.08 kHz at
70 C, drift 12.4 %. The model's parameters per corner are in the datasheet. Four attempts to
reach the row are in docs/failures.md (the header's equation alone missed by 9 %).

## The search logic (`make logic-bench`, `make flow`; benches `logic`, `flow`)

- R10 repairs in `rtl/thetasf_sar.sv`: the start code is loaded through the wait, and every
  state off the list of states reachable from reset (the RTL's header) goes back to the reset
  state on the next clock edge: from any state, the reset state within 2 edges and done within
  276. Behaviour from reset is unchanged (`cal` at tt gives code 52, 99.27 kHz, as before).
- `logic` (`logic/run.sh`, built from source in the run's folder, no corners): a Verilator bench
  around a model of the loop (the comparator as sign(I_F(code) - I_target), the replica node a
  first-order lag with tau = 3.31 us from the `replica` bench at slow, settle_us 16 after a
  14.7 LSB step: design run on 3a29233's circuit, sf_replica extracted), and the Icarus reset test. In the CI run all cases pass (failures 0): every
  target code 0..127 at +0.25 and +0.75 LSB (256 searches, largest error 0.25 LSB), the range
  ends, 2000 random initial states with en high (reset state within 2 edges, done within 276,
  the right code from every state off the reachable list) and 300 with en low, en dropouts
  mid-bit, the clock stopped mid-search (no output change while stopped, the same count of
  running edges, the decided bits kept), done held with cmp toggling for 5000 clocks, en cycled.
  The reset test (en low, clock stopped) finds no X or Z output (unknown_outputs 0).
- `flow` (`flow/run.sh`): `rtl/thetasf_sar.sv` through the stock flow in `$FLOW_HOME`
  (ihp-sg13g2, read by yosys's read_slang), at the flow's slow (1.08 V, 125 C) and fast (1.32 V,
  -40 C) Liberty corners, 5 % derate (early 0.95, late 1.05, read back from the final SDC),
  routed, in the CI run: 229 cells, 2986 um^2 of cells, no routing, antenna, slew/capacitance/fanout or KLayout
  DRC violation, setup slack 498.3 ns (the I/O budget of half a period each dominates), hold
  slack 0.104 ns (fast). The KLayout DRC's 15 density and coverage items on the unfilled die are
  printed and not counted (`signoff/pending`, flow_density). 109 s on two threads.

## Clock gap mid-search (design review R11, `make clock-gap-run`, outside CI)

`cal` at slow with the clock held low for 5 clocks, 15 clocks before the strobe of the bit under
trial (commit 8dccc05's bench with the logic before the R10 repairs, whose behaviour from reset
is the same; drawn core extracted). Without a gap: code 83, 101.10 kHz (CI run).

| gap in | trial against the answer (83) | code | fc after calibration |
|---|---|---|---|
| bit 6, from 70 us | 64: 19 LSB below | 83 | 101.12 kHz |
| bit 2, from 197 us | 84: 1 LSB above | 83 | 101.12 kHz |
| bit 1, from 229 us | 82: 1 LSB below | 81 | 99.90 kHz |

The replica node drifts towards "gm too high" while the SC resistor stops, so a bit whose trial
lies a little below the answer can be cleared wrongly. No missing-clock detector was built; the
datasheet requires clk to run while calibrating and states this cost.

## Crossings (`make crossings`, outside CI)

`make crossings XJ=3` at commit fd0c296 (the circuit and benches of the CI run below; drawn core
extracted, the other blocks schematic), `crossings/thetasf_crossings.toml`; `cal` at each
crossing of the specification's ranges with ibias at both of its ends, and at the DAC range's two
ends (design review R5):

| crossing | ibias | fc after calibration | code | supply |
|---|---|---|---|---|
| ss / 0 C / 1.32 V, wcs passives | 80 nA | 99.98 kHz | 80 | 2.14 uA |
| ss / 0 C / 1.32 V, wcs passives | 120 nA | 98.82 kHz | 30 | 2.37 uA |
| ff / 70 C / 1.14 V, bcs passives | 80 nA | 100.8 kHz | 90 | 2.36 uA |
| ff / 70 C / 1.14 V, bcs passives | 120 nA | 100.1 kHz | 38 | 2.59 uA |
| ss / 0 C / 1.14 V, bcs passives | 80 nA | 101.9 kHz | 56 | 1.85 uA |
| ss / 0 C / 1.14 V, bcs passives | 120 nA | 101.6 kHz | 15 | 2.09 uA |
| ff / 70 C / 1.32 V, wcs passives | 80 nA | 98.51 kHz | 119 | 2.75 uA |
| ff / 70 C / 1.32 V, wcs passives | 120 nA | 98.23 kHz | 58 | 2.99 uA |
| tt / 70 C / 1.2 V, wcs (DAC range, R5) | 80 nA | 99.81 kHz | 123 | 2.62 uA |
| tt / 0 C / 1.2 V, bcs (DAC range, R5) | 120 nA | 99.79 kHz | 14 | 2.10 uA |

Every crossing calibrates within 94..106 kHz (98.23..101.9 kHz) in 273.5 us. In the same run the
block benches at the four crossings (`dac` and `bias_op` at both ibias ends; `biquad_window`,
`biquad_ac`, `replica` and `comparator`, whose bias is a bench current) and at the DAC range's
ends met every project row: DAC span 0.587..0.590 / 1.666..1.675, window margins >= 89.3 mV,
one sign change of the replica's error at each, G at balance 3.64..3.78. The DAC range at
70 C/80 nA/wcs uses code 123 of 127, and ff/70 C/1.32 V/wcs at 80 nA code 119: little margin for
mismatch at the hot, low-bias end (`signoff/pending`, r5_margin).

## Mismatch (`make mc`, outside CI)

`make mc MC_J=4` at commit fd0c296 (the circuit and benches of the CI run; drawn core
extracted): `cal` at tt with the 24 fixed seeds 10001..10024 (`signoff sim
crossings/thetasf_crossings.toml cal --corner tt --samples 24 --seed 1`). Every sample
simulated (design review R13); none is outside 90..110 kHz.

| samples | min | max | mean | sigma |
|---|---|---|---|---|
| 24 of `make mc` (seeds 10001..10024) | 96.80 kHz | 102.79 kHz | 99.45 kHz | 1.61 kHz (1.61 %) |
| 8 of CI (row fc_cal_mismatch, seeds 1..8) | 97.88 kHz | 103.60 kHz | 100.34 kHz | 1.97 kHz (1.96 %) |
| all 32 | 96.80 kHz | 103.60 kHz | 99.67 kHz | 1.72 kHz (1.72 %) |

Per seed (kHz): 10001 100.74, 10002 99.61, 10003 99.92, 10004 98.95, 10005 97.91, 10006 99.56,
10007 99.50, 10008 101.68, 10009 98.50, 10010 96.95, 10011 100.20, 10012 100.60, 10013 101.20,
10014 98.04, 10015 99.13, 10016 100.60, 10017 98.38, 10018 96.92, 10019 96.80, 10020 101.79,
10021 100.14, 10022 99.03, 10023 102.79, 10024 97.89. The 1.5 % aimed at for sigma is not
reached (1.72 % over the 32; the review measured 2.4 % over 14 seeds before the mirrors were
resized; `signoff/pending`, r12_sigma). The largest mismatch contributors, by the `mirrors`
bench (24 fixed seeds, tt, schematic, DC; sigma in % of the cut-off): sc_ref's copy of I_F 0.67
(0.85 with two sinks), the filter's unit sinks 0.67, the comparator 0.48 (`offset`), the
replica's term 0.30; all mirrors together 0.92. The mirrors together and the comparator give
about 1.04 % in quadrature, less than the 1.72 % seen: the rest (the DAC's code steps, the
biquad's own capacitors and followers, sc_ref's switches) is not broken down by a run yet.

## Departures from the plan

- **Biquad half**: the flipped-voltage-follower loop closes through an NMOS feedback device
  (gate on node A, source on vss) instead of a PMOS from vdd with a level shifter, so that one
  input common mode serves every corner (second review, case 1). H(s) = 1/(1 + s Ca/gm1 +
  s^2 Ca Cb/(gm1 gm2)), Q = sqrt(Cb gm1/(Ca gm2)); the derivation is in `sf_biquad`'s header.
  The feedback device is eight short NMOS segments in series, which keeps it in weak
  inversion with enough V_GS for the sink at A (docs/failures.md).
- **DAC**: PMOS unit sources with current steering (an NMOS unit at 2 nA sits at V_GS = 14 mV
  at the fast corner); N0 = 66 rather than about 70, for the 1.65 span at code 127.
- **vref**: 4*ibias into 297 kOhm of rppd while calibrating, so the replica outputs (the
  comparator's inputs) sit at 0.5..0.57 V, where the PMOS-input StrongARM decides at 1.14 V.
- **Replica outputs** carry 3.0 pF (vr1) and 1.5 pF (vrk) of MIM against the comparator's
  kickback, and sc_ref's switch events come ~80 ns after each clk edge.
- **C_sc** is centred on the whole calibration loop at tt, not only on the replica bench's G,
  and with the core drawn: 13 units of cap_cmim 10u x 10u (1.97 pF; it was 12 units and a
  10u x 7u trim on the schematic, which calibrated to 97.74 kHz at tt once sf_biquad and
  sf_replica were extracted: design run `signoff sim signoff/thetasf.toml cal --corner tt`).
- **Mirrors for matching** (design review R12): every NMOS unit sink of I_F is W=2u L=16u (four
  times the area of the first W=1u L=8u, the same W/L, so the same headroom), and sc_ref's copy
  of I_F averages four sinks into a four-unit PMOS diode.
- **DAC start-up**: a header PMOS opens the whole array (reference included) while en is low and
  the reference node is held at vss, so it starts below its operating point (replica start-up).
- **bias**: the ibias pin is the reference node itself (one net, one port; no nref port).
- **The drawn cells are simulated** from signoff's own extraction with each device's parallel
  fingers merged into one instance (`make pex`), which signoff matches to the schematic; Magic's
  finger-by-finger netlist made `cal` slower than 30 minutes.

## Commands

- `make demo`: the calibration at the typical corner (whole circuit, logic acting); prints the
  code, the cut-off and the other `cal` figures. About 7 minutes on one core of this machine.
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
  `make mc` (`cal` at tt with further fixed seeds, its spread by `crossings/mc.py`),
  `make restart-run` (design review R7), `make clock-gap-run` (R11; GAP_AT, GAP_CORNER).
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

The findings of the design review of the plan (R1..R7, held before any circuit existed) and of
the review of the first landing (R8..R13), each with the run or test that shows its fix.
"CI run" is the clean-clone `.ci/run` on commit 74f3d76 (drawn core extracted, the other blocks
schematic, kit models).

| id | finding | fix in the design | shown by | result |
|---|---|---|---|---|
| R1 | the comparator could not decide sign(I_F R_sc - dV) as wired | the replica followers' gates on the SC resistor's two terminals (64-unit on the higher), PMOS-input StrongARM | `replica` bench: vrk - vr1 at I_F steps 1 LSB apart; `cal` | sign_changes = 1 at tt, slow and fast (row `replica_sign_change`, CI run); every `cal` run converges (codes 52/83/37) |
| R2 | three comparator-offset budgets disagreed | one budget, sigma_os <= 1.2 mV; input pair 32 um^2 each, NMOS cross pair 200 um^2 each | rows `cmp_offset_sigma` and `offset_sigma`, 20 fixed-seed samples at tt | sigma_os = 0.65 mV; offset_sigma = 0.48 % (CI run) |
| R3 | the balance sits ~3 % low at the real inversion level | G measured at balance by the replica bench, C_sc centred on the whole loop | `replica` bench prints g_bal; `cal` at every corner | G = 3.69 (tt), 3.78 (slow), 3.62 (fast): +-2.2 %, against a +-0.5 % budget, open in docs/failures.md; cut-off after calibration 99.27/101.10/99.98 kHz (CI run); G at balance 3.64..3.78 at the crossings (`make crossings`) |
| R4 | the search truncates (0 to -1 LSB) | a half-unit DAC cell switched in by done | `cal`: half_cell_pre_v / half_cell_post_v; `dac`: done_step_lsb | the cell's control is 0 V before done and vdd 10 us after it at every corner (CI run) |
| R5 | the DAC range held only because the corners pair 80 nA with 0 C | N0 = 66 always-on units: span 0.59..1.67 of code 48 | `dac` bench span_lo, span_hi; `cal` at 70 C/80 nA/wcs and 0 C/120 nA/bcs (`make crossings`) | span 0.588..1.670 (rows `dac_span_low`, `dac_span_high`, CI run); codes 123 and 14 at the two crossings, 99.81 and 99.79 kHz (`make crossings` at fd0c296): met, but with little margin for mismatch at the hot end (open, r5_margin) |
| R6 | .ac and .noise after the calibration transient linearise at t = 0 | `filter` is a command bench in two passes and fails if pass 2's code differs from pass 1's | `filter`: code and code_cal | equal at every corner: 52, 83, 37 (CI run), the same as `cal`'s |
| R7 | reset and start needed a clock and an en edge | en is the asynchronous reset of every flop, released through a two-flop synchroniser | `make restart-run` (outside CI) | a 0.5 us en dropout at 120.7 us: the search restarted, code 50, 99.70 kHz (first landing, schematic; not rerun on this commit) |
| R8 | the replica bench measured at a stale operating point | vref from the IP's own bias block at the corner's ibias | `replica` bench at each corner, beside `cal` | vref 0.201 V at balance (tt); G 3.69/3.78/3.62 beside 99.27/101.10/99.98 kHz (CI run) |
| R9 | figures typed in from other benches | C_sc is sc_ref's subcircuit `sc_ref_csc`, charged and measured in the replica bench; the offset bench takes the loop's slope from the circuit's sf_replica in its own run | no such constant in a bench (`benches/replica.sp`, `benches/offset.sp`) | C_sc = 1.971 / 2.166 / 1.776 pF (tt / slow / fast, 13 units at the corners' cap models); slope 129.8..131.5 mV in the 20 offset samples (the typed one was 121.5 mV); offset_sigma 0.48 % (0.51 % before) (CI run) |
| R10 | the search relied on its reset value | the start code loaded through the wait; every state off the list reachable from reset back to the reset state on the next edge (the RTL's header); en low while vdd ramps is a datasheet requirement | `logic` bench: random initial states, en high (2000 seeds) and low (300) | failures 0 (CI run): reset state within 2 edges, done within 276, the right code from every start off the list; the RTL before the repair failed the same case (973 of 2000 seeds off the list after 2 edges, 1440 wrong codes); `cal` at tt unchanged (code 52, 99.27 kHz) |
| R11 | a clock gap mid-search corrupts the next decision | no detector: the datasheet requires clk to run while calibrating and states what a gap costs; the logic keeps its count and decided bits across a gap | `make clock-gap-run` at slow (outside CI); the `logic` bench's clock-stop case | gaps of 5 clocks in bits 6 and 2: code 83, 101.12 kHz (unchanged); in bit 1 (trial 1 LSB below the answer): code 81, 99.90 kHz (-1.2 %); clock-stop case passes (CI run) |
| R12 | the calibrated cut-off's mismatch spread left thin margin | every unit sink of I_F at four times the area (W=2u L=16u, same W/L); sc_ref's copy from four sinks | `mirrors` bench (contributors), `make mc` | contributors: sc_ref's copy 0.67 %, filter sinks 0.67 %, comparator 0.48 %, replica 0.30 %; sigma of the cut-off 1.72 % over 32 samples (8 of CI, 24 of `make mc`), 96.80..103.60 kHz, against the 1.5 % aimed at (the review's 2.4 % over 14 seeds before the resize); no sample outside 90..110 kHz |
| R13 | some mismatch draws could not be simulated | the circuit searched first (the node named, ibias, carries ~0.9 pF of gate; no stiff loop found); the time steps at sc_ref's switch events were set by ngspice's charge floor of the time-step error (chgtol, 1e-14 C): `cal` runs with chgtol=1e-13 | `make mc` with every sample simulated; the tt deck at both floors | seed 10007, which stopped at 180.6 us, simulates (99.50 kHz); every one of the 24 samples of `make mc` and the 8 of CI simulated (section Mismatch); vrk - vr1 at the seven strobes moves by at most 36 uV (0.03 LSB), half the time points |

Second review of the plan, case 1 (no single input common mode for slow and fast): held; fixed
by the biquad's NMOS feedback device (node A set from vss). Shown by the project's rows
`icm_window_low`, `icm_window_high` and `icm_window_sink` (`biquad_window` at each corner and at
both supply ends, V_ICM = 0.40 V, 200 mVpp differential, CI run): lowest margins 171.9 mV (input follower, fast, 1.32 V), 184.1 mV (top source, slow, 1.14 V), 89.3 mV (sink at A, fast, 1.14 V), all >= 50 mV. The case is entered in
docs/design_review.rst.

## Where things are

- `ip/`: one block a file; `layout/`: the drawn core's script, the finger merge, the CDL form for
  the kit's LVS, the pictures.
- `benches/`: plain ngspice decks and two command benches (`filter.py`, `model.py`; the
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

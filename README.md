# thetasf

A self-calibrating, fully differential 2nd-order Butterworth anti-alias low-pass at 100 kHz for
a sensor-interface chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), drawing 2.25 uA from 1.2 V
after calibration (tt, `cal`, schematic, full run; 1.14..1.32 V, 0..70 C). At every enable it trims its own cut-off against the chip's
1 MHz clock: a successive-approximation search (SystemVerilog) sets the follower bias current
through a 7-bit DAC until a replica's gm meets a switched-capacitor resistor.

Status: the whole circuit works at the typical corner on transistors with the search logic
acting (the schematic, estimated wire loads). Corners, mismatch, the drawn core, the Verilog-A
model, the logic's bench and flow and the planted faults are not closed yet: every row that is
not met, and every part not built, stands in `signoff/pending`.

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
```

| file | block |
|---|---|
| `ip/sf_biquad.spice` | the filter: per side a PMOS source follower (own n-well tied to its source) in a flipped-voltage-follower loop closed by an NMOS device; Ca from A to the output, Cb at the outputs (mostly differential) |
| `ip/cs_dac7.spice` | 7-bit current-steering DAC of PMOS unit sources: I_F = I_u (66 + code + done/2); a header switch opens the array and holds its reference at vss while en is low |
| `ip/bias.spice` | ibias diode (the pin itself is the reference that cs_dac7 mirrors), vref (a copy of ibias through rppd, while calibrating), power-down |
| `ip/sf_replica.spice` | 1-unit and 64-unit replicas of the filter's follower, gates on the SC resistor's terminals |
| `ip/sc_ref.spice` | switched-capacitor resistor R_sc = 1/(f_clk C_sc) carrying a copy of I_F, non-overlap generator; C_sc is its own subcircuit `sc_ref_csc` |
| `ip/strongarm.spice` | PMOS-input StrongARM comparator with SR latch |
| `ip/thetasf.spice` | the top: instances only, with the kit's sg13g2_buf_1 at the logic boundary |
| `layout/thetasf_core.py` | the drawn core: sf_biquad and sf_replica, one klayout.db script placing the kit's PCells |
| `rtl/thetasf_sar.sv` | the search: en as asynchronous reset, two-flop synchroniser, 48-clock wait, 7 bits of 32 clocks, strobe, en_cal, done, frozen code |

## Results

All figures below come from `signoff run signoff/thetasf.toml` (configuration `thetasf`, the
same run that CI makes on this commit), on the schematics (kit models, estimated wire loads,
junction areas), with the search logic acting in every `cal` run, at the corners of the locked
limits: tt (1.2 V, 27 C, 100 nA), slow (ss, 1.14 V, 0 C, wcs passives, 80 nA) and fast (ff,
1.32 V, 70 C, bcs passives, 120 nA). The cut-off, the calibration time and the code are taken
after calibration; the step and start-up benches run with the code tied (before calibration,
at codes 0, 127 and 64). Noise is a `.noise` estimate (ngspice has no periodic noise analysis),
referred to the differential input. Nothing is extracted yet.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| fc_cal_typ, fc_cal: -3 dB cut-off after calibration | 94..106 kHz | 99.69 | 100.99 | 99.49 | `cal` (whole circuit, logic acting) |
| fc_cal_mismatch: the same, 8 fixed-seed mismatch samples at tt | 90..110 kHz | 96.00..101.51 | | | `cal` |
| calibrated code | | 50 | 80 | 35 | `cal`, `filter` |
| cal_time: en rise to done rise | <= 300 us | 273.5 | 273.5 | 273.5 | `cal` |
| supply_current: vdd current after calibration, ibias excluded | <= 4 uA at tt | 2.25 | (2.11) | (2.60) | `cal` |
| dc_gain, at the calibrated code | -1..0 dB | -0.010 | -0.010 | -0.010 | `filter` (two passes) |
| thd, 200 mVpp differential, 20 kHz | <= -40 dB | -48.8 | -47.5 | -51.3 | `filter` |
| noise, input-referred, 100 Hz..200 kHz | <= 150 uVrms | 96.0 | 84.9 | 107.2 | `filter` (.noise estimate) |
| step_overshoot, worst of codes 0 and 127 | <= 10 % | 5.26 | 4.92 | 5.08 | `step` |
| step_settle to 1 %, worst of codes 0 and 127 | <= 50 us | 17.9 | 21.7 | 15.6 | `step` |
| replica_startup, from 0 V | <= 40 us | 31 | **42 (missed)** | 18 | `startup` |
| filter_startup, from 0 V | <= 100 us | 30 | 41 | 23 | `startup` |
| offset_sigma: cut-off shift from comparator offset, sigma of 20 samples | <= 2 % | 0.51 | | | `offset` |
| cmp_offset_sigma (the project's row): StrongARM offset, sigma of 20 samples | <= 1.2 mV | 0.64 | | | `offset` |
| icm_window_low/high/sink (the project's rows), worst of 1.14 and 1.32 V | >= 50 mV | 179.4 / 244.3 / 204.3 | 175.2 / 184.2 / 298.4 | 171.7 / 318.9 / 89.5 | `biquad_window` |
| model_agreement, drift_0_70C (stretch) | <= 3 %, <= 15 % | not built | | | `model` |
| logic_bench, logic_reset, flow_* | | not built | | | `logic`, `flow` |

Supply current is the row's figure at tt only; slow and fast are printed for reference. The
input common mode is 0.40 V at every corner (window 0.23..0.58 V with 50 mV kept at both ends,
from the headroom equation in `sf_biquad`'s header); the output common mode is self-biased at
V_ICM + V_SG: 0.685 V (tt), 0.753 V (slow), 0.597 V (fast) (`biquad_ac`, schematic, run with `signoff sim`
at the I_F that gives 100 kHz at each corner; not part of CI).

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
  code, the cut-off and the other `cal` figures. About 25 minutes on one core of this machine.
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
  `make restart-run` (design review R7).

The project needs `signoff`, its sign-off tool, installed on the machine with ngspice 45,
Verilator, Magic, Netgen, KLayout (`$PYTHON_EXE` with the klayout module) and the IHP SG13G2 kit
under `$PDK_ROOT`. The last line of `signoff run` is its verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`;
`SIGNOFF FAIL` means something failed that is not.

## Design review

Seven findings of the design review of the plan (held before any circuit existed), each with
the run or test that shows its fix. "full run" is `signoff run signoff/thetasf.toml` on this
commit (schematics with estimated wire loads, kit models; the same run that CI makes).

| id | finding | fix in the design | shown by | result |
|---|---|---|---|---|
| R1 | the comparator could not decide sign(I_F R_sc - dV) as wired | the replica followers' gates on the SC resistor's two terminals (64-unit on the higher), PMOS-input StrongARM | `replica` bench at tt: vrk - vr1 at I_F steps 1 LSB apart; `cal` | sign_changes = 1 at tt, slow and fast (row `replica_sign_change`); at tt vrk - vr1 = -1.00 mV and +0.02 mV one LSB apart (1.02 mV/LSB); every `cal` run converges (codes 50/80/35) |
| R2 | three comparator-offset budgets disagreed | one budget, sigma_os <= 1.2 mV; input pair 32 um^2 each, NMOS cross pair 200 um^2 each (it enters the input at 1.24:1) | rows `cmp_offset_sigma` (the project's) and `offset_sigma` (locked), 20 fixed-seed samples at tt | sigma_os = 0.64 mV (<= 1.2); offset_sigma = 0.51 % (<= 2 %) |
| R3 | the balance sits ~3 % low at the real inversion level | G measured at balance by the replica bench, C_sc centred on it, then on the whole loop | `replica` bench prints g_bal; `cal` at every corner | G = gm R_sc at balance 3.65 (tt, 0.88 ln 64), 3.74 (slow), 3.57 (fast): a +-2.4 % spread against the +-0.5 % budget, listed as open in docs/failures.md (`replica`, full run, schematic); the replica bench alone would centre C_sc at 2.04 pF, the whole loop at tt (comparator and timing included) put it at 12 units + a 10u x 7u trim (1.93 pF), written in `sc_ref`'s header; cut-off after calibration 99.69/100.99/99.49 kHz |
| R4 | the search truncates (0 to -1 LSB) | a half-unit DAC cell switched in by done | `cal`: half_cell_pre_v / half_cell_post_v (the cell's buffered control just before and 10 us after done); `dac`: i_code48_done_na, done_step_lsb | the half cell's control is 0 V just before done and vdd 10 us after it (tt, slow, fast); in `dac` done adds 0.502 LSB at code 48 (tt) |
| R5 | the DAC range held only because the corners pair 80 nA with 0 C | N0 = 66 always-on units, typical near code 48: span 0.59..1.67 of code 48 | `dac` bench: i_code0/48/127_na, span_lo, span_hi | span 0.590..1.668 (tt), 0.588..1.671 (slow), 0.590..1.666 (fast) of code 48 (rows `dac_span_low`, `dac_span_high`); the codes used: 50 (tt), 80 (slow), 35 (fast) |
| R6 | .ac and .noise after the calibration transient linearise at t = 0 | `filter` is a command bench in two passes and fails if pass 2's code differs from pass 1's | `filter`: code (read back from pass 2's circuit) and code_cal (pass 1) | pass 2's code equals pass 1's at every corner: 50 (tt), 80 (slow), 35 (fast); pass 1 is `cal`'s circuit and gives the same codes as `cal` |
| R7 | reset and start needed a clock and an en edge | en is the asynchronous reset of every flop, released through a two-flop synchroniser; the search starts on its level | `make restart-run`: `cal` with a 0.5 us en dropout at 120.7 us, between two clock edges in bit 5's settling (outside CI) | `signoff sim` of `cal` at tt with the dropout: the search restarted, done rose 273.3 us after en's second rise, code 50, 99.70 kHz (schematic; before the comparator's estimated wire loads were added) |

Second review of the plan, case 1 (no single input common mode for slow and fast): held; fixed
by the biquad's NMOS feedback device (node A set from vss). Shown by the project's rows
`icm_window_low`, `icm_window_high` and `icm_window_sink` (`biquad_window` at each corner and at
both supply ends, V_ICM = 0.40 V, 200 mVpp differential): lowest margins 171.7 mV (input follower, fast, 1.32 V), 184.2 mV (top source, slow, 1.14 V), 89.5 mV (sink at A, fast, 1.14 V), all >= 50 mV. The case is entered in
docs/design_review.rst.

## Where things are

- `ip/`: one block a file; `layout/`: the drawn core's script, the finger merge, the CDL form for
  the kit's LVS, the pictures.
- `benches/`: plain ngspice decks and one command bench (`filter.py`), each a `[[bench]]` of
  `signoff/thetasf.toml` (and `core_dc`, `startup` of `signoff/thetasf_core.toml`);
  `benches/fixture.spice` holds what the chip provides around the IP (the ibias PMOS mirror, the
  output loads). `signoff run` runs the benches that a row uses; the design benches
  `biquad_ac`, `pmos_n`, `comparator`, `bias_op` and `mirrors` (block figures, n of
  sg13_lv_pmos, the kit's rppd noise, the mismatch ranking) are run with `signoff sim
  signoff/thetasf.toml BENCH --corner C` and are not part of CI.
- `meas/`: the -3 dB point from a multitone and THD, from ngspice raw files (numpy, scipy);
  tested by `tests/test_meas.py`, whose raw files the tests write into `tests/cases/`.
  `tests/test_merge_fingers.py` tests the finger merge; `tests/faults/` holds the planted faults.
- `signoff/thetasf.limits.toml`, `signoff/thetasf_core.limits.toml`: exact copies of the locked
  limits; `signoff/pending`: the open list. `crossings/`: the configuration and scripts of
  `make crossings` and `make mc` (outside CI).
- `docs/failures.md`: each design failure, its cause and its fix; `docs/design_review.rst`: the
  second review's case that held for the plan; `docs/sf_biquad.png`, `docs/sf_replica.png`: the
  drawn cells.

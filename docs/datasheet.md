# thetasf datasheet

Self-calibrating, fully differential 2nd-order Butterworth low-pass at 100 kHz, IHP SG13G2
(sg13_lv MOS, cap_cmim), one 1.2 V supply, a few uA. At every enable it trims its own cut-off
against the chip's 1 MHz clock: a successive-approximation search (`rtl/thetasf_sar.sv`) sets
the filter's bias current through a 7-bit current DAC until the gm of a replica follower meets
the conductance of a switched-capacitor resistor clocked at 1 MHz. The cut-off then follows
C_sc*f_clk/C, a ratio of capacitors and the clock, not the process.

Views: the transistor-level IP (`ip/thetasf.spice` and its blocks; sf_biquad and sf_replica
drawn, `layout/thetasf_core.py`), the search logic (SystemVerilog, synthesisable, routed by the
stock OpenROAD flow: `flow/`), and a Verilog-A model of the filter (`model/thetasf_biquad.va`,
OpenVAF).

## Pins

The analog macro (`thetasf`) and the search logic (`thetasf_sar`) are placed side by side; the
chip connects them as in the table. Logic levels are CMOS at vdd; the macro's logic inputs enter
through the kit's sg13g2_buf_1 cells.

| pin | block | direction | level | function |
|---|---|---|---|---|
| vdd, vss | both | supply | 1.14..1.32 V | one supply for the analog and the logic |
| ibias | thetasf | input (current) | 100 nA +-20 % into the pin | bias reference, from a PMOS mirror of the chip |
| en | both | input | CMOS | high: on and calibrate; low: power down (outputs not driven), asynchronous reset of the logic |
| clk | both | input | CMOS, 1 MHz, 50 % | reference clock of the cut-off (sc_ref) and the logic's clock |
| inp, inn | thetasf | input | common mode 0.40 V, 200 mVpp differential (the THD row, at 20 kHz) | filter input, driven through 10 kOhm per side |
| outp, outn | thetasf | output | common mode V_ICM + V_SG (0.685 V at tt: `core_dc`, extracted, the run named under Figures) | filter output, 0.5 pF + one gate per side |
| code[6:0] | logic -> thetasf | output / input | CMOS | DAC code |
| done | logic -> chip | output | CMOS | calibration finished: the output is valid from here on; stays high through track-mode updates |
| half | logic -> thetasf | output / input | CMOS | switches in the DAC's half-LSB cell: high after done, low during a track-mode update (the trials compare at code + 1 and code, as the search did) |
| track | chip -> logic | input | CMOS | track mode: high after done runs a background update every 4 ms (one LSB at most, dead band of one LSB); low holds the code until en falls, as without the mode (section Track mode) |
| en_cal | logic -> thetasf | output / input | CMOS | powers the replica, SC resistor and comparator while calibrating |
| strobe | logic -> thetasf | output / input | CMOS | comparator clock |
| cmp | thetasf -> logic | output / input | CMOS | comparator decision (1 = gm too high for the trial code) |
| rail | logic -> chip | output | CMOS | range flag: high with done when the search ended at code 0 or 127, or an update left the held code there (the trim may have run out of range: the cut-off is not trusted), low while searching and at once when en falls; 0 at every corner and crossing run (`cal`, `make crossings`) |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 1.14 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| ibias into the pin | 80 nA | 100 nA | 120 nA |
| clk frequency | | 1 MHz | |
| input common mode | | 0.40 V (window 0.23..0.58 V with 50 mV kept: sf_biquad's header, by hand; margins in the table, `biquad_window`) | |
| output load, each side | | 0.5 pF + one gate | |

The corners judged: tt (1.2 V, 27 C, 100 nA, typical passives), slow (ss, 1.14 V, 0 C, 80 nA,
wcs passives) and fast (ff, 1.32 V, 70 C, 120 nA, bcs passives).

At 200 mVpp differential the followers slew near and above the cut-off (the sink at node A
carries only I_F into Ca), so the THD there is worse than -40 dB and the gain falls below the
small-signal response (design runs at 50 and 100 kHz, code held at the calibrated one, sf_biquad
and sf_replica extracted, on the circuit before the comparator's current-limiting tail). Content
near the cut-off and above must stay well below that level.

## Power-up, enable and clock requirements

- **en is held low while vdd ramps.** en low is the logic's asynchronous reset and powers the
  analog down. Once en has been low, no power-up state of the logic survives. With en high from
  power-up the logic leaves any state that a reset cannot reach within a bounded number of
  clocks (design review R10; the `logic` bench's random-state cases), but a random power-up
  state that looks like a finished search (done high at the end count) keeps its random code:
  only en low gives a calibrated filter.
- **A calibration takes 273.5 us** from the rise of en to the rise of done (272 clocks after a
  two-flop synchroniser; `cal` at every corner, the run named under Figures). The code is frozen after done until en falls; every rise of en starts
  a new search from the reset state; an en dropout of any length restarts it.
- **The output is not valid until done.** From the rise of en until done rises the search
  sweeps the live filter's bias through its trial codes, 32 clocks each, and the cut-off moves
  with them. In the `cal` run at tt of the run named under Figures (the same run as `make demo`:
  whole circuit, sf_biquad and sf_replica extracted, other blocks schematic, logic acting), en
  rises at 5 us: code 64 through the 48-clock wait and the first trial (to 86.5 us), then 32,
  48, 40, 44, 42, 41, and 41 frozen when done rises at 278.5 us. On the model (the `model`
  bench at tt, 27 C, same run; done high) those codes put the cut-off between 91.5 kHz (code
  32) and 122.2 kHz (code 64); the first trial is always 64 and the second 32 or 96, and over
  the whole range, codes 0 to 127, the model's cut-off runs from 59.6 to 179.2 kHz. The output
  common mode comes up from its en-low level (0.44 V) to 0.68 V within 5 us of en (same run)
  and steps with each trial code. The calibration trace plot shows the codes at each corner.
  Take no sample before done, and let the filter settle after it (step settling 5.5..21.3 us,
  `step`, the table below).
- **The cut-off drifts with temperature after done** (model, tt, ibias held at 100 nA: the
  `model` bench of the run named under Figures). The code is frozen at done, and the cut-off
  then follows U_T = kT/q: about -0.35 %/C near 0 C and -0.29 %/C near 70 C.

  | calibrated at | code | 0 C | 27 C | 70 C | largest change over 0..70 C |
  |---|---|---|---|---|---|
  | 0 C | 31 | 99.86 kHz | 90.87 kHz | 79.34 kHz | -20.6 % (at 70 C; `drift_cal0`) |
  | 27 C | 41 | 110.48 kHz | 100.61 kHz | 87.92 kHz | -12.6 % (at 70 C; `drift_0_70C`) |
  | 70 C | 55 | 125.12 kHz | 114.05 kHz | 99.79 kHz | +25.4 % (at 0 C; `drift_cal70`) |

  Re-enable (cycle en: a new calibration, 273.5 us with the output not valid) whenever the die
  temperature has moved by more than the system's budget allows since the last calibration:
  10 C of change moves the cut-off by 2.9 to 3.5 %, and 17 to 20 C by 6 %, the half-width of
  the 94..106 kHz window that the calibration itself is judged in. The drift plot shows the three
  calibrations. Or set track high: the updates hold the cut-off while the filter runs (section
  Track mode).
- **While en is low** the filter is powered down and its outputs are not driven: the followers
  and their current sources are off, and each output rests near the input common mode at a
  level set by leakage, behind a high impedance. The logic is in reset (code 64, done and rail
  low), the ibias pin is held at vss by the power-down switch (1.6..2.7 mV), so the chip's ibias
  current, if its mirror keeps running, flows into vss. From the `en_low` bench of the run named
  under Figures (whole circuit, sf_biquad and sf_replica extracted, other blocks schematic; en
  low, the logic's outputs in reset, clk running, inputs at 0.40 V through 10 kOhm):

  | en low | slow | tt | fast |
  |---|---|---|---|
  | outp, outn (both sides alike) | 469 mV | 442 mV | 401 mV |
  | outp's impedance at 1 Hz / 100 kHz (`en_low_zout` at 1 Hz) | 606 MOhm / 771 kOhm | 15.8 MOhm / 803 kOhm | 4.2 MOhm / 834 kOhm |
  | current drawn by the inputs from their source | 0.5 pA | 2.7 pA | 24.7 pA |
  | vdd current, ibias excluded (`en_low_current`) | 2.0 nA | 12.6 nA | 164 nA |

  The vdd current with en low is leakage. A hand run of the same deck (branch wt-docs at
  a4ddc25, the circuit before the R14 and R15 changes) with clk held low gave 12.60 nA at tt
  against 12.7 with clk running, and with each block on its own supply, at fast, the largest
  shares were sc_ref 58.5 nA, the eleven logic-boundary buffers 42.4 nA and cs_dac7 34.7 nA. A
  load that draws current from an output while en is low moves it accordingly (1 nA moves it by
  4 to 600 mV): sample nothing until done.
- **After done with track low the logic's clock stops at its two clock gates** (the kit's
  sg13g2_lgcp_1): no flop is clocked until en falls, and only the gates' clock pins toggle. The
  flow's power report of the routed logic (the `flow` bench of the run named under Figures,
  every register at its state after done) gives 448.9 nA (`logic_idle_current`, the larger of
  the flow's corners), against 1.34..1.59 uA before the gates. The chip may still stop clk after
  done with track low, and must run it again before the next rise of en; with track high clk
  must run (section Track mode).
- **clk must run without a gap while calibrating** (from the rise of en until done). While the
  clock stops, the switched-capacitor resistor stops and the replica node drifts; the logic
  keeps its count and the bits already decided (the `logic` bench's clock-stop case), but the
  bit under trial may be decided on a node that has not settled again. What a gap costs, from
  `make clock-gap-run` at the slow corner (whole circuit, drawn core extracted, on 74f3d76's
  circuit, before the neutralisers and the R15 DAC; the clock held low for 5 clocks with 15
  clocks of the bit's settling left after it; without a gap: code 83, 101.10 kHz): in bit 6 (trial 19 LSB below the answer) and in bit 2 (trial 1 LSB above it)
  nothing, code 83, 101.12 kHz; in bit 1 (trial 1 LSB below it) the bit was cleared wrongly:
  code 81, 99.90 kHz (-1.2 %). A trial that lies a few LSB below the answer can be cleared the
  same way, at a cost of up to that bit's weight. After a gap, cycle en to calibrate again.
- Without a clock the reset leaves code 64 with done low: the filter works uncalibrated (cut-off
  as in the code-64 curve of the response plot).

## Track mode

With `track` high after done, the logic keeps the cut-off calibrated while the filter runs,
against the drift of the power-up section (the code frozen: -20.6 % from a calibration at 0 C
to 70 C). Low, the code is frozen until en falls, exactly as without the mode.

- **An update every 4 ms** (TPER = 4000 clocks, a parameter of the logic, from the synchronised
  rise of track): en_cal high and half low for 80 or 112 clocks, i.e. a 48-clock wake (the
  replica, the SC resistor and the comparator settle from power-down), trial 1 at code + 1 (32
  clocks), and trial 2 at the code (32 clocks) unless trial 1 already moved it. The code moves by one
  LSB at most per update (up when code + 1 is still "gm too low", down when the code is "gm too
  high"), and holds while the target lies within one LSB: a dead band of one LSB, no limit
  cycle. A drift of the target by one LSB (0.8 % of I_F) takes about 3 C, against 4 ms an update.
  done stays high through updates; half (the DAC's half-LSB cell) is low through each update;
  rail is high while the held code is 0 or 127. track falling mid-update ends it with the code
  unchanged; en low resets everything; clk must run while track is high (a gap mid-update costs
  at most that update).
- **What it costs** (tt, the run named under Figures): the analog macro (`track`, transistors)
  0.106 uA on average at the 4 ms period (the largest update's charge, 0.422 nC, above the idle
  current; `track_supply`); the logic 894.4 nA with track high (`logic_track_current`: track's
  synchroniser, the period count's run flop and the first stage of its ripple prescaler clocked
  on every edge, the later stages at halved rates; the flow's power report of the routed
  netlist, an estimate) against 448.9 nA with track low (`logic_idle_current`, the clock gates
  closed). The mode adds about 0.55 uA in all, against its aim of 0.2 uA, mostly in the logic.
- **What the live filter sees** (the `track` bench at tt of the run named under Figures, whole circuit, sf_biquad and
  sf_replica extracted, other blocks schematic, logic acting, input steady at its common mode):
  the largest differential output excursion over three updates 50.1 uV (`track_disturb`;
  the filter's integrated noise is about 100 uV), the 1 MHz clock's spur while sc_ref runs
  -139.8 dBc of 200 mVpp (`track_spur`). During an update the cut-off is half an LSB lower (half
  off), and half an LSB higher for trial 1 (code + 1), for 32 to 80 us: about -0.4 to +0.4 % of
  the cut-off, which a passband signal hardly sees (at 20 kHz a 1 % shift of the cut-off moves
  the gain by about 3e-5 and the phase by about 0.16 degrees).
- **How well it follows** (the same bench and run): after a -2.5 % step of the chip's bias current,
  the code went 41 -> 42 -> 43 in two updates and held 43 in the third; a fresh search at the
  new bias finds 43 (`track_code_err` 0 LSB); the cut-off at the tracked code 99.88 kHz
  (`track_fc_err` 0.120 %). On the model (the `model` bench of the same run, parameters from block runs), over 0..70 C and
  back after a calibration at 0, 27 or 70 C, the tracked cut-off stays within 99.49..100.51 kHz (`track_drift` 0.515 %; the drift
  plot's right panel).
- **When to use it**: when the die temperature moves by more than a few C while the filter runs
  and a re-enable (273.5 us with the output not valid) can't be afforded. Leave it low when the
  temperature is steady or a re-enable is cheap: the logic then draws only its idle current.

## The model

`model/thetasf_biquad.va` (Verilog-A, continuous time, compiled by OpenVAF: `make model`) is
sf_biquad's half-circuit equations with cs_dac7's law I_F = I_u (N0 + code + done/2) and
gm = I/(n U_T) 2/(1 + sqrt(1 + 4 I/I_spec)), U_T = kT/q; ports inp, inn, outp, outn (ideal
outputs: the load is in Cb); code and done are instance parameters. Its parameters at a corner
come from the `model` bench's block runs of that corner (the DAC, the biquad's devices at their
operating point, the netlist's capacitors). In the run named under Figures (drawn sf_biquad
extracted, cs_dac7 and bias schematic):

| parameter | tt | slow | fast |
|---|---|---|---|
| I_u (nA) / N0 | 2.540 / 56.02 | 2.073 / 56.01 | 2.987 / 55.75 |
| k1 = I1/I_F, k2 = I2/I_F | 1.015, 1.024 | 1.029, 1.023 | 1.002, 1.026 |
| n1, I_spec1 (uA) | 1.202, 3.27 | 1.194, 2.87 | 1.217, 3.99 |
| n2, I_spec2 (uA) | 1.322, 1.69 | 1.258, 1.28 | 1.331, 2.10 |
| Ca, Cb (pF, a side, Cb with the bench load) | 16.56, 7.53 | 18.18, 8.24 | 14.94, 6.83 |
| CA0, Cgs1, Cgd1, Cn (fF) | 165, 178, 34, 195 | 165, 171, 32, 186 | 165, 184, 33, 199 |
| gA (nS) | 74.3 | 62.8 | 86.3 |
| worst cut-off error against the transistors (codes 0, 48, 64, 127) | 0.96 % | 1.25 % | 0.77 % |

Cn is the neutraliser's gate capacitance from the other side's input to this side's output
(design review R14). With the code frozen at 27 C's (41 on the model, 100.27 kHz), the model
gives 110.48 kHz at 0 C and 87.92 kHz at 70 C (ibias held at 100 nA): the cut-off follows
U_T = kT/q when the chip's ibias does not track temperature (drift 12.6 %, the stretch row's
limit 15 %). The calibration at each enable removes it. Against the calibration's own
temperature the drift is larger: -20.6 % at 70 C after a calibration at 0 C, +25.4 % at 0 C
after one at 70 C (the power-up section's table, and how often to re-enable).

## The search logic

`rtl/thetasf_sar.sv`, synthesisable SystemVerilog, with the kit's clock-gate cell
sg13g2_lgcp_1 instantiated twice; through the stock OpenROAD flow on sg13g2_stdcell (`flow/`,
the `flow` bench in the run named under Figures): 505 cells, 6760 um^2 of cells, routed
with no violation, setup slack 497.03 ns and hold slack 0.119 ns (worst of the flow's slow,
1.08 V / 125 C, and fast, 1.32 V / -40 C, Liberty corners, 5 % derate). The SDC takes clk at
1 MHz, inputs and outputs with half a period of budget each, en's removal check waived (a
synchronised asynchronous reset; recovery timed), and the track mode's period count's ripple
prescaler as generated clocks, one at each stage's clock pin (the removal check of the stages'
reset waived: no stage is clocked on the edge that releases it; recovery timed). The routed block's KLayout DRC has no
violation apart from 15 density and coverage items on its unfilled die, left to the chip's
fill. After done it draws 448.9 nA with track low and 894.4 nA with track high (the flow's
power report; the latter an estimate). The range flag `rail` and `half` are flops, set on the
edge that sets done or ends an update, so neither glitches while an update moves the code; the
`logic` bench's cases set rail in exactly the searches and updates that end at code 0 or 127,
and en low clears it at once.

## Figures

Noise is a `.noise` estimate at the calibrated code (ngspice has no periodic noise analysis;
the circuit is static after calibration, with the SC resistor, replica and comparator off).
*Before calibration* marks figures taken with the code tied; *after calibration*, figures taken
at the code that the search found in the same run (whole circuit on transistors, the search
logic co-simulated).

<!-- FIGURES: from here to the END marker, made by docs/plots.py; do not edit by hand -->

Figures of the clean-clone CI run on commit d17b339 (SIGNOFF PASS for thetasf, SIGNOFF OPEN for thetasf_core): minimum and maximum over the corners tt, slow and fast and
over the codes, samples or supply ends where the row has them (blank where the row is
taken at tt alone), typical at tt. Rows at tt alone are so by the specification
(mismatch, supply current, the logic and the flow, the model's drift).

| figure | min | typ | max | unit | taken | from | row |
|---|---|---|---|---|---|---|---|
| -3 dB cut-off | 97.01 | 100.1 | 102.8 | kHz | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `fc_cal` |
| -3 dB cut-off, 8 fixed-seed mismatch samples at tt | 97.17 | mean 99.22, sigma 1.00 % | 100.3 | kHz | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `fc_cal_mismatch` |
| calibration time, en rise to done rise | 273.5 | 273.5 | 273.5 | us | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `cal_time` |
| supply current after calibration, ibias excluded |  | 2.248 |  | uA | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `supply_current` |
| differential DC gain | -0.0104 | -0.0096 | -0.0093 | dB | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `dc_gain` |
| THD, 200 mVpp differential at 20 kHz | -48.34 | -46.81 | -46.08 | dB | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `thd` |
| input-referred noise, 100 Hz..200 kHz (.noise estimate) | 79.64 | 91.41 | 106.3 | uVrms | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `noise` |
| step overshoot, codes 0 and 127 | 3.986 | 4.426..5.710 | 5.710 | % | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `step_overshoot` |
| step settling to 1 %, codes 0 and 127 | 5.527 | 6.226..17.95 | 21.25 | us | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `step_settle` |
| replica node start-up from 0 V | 15.00 | 24.00 | 30.00 | us | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `replica_startup` |
| filter output common-mode start-up from 0 V | 5.000 | 7.000 | 11.00 | us | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `filter_startup` |
| cut-off shift from comparator offset, sigma of 20 samples (inputs at the replica's level) |  | 0.2872 |  | % |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `offset_sigma` |
| the same at each corner | 0.2872 | 0.2872 | 0.3392 | % |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `offset_sigma_corners` |
| comparator offset at the replica's level, sigma of 20 samples |  | 0.3892 |  | mV |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `cmp_offset_sigma` |
| model against transistor cut-off, codes 0, 48, 64, 127 | 0.7690 | 0.9570 | 1.251 | % | before calibration (code tied) | model (parameters from block runs) | `model_agreement` |
| cut-off change 0..70 C, code frozen at 27 C |  | 12.61 |  | % | after calibration | model (parameters from block runs) | `drift_0_70C` |
| largest cut-off change 0..70 C, code frozen at 0 C |  | 20.55 |  | % | after calibration | model (parameters from block runs) | `drift_cal0` |
| largest cut-off change 0..70 C, code frozen at 70 C |  | 25.38 |  | % | after calibration | model (parameters from block runs) | `drift_cal70` |
| largest cut-off error 0..70 C and back, track mode, calibrated at 0, 27 or 70 C |  | 0.5150 |  | % | after calibration | model (parameters from block runs) | `track_drift` |
| stopband: worst attenuation 1..30 MHz below the DC gain | 42.37 | 43.13 | 43.69 | dB | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `stopband` |
| stopband: worst attenuation 1..100 MHz below the DC gain | 42.37 | 43.13 | 43.69 | dB | before calibration (code tied) | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `stopband_100meg` |
| range flag after calibration (1: code 0 or 127) | 0 | 0 | 0 |  | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `range_flag` |
| track mode: code after a -2.5 % bias step against a fresh search's |  | 0 |  | LSB | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `track_code_err` |
| track mode: cut-off after tracking against 100 kHz |  | 0.1202 |  | % | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `track_fc_err` |
| track mode: largest differential output excursion at an update, steady input |  | 50.11 |  | uV | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `track_disturb` |
| track mode: 1 MHz spur at the output while sc_ref runs, against 200 mVpp |  | -139.8 |  | dBc | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `track_spur` |
| track mode: added average vdd current, an update every 4 ms |  | 0.1056 |  | uA | after calibration | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `track_supply` |
| input window margin, low end (1.14 and 1.32 V) | 171.9 | 179.5..179.9 | 179.9 | mV |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `icm_window_low` |
| input window margin, high end (1.14 and 1.32 V) | 184.1 | 244.2..424.1 | 498.8 | mV |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `icm_window_high` |
| input window margin, sink at A (1.14 and 1.32 V) | 89.33 | 204.3..204.7 | 298.9 | mV |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `icm_window_sink` |
| vdd current with en low, ibias excluded | 1.953 | 12.58 | 163.8 | nA |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `en_low_current` |
| output impedance at 1 Hz with en low | 4.216 | 15.78 | 606.5 | MOhm |  | transistors: sf_biquad and sf_replica extracted, other blocks schematic | `en_low_zout` |
| DAC current at code 0 over code 48 | 0.5474 | 0.5486 | 0.5487 |  |  | schematic | `dac_span_low` |
| DAC current at code 127 over code 48 | 1.733 | 1.735 | 1.737 |  |  | schematic | `dac_span_high` |
| failed checks of the logic's self-checking bench |  | 0 |  |  |  | RTL (Verilator, Icarus) | `logic_bench` |
| unknown outputs in the reset test |  | 0 |  |  |  | RTL (Verilator, Icarus) | `logic_reset` |
| routing and DRC violations of the routed logic |  | 0 |  |  |  | routed netlist (OpenROAD) | `flow_violations` |
| worst setup slack, slow and fast |  | 497.0 |  | ns |  | routed netlist (OpenROAD) | `flow_setup_slack` |
| worst hold slack, slow and fast |  | 0.1190 |  | ns |  | routed netlist (OpenROAD) | `flow_hold_slack` |
| on-chip-variation derate applied by the flow |  | 5.000 |  | % |  | routed netlist (OpenROAD) | `flow_derate` |
| the logic's supply current after done, track low, clk running (power report) |  | 448.9 |  | nA |  | routed netlist (OpenROAD) | `logic_idle_current` |
| the logic's supply current after done, track high, clk running (power report, estimate) |  | 894.4 |  | nA |  | routed netlist (OpenROAD) | `logic_track_current` |
| DC gain of the drawn biquad alone, worst half | -0.0104 | -0.0096 | -0.0093 | dB | before calibration (code tied) | extracted | `core_dc_gain` |

<!-- END FIGURES -->

## Plots

Made by `make datasheet` (`docs/plots.py`) from the run folders of the run named above.

| | |
|---|---|
| ![response](fig_response.png) | Differential gain from 1 kHz to 100 MHz at each corner at the code nearest 100 kHz (the `stopband` bench: the whole circuit, code tied), down to the stopband's floor, and before calibration at code 64 (the `model` bench's transistor run, to 1 MHz). |
| ![step](fig_step.png) | Step response to a 40 mV differential input step, codes 0 and 127 (`step`). |
| ![cal](fig_cal_trace.png) | Calibration trace: the code against time in the `cal` run at each corner. |
| ![noise](fig_noise.png) | Input-referred noise density at the calibrated code (`filter`, .noise estimate). |
| ![drift](fig_drift.png) | The model's cut-off over temperature with the code frozen by a calibration at 0, 27 and 70 C (`model`, tt). |
| ![sf_biquad](sf_biquad.png) | The drawn biquad (sf_biquad), from its GDS (`make views`). |
| ![sf_replica](sf_replica.png) | The drawn replica (sf_replica), from its GDS (`make views`). |

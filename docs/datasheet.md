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
| en | both | input | CMOS | high: on and calibrate; low: power down, asynchronous reset of the logic |
| clk | both | input | CMOS, 1 MHz, 50 % | reference clock of the cut-off (sc_ref) and the logic's clock |
| inp, inn | thetasf | input | common mode 0.40 V, 200 mVpp differential | filter input, driven through 10 kOhm per side |
| outp, outn | thetasf | output | common mode V_ICM + V_SG (0.685 V at tt) | filter output, 0.5 pF + one gate per side |
| code[6:0] | logic -> thetasf | output / input | CMOS | DAC code |
| done | logic -> thetasf | output / input | CMOS | calibration finished; switches in the DAC's half-LSB cell |
| en_cal | logic -> thetasf | output / input | CMOS | powers the replica, SC resistor and comparator while calibrating |
| strobe | logic -> thetasf | output / input | CMOS | comparator clock |
| cmp | thetasf -> logic | output / input | CMOS | comparator decision (1 = gm too high for the trial code) |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 1.14 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| ibias into the pin | 80 nA | 100 nA | 120 nA |
| clk frequency | | 1 MHz | |
| input common mode | | 0.40 V (window 0.23..0.58 V with 50 mV kept) | |
| output load, each side | | 0.5 pF + one gate | |

The corners judged: tt (1.2 V, 27 C, 100 nA, typical passives), slow (ss, 1.14 V, 0 C, 80 nA,
wcs passives) and fast (ff, 1.32 V, 70 C, 120 nA, bcs passives).

## Power-up, enable and clock requirements

- **en is held low while vdd ramps.** en low is the logic's asynchronous reset and powers the
  analog down. Once en has been low, no power-up state of the logic survives. With en high from
  power-up the logic leaves any state that a reset cannot reach within a bounded number of
  clocks (design review R10; the `logic` bench's random-state cases), but a random power-up
  state that looks like a finished search (done high at the end count) keeps its random code:
  only en low gives a calibrated filter.
- **A calibration takes 273.5 us** from the rise of en to the rise of done (272 clocks after a
  two-flop synchroniser). The code is frozen after done until en falls; every rise of en starts
  a new search from the reset state; an en dropout of any length restarts it.
- **clk must run without a gap while calibrating** (from the rise of en until done). CLOCK_GAP
- Without a clock the reset leaves code 64 with done low: the filter works uncalibrated (cut-off
  as in the code-64 curve of the response plot).

## Figures

Noise is a `.noise` estimate at the calibrated code (ngspice has no periodic noise analysis;
the circuit is static after calibration, with the SC resistor, replica and comparator off).
*Before calibration* marks figures taken with the code tied; *after calibration*, figures taken
at the code that the search found in the same run (whole circuit on transistors, the search
logic co-simulated).

<!-- FIGURES: from here to the END marker, made by docs/plots.py; do not edit by hand -->
<!-- END FIGURES -->

## Plots

Made by `make datasheet` (`docs/plots.py`) from the run folders of the run named above.

| | |
|---|---|
| ![response](fig_response.png) | Differential gain after calibration at each corner (the `filter` bench's .ac at the calibrated code) and before calibration at code 64 (the `model` bench's transistor run). |
| ![step](fig_step.png) | Step response, 20 mV differential, codes 0 and 127 (`step`). |
| ![cal](fig_cal_trace.png) | Calibration trace: the code against time in the `cal` run at each corner. |
| ![noise](fig_noise.png) | Input-referred noise density at the calibrated code (`filter`, .noise estimate). |
| ![drift](fig_drift.png) | The model's cut-off over temperature with the code frozen at 27 C's (`model`, tt). |
| ![sf_biquad](sf_biquad.png) | The drawn biquad (sf_biquad), from its GDS (`make views`). |

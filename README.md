# thetasf

A self-calibrating, fully differential 2nd-order Butterworth anti-alias low-pass at 100 kHz for
a sensor-interface chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd), drawing about 2.5 uA from
1.2 V (1.14..1.32 V, 0..70 C). At every enable it trims its own cut-off against the chip's
1 MHz clock: a successive-approximation search (SystemVerilog) sets the follower bias current
through a 7-bit DAC until a replica's gm meets a switched-capacitor resistor.

Status: the whole circuit works at the typical corner on transistors with the search logic
acting (the schematic, estimated wire loads). Corners, mismatch, the drawn core, the Verilog-A
model, the logic's bench and flow and the planted faults are not closed yet: every row that is
not met, and every part not built, stands in `signoff/pending`.

## Block diagram

```
  ibias --> [bias] --nref--> [cs_dac7] --nbias = I_F(code)--+-------------+--------------+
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
| `ip/cs_dac7.spice` | 7-bit current-steering DAC of PMOS unit sources: I_F = I_u (66 + code + done/2) |
| `ip/bias.spice` | ibias diode (nref), vref (a copy of ibias through rppd, while calibrating), power-down |
| `ip/sf_replica.spice` | 1-unit and 64-unit replicas of the filter's follower, gates on the SC resistor's terminals |
| `ip/sc_ref.spice` | switched-capacitor resistor R_sc = 1/(f_clk C_sc) carrying a copy of I_F, non-overlap generator |
| `ip/strongarm.spice` | PMOS-input StrongARM comparator with SR latch |
| `ip/thetasf.spice` | the top: instances only, with the kit's sg13g2_buf_1 at the logic boundary |
| `rtl/thetasf_sar.sv` | the search: en as asynchronous reset, two-flop synchroniser, 48-clock wait, 7 bits of 32 clocks, strobe, en_cal, done, frozen code |

## Results

RESULTS_TABLE

## Commands

- `make demo`: the calibration at the typical corner (whole circuit, logic acting); prints the
  code, the cut-off and the other `cal` figures. About 7 minutes on one core.
- `make check`: the whole check, as CI runs it (`.ci/run` calls it): installs the pinned Python
  packages, builds the co-simulation library from `rtl/` with Verilator (ngspice's `vlnggen`),
  runs `signoff run signoff/thetasf.toml` whole, prints `signoff/pending`, and runs pytest.

The project needs `signoff`, its sign-off tool, installed on the machine with ngspice 45,
Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`; `SIGNOFF FAIL` means something failed that is not.

## Design review

REVIEW_TABLE

## Where things are

- `benches/`: plain ngspice decks and two command benches (`filter.py`), each a `[[bench]]` of
  `signoff/thetasf.toml`; `benches/fixture.spice` holds what the chip provides around the IP
  (the ibias PMOS mirror, the output loads).
- `meas/`: the -3 dB point from a multitone and THD, from ngspice raw files (numpy, scipy);
  tested by `tests/test_meas.py`, whose raw files the tests write into `tests/cases/`.
- `signoff/thetasf.limits.toml`: an exact copy of the locked limits; `signoff/pending`: the open
  list.
- `docs/failures.md`: each design failure, its cause and its fix.
- `doc/design_review.rst`: the second review's case that held for the plan.

* thetasf: the top of the IP, instances only.
*
* A self-calibrating, fully differential 2nd-order Butterworth low-pass at 100 kHz.
* Signal path: sf_biquad, biased by I_F from cs_dac7 (nbias). Calibration path, powered by
* en_cal: sf_replica + sc_ref compare the replica's gm with a switched-capacitor resistor
* clocked by clk; strongarm decides the sign at each strobe. The search logic (thetasf_sar,
* SystemVerilog) sits outside this netlist; its outputs enter through the kit's sg13g2 buffer
* cells below, and the comparator's decision leaves through one.
*
* Track mode (design review R20): with the logic's track input high after done, an update every
* 4 ms powers the calibration path again (en_cal) and compares at code + 1 and code on the
* filter's own DAC, the half-LSB cell off (the `half` pin, apart from done). No trial DAC of its
* own: a second array of unit sources would put its mismatch against the filter's sources into
* the calibrated cut-off 1:1 (the `mirrors` bench ranks the I_F copies first), to remove a
* disturbance that the shared DAC already keeps below the filter's noise: the `track` bench at
* tt (design run on branch track-bench at 0200386, sf_biquad and sf_replica extracted, other
* blocks schematic): 50.2 uV largest differential excursion over three updates with a steady
* input, the 1 MHz spur -141 dBc of 200 mVpp, 0.104 uA added at the 4 ms period. So nbias and
* the ibias pin carry no charge dummy against en_cal's edges.
*
* Ports:
*   vdd vss        supply 1.14..1.32 V, ground
*   ibias          bias current input (the chip pushes 100 nA +-20 % into it)
*   en             enable (high = on; low powers the IP down and resets the logic)
*   clk            1 MHz reference clock (to sc_ref)
*   inp inn        differential input, common mode 0.40 V
*   outp outn      differential output, common mode V_ICM + V_SG (self-biased)
*   code6..code0   DAC code from the logic       (logic levels, into buffer cells)
*   half           the half-LSB cell's control, from the logic (its `half` output: high after
*                  done except during a track-mode update; the logic's done flag stays outside)
*   en_cal         calibration power, from the logic
*   strobe         comparator clock, from the logic
*   cmp            comparator decision to the logic (1 = gm too high)
.subckt thetasf vdd vss ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp
* logic boundary: the kit's smallest buffer on each line
Xbc6 c6 code6 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc5 c5 code5 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc4 c4 code4 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc3 c3 code3 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc2 c2 code2 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc1 c1 code1 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbc0 c0 code0 vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbhf hf half vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbec ec en_cal vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbst st strobe vdd vss sg13g2_buf_1  $ the kit's smallest buffer: drives one logic line into the IP
Xbcm cmp cmpi vdd vss sg13g2_buf_1  $ the kit's smallest buffer: the decision out to the logic
* blocks
Xbias vdd vss ibias en ec vref bias  $ block: no size here, its devices are sized in subcircuit bias
Xdac vdd vss ibias en c6 c5 c4 c3 c2 c1 c0 hf nbias cs_dac7  $ block: no size here, its devices are sized in subcircuit cs_dac7
Xbq vdd vss inp inn outp outn nbias sf_biquad  $ block: no size here, its devices are sized in subcircuit sf_biquad
Xrep vdd vss nbias ec vx vref vr1 vrk sf_replica  $ block: no size here, its devices are sized in subcircuit sf_replica
Xsc vdd vss clk ec nbias vref vx sc_ref  $ block: no size here, its devices are sized in subcircuit sc_ref
Xcmp vdd vss vrk vr1 st cmpi strongarm  $ block: no size here, its devices are sized in subcircuit strongarm
.ends thetasf

thetasf cal: the whole circuit on transistors with the search logic acting
* en rises at 5 us; the logic (thetasf_sar, Verilator through d_cosim) calibrates; after done
* a nine-tone input (20 kHz grid) gives the -3 dB point (benches/cal_post.py), the supply
* current is averaged over the same window, and the logic's range flag (rail) is read there.
.include benches/fixture.spice
.include ip/thetasf.spice

.param vicm=0.40 tone=2m ten=5u
* tdrop: an en dropout of 0.5 us at tdrop (design review R7, `make restart-run`); the default
* lies past the run, so CI's run has none. The run is stretched by the time lost.
.param tdrop=1
* tgap: the clock stopped (held low) from the falling edge before tgap for tgl (whole clocks;
* design review R11, `make clock-gap-run`); the default lies past the run, so CI's clock has no gap.
.param tgap=1 tgl=5u
.param tstop={350u + (tdrop < 300u ? tdrop + 1u : 0) + (tgap < 300u ? tgl : 0)}
.csparam tstop_c={tstop}
.csparam halfvdd={vdd/2}
* supplies: the IP's vdd alone is measured; the bench's logic and bias mirror have their own
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xib vddb ibias tb_ibias iset={ibias}

* clk and en: 2 ns edges through the kit's buffer cells (bench supply). The clock is two pulse
* trains in series: Vclk's npre pulses (0: no end), then Vclk2's from tgap + tgl on (the R11 gap).
.param npre={tgap < 300u ? floor((tgap - 0.5u)/1u) + 1 : 0}
.param tres={tgap < 300u ? 0.5u + (npre + ceil(tgl/1u))*1u : 1}
Vclk clks clkg PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u {npre})
Vclk2 clkg 0 PULSE(0 {vdd} {tres} 2n 2n 0.498u 1u)
Xbclk clk clks vddb 0 sg13g2_buf_1
Ven ens 0 PWL(0 0 {ten} 0 {ten+2n} {vdd} {tdrop} {vdd} {tdrop+2n} 0 {tdrop+0.5u} 0 {tdrop+0.502u} {vdd})
Xben en ens vddb 0 sg13g2_buf_1

* the search logic: one input vector {clk en track cmp}, one output vector {code done en_cal
* strobe rail half}, MSB first; track (the track mode) tied low by the bench: the code is frozen
* after done. half (the half-LSB cell's control) drives the IP's half pin; the logic's own done
* and rail, the range flag (high with done when the search ended at code 0 or 127), go to the
* bench alone
Vtrack track 0 0
aadt [track] [d_track] tb_adc
aad [clk en cmp] [d_clk d_en d_cmp] tb_adc
.model tb_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
asar [d_clk d_en d_track d_cmp] [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_encal d_strobe d_rail d_half] sar
.model sar d_cosim simulation="$ROOT/build/cosim/thetasf_sar_cosim.so"
ada [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_encal d_strobe d_rail d_half]
+ [code6 code5 code4 code3 code2 code1 code0 done en_cal strobe rail half] tb_dac
.model tb_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* input: nine tones (20 kHz grid) around 0.40 V, through 10 kOhm per side
Vcm cm 0 {vicm}
V1p cm t1p SIN(0 {tone/2} 20k 0 0 0)
V2p t1p t2p SIN(0 {tone/2} 40k 0 0 21)
V3p t2p t3p SIN(0 {tone/2} 60k 0 0 85)
V4p t3p t4p SIN(0 {tone/2} 80k 0 0 191)
V5p t4p t5p SIN(0 {tone/2} 100k 0 0 339)
V6p t5p t6p SIN(0 {tone/2} 120k 0 0 170)
V7p t6p t7p SIN(0 {tone/2} 140k 0 0 44)
V8p t7p t8p SIN(0 {tone/2} 160k 0 0 268)
V9p t8p srcp SIN(0 {tone/2} 200k 0 0 130)
Ern srcn cm cm srcp 1
Rsp srcp inp 10k
Rsn srcn inn 10k

Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load

* chgtol: the floor of the charge each device's time-step error is measured against (ngspice's
* default 1e-14 C). At 1e-14 the steps at every sc_ref switch event shrank to 0.1..2 ns, and at
* one mismatch draw (seed 10007) the step collapsed there (design review R13); at 1e-13 that
* draw simulates, the run takes half the time points, and vrk - vr1 at every strobe of the tt
* run moves by at most 36 uV (0.03 LSB; the failure notes, section Simulation).
* The largest step, 20 ns (tran's fourth argument; 100 ns by default): sc_ref's switch events
* come 80..150 ns after each clk edge, and a step grown to 100 ns since the edge stepped onto
* them from afar; the Newton iteration there then failed at every smaller step ("Timestep too
* small") at a skew crossing (sf/70 C/1.14 V/wcs/80 nA, at 242.65 us, node xip.xbias.xd) with
* chgtol 1e-13, and at 31.6 us (node xip.xbias.pv) with the default 1e-14. Bounded at 20 or
* 50 ns the same deck ran. With trtol at 7 (below) the steps reach the bound more often, and
* at 50 ns the track bench's fresh search at slow stopped so at 5.185 us (node xib.pd); at 20 ns
* it runs (the failure notes, The check's time).
* xtrtol 7: with the logic's XSPICE devices in the circuit ngspice lowers the truncation-error
* factor trtol from its default 7 to 1 for the whole circuit; `set xtrtol=7` keeps the default,
* as in every bench of this project without XSPICE devices. The logic's devices (the d_cosim
* library and its bridges) are digital and hold no analog state that trtol would guard.
.options method=gear chgtol=1e-13
.save v(inp) v(inn) v(outp) v(outn) v(en) v(done) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) i(Vdd) v(en_cal) v(strobe) v(cmp) v(xip.hf) v(xip.nbias) v(rail) v(half)
.control
set num_threads=1
set xtrtol=7
tran 100n $&tstop_c 0 20n
meas tran t_en WHEN v(en)=halfvdd RISE=LAST
meas tran t_done WHEN v(done)=halfvdd RISE=1
let t_cal = (t_done - t_en)*1e6
echo "t_cal_us = $&t_cal"
* design review R4: the half pin reaches the DAC's half-LSB cell at done (its buffered control,
* and nbias's step)
let t_pre = t_done - 0.2u
let t_post = t_done + 10u
meas tran half_cell_pre_v FIND v(xip.hf) AT=t_pre
meas tran half_cell_post_v FIND v(xip.hf) AT=t_post
meas tran nbias_pre FIND v(xip.nbias) AT=t_pre
meas tran nbias_post FIND v(xip.nbias) AT=t_post
let nbias_step_uv = (nbias_post - nbias_pre) * 1e6
echo "nbias_step_uv = $&nbias_step_uv"
write cal.raw
.endc
.end

thetasf step: the biquad's step response at codes 0 and 127 (stability of the feedback loop)
* The IP with its code tied (the lowest and highest I_F, so the lowest and highest cut-off),
* half low, en high, en_cal low; a 40 mV differential input step at 20 us through 10 kOhm
* per side. Prints overshoot_pct and settle_us (to 1 % of the step) once per code: each
* printed value is judged.
.include benches/fixture.spice
.include ip/thetasf.spice
.param vicm=0.40 vstep=20m tstep=20u
.csparam tstepc={tstep}
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xib vddb ibias tb_ibias iset={ibias}
Vens ens 0 {vdd}
Xben en ens vddb 0 sg13g2_buf_1
Vclk clk 0 0
Vc6 code6 0 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 0
Vencal en_cal 0 0
Vstrobe strobe 0 0
Vcm cm 0 {vicm}
Vst srcp cm PWL(0 0 {tstep} 0 {tstep+2n} {vstep})
Ern srcn cm cm srcp 1
Rsp srcp inp 10k
Rsn srcn inn 10k
Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load
.options method=gear
.save v(outp) v(outn)
.control
set num_threads=1
let k = 0
dowhile k < 2
  if k = 1
    alter Vc6 dc = $&vddc
    alter Vc5 dc = $&vddc
    alter Vc4 dc = $&vddc
    alter Vc3 dc = $&vddc
    alter Vc2 dc = $&vddc
    alter Vc1 dc = $&vddc
    alter Vc0 dc = $&vddc
  end
  tran 50n 100u
  let vd = v(outp) - v(outn)
  meas tran v0 AVG vd FROM=10u TO=19.9u
  meas tran v1 AVG vd FROM=90u TO=100u
  meas tran vmax MAX vd FROM=20u TO=100u
  let dv = v1 - v0
  let os = 100 * (vmax - v1) / dv
  let err = abs(vd - v1)
  let lim = 0.01 * abs(dv)
  let outside = err gt lim
  let ts = (vecmax(outside * time) - tstepc) * 1e6
  echo "overshoot_pct = $&os"
  echo "settle_us = $&ts"
* the waveform for the datasheet's plot (docs/plots.py): step_code0.raw, then step_code127.raw
  if k = 0
    write step_code0.raw vd
  else
    write step_code127.raw vd
  end
  let k = k + 1
end
.endc
.end

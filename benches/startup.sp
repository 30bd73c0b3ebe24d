thetasf startup: every node at 0 V, vdd ramps with en low, then en rises (self-biased start-up)
* Shows that the self-biased blocks start from an empty state: the replica node (vx, vr1, vrk)
* and the filter's output common mode. en_cal follows en by 3 us, as the logic's synchroniser
* gives it, and the code stays at the reset code 64 (the logic holds it through its 48-clock
* start-up wait); clk runs, so the SC resistor works. The nodes are read once a clock, 10 ns
* before each rising clk edge (the strobe's phase; vx carries the SC resistor's ripple), and a
* node counts as settled from the last read outside +-1 % of its value at the end of the run
* (en + 110 us; the slowest node settles within about 35 us of en, startup at slow).
.include benches/fixture.spice
.include ip/thetasf.spice
.param vicm=0.40 ten=10u
.csparam ten_c={ten}
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddb vddb 0 PWL(0 0 2u {vdd})
Xib vddb ibias tb_ibias iset={ibias}
Vclk clks 0 PULSE(0 {vdd} 10n 2n 2n 0.498u 1u)
Xbclk clk clks vddb 0 sg13g2_buf_1
Ven ens 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Xben en ens vddb 0 sg13g2_buf_1
Vencal ecs 0 PWL(0 0 {ten+3u} 0 {ten+3.002u} {vdd})
Xbec en_cal ecs vddb 0 sg13g2_buf_1
Vc6 code6 0 PWL(0 0 2u {vdd})
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 0
Vstrobe strobe 0 0
Vcm cm 0 PWL(0 0 2u {vicm})
Rsp cm inp 10k
Rsn cm inn 10k
Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load
.options method=gear
.save v(outp) v(outn) v(xip.vx) v(xip.vr1) v(xip.vrk)
.control
set num_threads=1
tran 1u 120u 0 50n uic
* one read a clock: the 1 us grid from 0 falls 10 ns before each rising clk edge
linearize v(outp) v(outn) v(xip.vx) v(xip.vr1) v(xip.vrk)
let n = length(time)
let vocm = (v(outp) + v(outn)) / 2
let e_f = abs(vocm - vocm[n-1])
let l_f = 0.01 * abs(vocm[n-1])
let out_f = e_f gt l_f
let filter_us = (vecmax(out_f * time) - ten_c) * 1e6
let e_x = abs(v(xip.vx) - v(xip.vx)[n-1])
let l_x = 0.01 * abs(v(xip.vx)[n-1])
let out_x = e_x gt l_x
let e_1 = abs(v(xip.vr1) - v(xip.vr1)[n-1])
let l_1 = 0.01 * abs(v(xip.vr1)[n-1])
let out_1 = e_1 gt l_1
let e_k = abs(v(xip.vrk) - v(xip.vrk)[n-1])
let l_k = 0.01 * abs(v(xip.vrk)[n-1])
let out_k = e_k gt l_k
let rt = vecmax(out_x * time)
let r1 = vecmax(out_1 * time)
let rk = vecmax(out_k * time)
if r1 > rt
  let rt = r1
end
if rk > rt
  let rt = rk
end
let replica_us = (rt - ten_c) * 1e6
echo "filter_us = $&filter_us"
echo "replica_us = $&replica_us"
.endc
.end

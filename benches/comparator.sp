comparator: strongarm offset, decision time and static current (R2)
* clk 1 MHz through an sg13g2_buf_1 (2 ns edges). inn at vcm, inp = vcm + a slow ramp from
* -6 mV to +6 mV over 240 clocks (0.05 mV a decision); os_mv = v(inp) - v(inn) where outp first
* rises. Then +-10 mV steps (beyond the offset spread): t_dec_ns = clk (at the comparator
* pin) 50 % to outp 50 %, the larger of rise and fall. idd_static_na: the comparator's own
* supply with clk low (its resting state),
* averaged away from the edges; idd_clk_high_na: the same 250..450 ns after a decided rising edge.
* vcm: the inputs' level, the replica's level at tt (the `offset` bench's vcm_mv); at slow and
* fast give theirs with --at vcm=0.54 or 0.41
.param vcm=0.48
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XB clk ck0 vdd 0 sg13g2_buf_1
Vn inn 0 {vcm}
Vp inp 0 pwl(0 {vcm-6m} 3u {vcm-6m} 243u {vcm+6m} 245u {vcm+6m} 245.1u {vcm-10m} 247u {vcm-10m} 247.1u {vcm+10m} 250u {vcm+10m})
XCMP vdda 0 inp inn clk outp strongarm
.options method=gear reltol=1e-4 rshunt=1e12
.save v(inp) v(inn) v(outp) v(clk) i(vdda)
.control
set num_threads=1
tran 10n 250u
let vd = v(inp)-v(inn)
meas tran tflip when v(outp)=0.6 rise=1 from=3u to=244u
meas tran vflip find vd at=tflip
* the decision was taken at the last rising clk edge before tflip
let os_mv = vflip*1000
echo "os_mv = $&os_mv"
meas tran tck1 when v(clk)=0.6 rise=246
meas tran tq1 when v(outp)=0.6 fall=1 from=245u
meas tran tck2 when v(clk)=0.6 rise=248
meas tran tq2 when v(outp)=0.6 rise=1 from=247.2u
let tdf = (tq1-tck1)*1e9
let tdr = (tq2-tck2)*1e9
echo "t_dec_fall_ns = $&tdf"
echo "t_dec_rise_ns = $&tdr"
let t_dec_ns = tdf
if tdr > tdf
  let t_dec_ns = tdr
end
echo "t_dec_ns = $&t_dec_ns"
meas tran ih avg i(vdda) from=247.75u to=247.95u
meas tran il avg i(vdda) from=248.1u to=248.45u
let ih_na = abs(ih)*1e9
let il_na = abs(il)*1e9
* resting state (clk low, 31 of every 32 us in the search): the static figure
let idd_static_na = il_na
echo "idd_static_na = $&idd_static_na"
* clk high, 250..450 ns after a decided edge: the latch still creeping to the rails
echo "idd_clk_high_na = $&ih_na"
.endc
.end

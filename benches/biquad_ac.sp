* biquad_ac: sf_biquad block bench -- .op, .ac, .noise and a 20 kHz transient
* nbias from a bench NMOS diode (the unit sink W=2u L=16u) fed by a bench current I_F = if_na;
* inputs driven differentially around V_ICM through 10 kOhm per side; each output loaded with
* 0.5 pF (cap_cmim) plus the gate of a next stage (sg13_lv_nmos W=2u L=1u).
.param if_na=250
.param vicm=0.40
.param fsig=20k
.param asig=0.1
Vdd vdd 0 {vdd}
* bias: bench current into the unit-sink diode
Iif 0 nb {if_na*1n}
XMD nb nb 0 0 sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* differential source v(dd) = v(sp) - v(sn): 1 V for .ac and .noise; asig = 0.1 V peak, i.e. 200 mVpp
* differential (100 mVpp per side) at fsig for the transient
Vd dd 0 dc 0 ac 1 sin(0 {asig} {fsig})
Rdd dd 0 1g
Vcm cm 0 {vicm}
Ep sp cm dd 0 0.5
En sn cm dd 0 -0.5
Rsp sp inp 10k
Rsn sn inn 10k
Xdut vdd 0 inp inn outp outn nb sf_biquad
* load: 0.5 pF cap_cmim (18.2u x 18.2u) and a next-stage gate per output
XCLp outp 0 cap_cmim w=18.2u l=18.2u
XCLn outn 0 cap_cmim w=18.2u l=18.2u
XGp 0 outp 0 0 sg13_lv_nmos W=2u L=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGn 0 outn 0 0 sg13_lv_nmos W=2u L=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.options method=gear reltol=1e-4
.control
set num_threads=1
save outp outn vdd#branch
* ---- operating point
op
let vocm = (v(outp)+v(outn))/2
echo "vocm = $&vocm"
* ---- ac: differential gain v(outp,outn)/v(dd); q_est = |H(f0)|/|H(0)| at the -90 degree point;
* each meas target is preset to -1 so that a failed meas prints a visibly wrong figure
ac dec 100 10 10meg
let hdb = db(v(outp)-v(outn))
let hph = 180/pi*cph(v(outp)-v(outn))
let dc_gain_db = hdb[0]
let pk = vecmax(hdb)
let peak_db = pk - dc_gain_db
let lvl = dc_gain_db - 3
let f3db = -1
meas ac f3db when hdb=lvl fall=1
let f3db_khz = f3db/1000
let f90 = -1
meas ac f90 when hph=-90 fall=1
let h90 = -1
meas ac h90 find hdb at=f90
let q_est = 10^((h90 - dc_gain_db)/20)
echo "dc_gain_db = $&dc_gain_db"
echo "f3db_khz = $&f3db_khz"
echo "peak_db = $&peak_db"
echo "q_est = $&q_est"
let f0_khz = f90/1000
echo "f0_khz = $&f0_khz"
* ---- noise, input-referred to the differential input v(dd), 100 Hz .. 200 kHz
save all
noise v(outp,outn) Vd dec 50 100 200k 1
setplot noise2
let noise_uvrms = inoise_total*1e6
let onoise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
echo "onoise_uvrms = $&onoise_uvrms"
* ---- transient: 20 kHz, 200 mVpp differential; 2 periods settling, then 10 periods on a 50 ns grid
* (10000 points): DFT of v(outp)-v(outn) at harmonics 1..9, THD = sqrt(sum h2..h9^2)/h1
save outp outn vdd#branch
tran 50n 600u 0 100n
linearize v(outp) v(outn) i(Vdd)
let tt0 = time
let y = v(outp) - v(outn)
let npt = length(tt0)
let n0 = npt - 10000
let tw = tt0[n0,npt-1]
let yw = y[n0,npt-1]
let yw = yw - mean(yw)
let k = 1
let a1 = 0
let hsum = 0
while k < 10
  let sk = mean(yw*sin(2*pi*k*20e3*tw))
  let ck = mean(yw*cos(2*pi*k*20e3*tw))
  let ak = 2*sqrt(sk*sk+ck*ck)
  if k = 1
    let a1 = ak
  else
    let hsum = hsum + ak*ak
  end
  let k = k + 1
end
let thd_db = 10*log10(hsum/(a1*a1))
let a1_mv = a1*1000
echo "a1_mv = $&a1_mv"
echo "thd_db = $&thd_db"
* supply current of the block: mean over the transient (the bench bias current is not from vdd)
let idd_ua = -mean(i(Vdd))*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

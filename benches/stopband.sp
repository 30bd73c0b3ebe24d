thetasf stopband: the filter's attenuation from 1 to 100 MHz (design review R14)
* The IP (ip/thetasf.spice) with its code tied, half high, en high, en_cal low, clk held low;
* the differential source 1 V (ac) through 10 kOhm per side, V_ICM = 0.40 V; each output loaded
* with tb_load (benches/fixture.spice). The code is found as the calibration finds it, near
* 100 kHz: a successive-approximation search over the 7 bits on |H(100 kHz)| against the DC gain
* less 3 dB (one .ac at 1, 10 and 100 kHz a trial), then of the last code and the next one the one
* whose -3 dB point is nearer 100 kHz. At that code one .ac from 1 kHz to 100 MHz, 50 points a
* decade. Prints code, fc_khz, dc_gain_db, atten_db = the DC gain less the highest |H| from 1 to
* 30 MHz (positive: dB below the DC gain), atten100_db the same from 1 to 100 MHz, and the
* attenuation at 1, 3, 10, 30 and 100 MHz. Writes stopband_ac.txt (frequency in Hz, |H| in dB,
* one line a point) into the run's folder for the datasheet's plot (docs/plots.py).
.include benches/fixture.spice
.include ip/thetasf.spice
.param vicm=0.40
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
Vhalf half 0 {vdd}
Vencal en_cal 0 0
Vstrobe strobe 0 0
* differential source v(dd) = v(srcp) - v(srcn), 1 V ac, 10 kOhm per side into the inputs
Vd dd 0 dc 0 ac 1
Rdd dd 0 1g
Vcm cm 0 {vicm}
Ep srcp cm dd 0 0.5
En srcn cm dd 0 -0.5
Rsp srcp inp 10k
Rsn srcn inn 10k
Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load
.options method=gear reltol=1e-4
.save v(outp) v(outn)
.control
set num_threads=1
* State is kept in control variables (set), which no analysis's plot holds. Steps 0..6: the
* search, bit 6 down to bit 0 (a trial code is kept when its cut-off is below 100 kHz); steps 7
* and 8: the code found and the next one, each one's -3 dB point, the nearer to 100 kHz kept;
* step 9: the response at the code kept.
set code = 0
set best = 0
set bestdev = 1e9
set step = 0
dowhile $step < 10
  if $step < 7
    let trial = $code + 2^(6 - $step)
  else
    if $step < 9
      let trial = $code + $step - 7
    else
      let trial = $best
    end
  end
  if trial < 127.5
    let v6 = vddc*(floor(trial/64) - 2*floor(trial/128))
    let v5 = vddc*(floor(trial/32) - 2*floor(trial/64))
    let v4 = vddc*(floor(trial/16) - 2*floor(trial/32))
    let v3 = vddc*(floor(trial/8) - 2*floor(trial/16))
    let v2 = vddc*(floor(trial/4) - 2*floor(trial/8))
    let v1 = vddc*(floor(trial/2) - 2*floor(trial/4))
    let v0 = vddc*(trial - 2*floor(trial/2))
    alter Vc6 dc = $&v6
    alter Vc5 dc = $&v5
    alter Vc4 dc = $&v4
    alter Vc3 dc = $&v3
    alter Vc2 dc = $&v2
    alter Vc1 dc = $&v1
    alter Vc0 dc = $&v0
    set trialv = $&trial
    if $step < 7
      ac dec 1 1k 100k
      let hs = db(v(outp)-v(outn))
      let drop = hs[0] - hs[length(hs)-1]
      if drop > 3.0103
        set code = $trialv
      end
    else
      if $step < 9
        ac dec 200 50k 200k
        let hs = db(v(outp)-v(outn))
        let lvl = hs[0] - 3.0103
        let fk = -1
        meas ac fk when hs=lvl fall=1
        let dev = abs(fk - 100e3)
        if dev < $bestdev
          set best = $trialv
          set bestdev = $&dev
        end
      end
    end
  end
  let stepn = $step + 1
  set step = $&stepn
end
* ---- the response at the code kept, 1 kHz .. 100 MHz
ac dec 50 1k 100meg
let hdb = db(v(outp)-v(outn))
let dc_gain_db = hdb[0]
let lvl = dc_gain_db - 3.0103
let fc = -1
meas ac fc when hdb=lvl fall=1
let fc_khz = fc/1000
let hmax30 = 0
meas ac hmax30 max hdb from=1meg to=30meg
let hmax100 = 0
meas ac hmax100 max hdb from=1meg to=100meg
let atten_db = dc_gain_db - hmax30
let atten100_db = dc_gain_db - hmax100
let h1 = 0
meas ac h1 find hdb at=1meg
let h3 = 0
meas ac h3 find hdb at=3meg
let h10 = 0
meas ac h10 find hdb at=10meg
let h30 = 0
meas ac h30 find hdb at=30meg
let h100 = 0
meas ac h100 find hdb at=100meg
let att_1meg_db = dc_gain_db - h1
let att_3meg_db = dc_gain_db - h3
let att_10meg_db = dc_gain_db - h10
let att_30meg_db = dc_gain_db - h30
let att_100meg_db = dc_gain_db - h100
echo "code = $best"
echo "fc_khz = $&fc_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "atten_db = $&atten_db"
echo "atten100_db = $&atten100_db"
echo "att_1meg_db = $&att_1meg_db"
echo "att_3meg_db = $&att_3meg_db"
echo "att_10meg_db = $&att_10meg_db"
echo "att_30meg_db = $&att_30meg_db"
echo "att_100meg_db = $&att_100meg_db"
set wr_singlescale
set wr_vecnames
wrdata stopband_ac.txt hdb
.endc
.end

thetasf core_dc: DC gain of the biquad alone (drawn: its extracted netlist), half by half
* I_F = 250 nA (the calibrated I_F is about 245..260 nA over the corners) from a bench current
* into one unit sink as a diode (the DAC's nbias diode, W=2u L=16u), mirrored by the biquad's own
* sinks. Inputs through 10 kOhm per side around 0.40 V, outputs loaded as in cal (tb_load).
* The core is two matched halves, each a follower loop of unity DC gain; each half's gain is
* taken alone (its input moved +-10 mV at DC, the other held at 0.40 V): gain_p_db, gain_n_db.
* dc_gain_db is the lower of the two (a half's gain error is both a gain error and a conversion
* of common mode to differential); dc_gain_diff_db is the differential gain, (g_p + g_n)/2.
.include benches/fixture.spice
.param vicm=0.40
Vdd vdd 0 {vdd}
Iif vdd nb 250n
XMD nb nb 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vcm cm 0 {vicm}
Vsp srcp cm 0
Vsn srcn cm 0
Rsp srcp inp 10k
Rsn srcn inn 10k
Xbq vdd 0 inp inn outp outn nb sf_biquad
Xlp outp 0 tb_load
Xln outn 0 tb_load
.options method=gear reltol=1e-5
.control
set num_threads=1
dc Vsp -10m 10m 20m
let gp = (v(outp)[1] - v(outp)[0]) / 20m
let vocm = (v(outp)[0] + v(outn)[0] + v(outp)[1] + v(outn)[1]) / 4
set gp_s = "$&gp"
set vocm_s = "$&vocm"
dc Vsn -10m 10m 20m
let gn = (v(outn)[1] - v(outn)[0]) / 20m
let gp = $gp_s
let gain_p_db = 20*log10(abs(gp))
let gain_n_db = 20*log10(abs(gn))
let dc_gain_diff_db = 20*log10(abs((gp + gn)/2))
let dc_gain_db = gain_p_db
if gain_n_db < gain_p_db
  let dc_gain_db = gain_n_db
end
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "dc_gain_diff_db = $&dc_gain_diff_db"
echo "dc_gain_db = $&dc_gain_db"
echo "vocm_v = $vocm_s"
.endc
.end

thetasf en_low: the whole circuit powered, en held low (the state before the first enable)
* The datasheet's state of the outputs while en is low (design review R18 (c)). vdd up, en low,
* the logic in reset as en low makes it (code 64, done and half, en_cal and strobe low), the clock
* running at 1 MHz (the chip's clock does not stop for the IP), ibias pushed into the pin as in
* operation, the inputs at their common mode (0.40 V through 10 kOhm per side), the bench load
* on each output. A transient from the operating point (the kit notes: idle current from a
* transient, not from .op) over 20 us, read from 10 to 20 us: the outputs' voltages, the IP's
* supply current (vdd alone; the bench's buffers and mirror have their own supply), the
* current the inputs draw from their source and the ibias pin's voltage. Then .ac with a
* 1 A test current into outp (0 in the transient): outp's impedance at 1 Hz (its leakage
* resistance) and at 100 kHz.
.include benches/fixture.spice
.include ip/thetasf.spice
.param vicm=0.40
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xib vddb ibias tb_ibias iset={ibias}
Vclk clks 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Xbclk clk clks vddb 0 sg13g2_buf_1
Vens ens 0 0
Xben en ens vddb 0 sg13g2_buf_1
* the logic's outputs in reset: code 64 (code6 high), half, en_cal, strobe low
Vc6 code6 0 {vdd}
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
Rsp cm inp 10k
Rsn cm inn 10k
Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load
* The comparator's SR latch (its output cmpi) starts at 0: its operating point can be the latch's
* metastable middle, an equilibrium that a transient without noise keeps, with current through
* both NOR gates and the output buffer (37 uA at tt on 9dfa463); a latch powered up settles to
* either state within nanoseconds, and either state draws no current.
.ic v(xip.cmpi)=0
* test current into outp for the impedance (.ac only)
Iz 0 outp DC 0 AC 1
.options method=gear
.save v(outp) v(outn) v(ibias) i(Vdd) i(Vcm)
.control
set num_threads=1
tran 10n 20u
meas tran voutp_v AVG v(outp) FROM=10u TO=20u
meas tran voutn_v AVG v(outn) FROM=10u TO=20u
meas tran vibias_v AVG v(ibias) FROM=10u TO=20u
meas tran idd_a AVG i(Vdd) FROM=10u TO=20u
meas tran icm_a AVG i(Vcm) FROM=10u TO=20u
let idd_na = -idd_a * 1e9
let iin_pa = -icm_a * 1e12
let voutp_mv = voutp_v * 1e3
let voutn_mv = voutn_v * 1e3
let vibias_mv = vibias_v * 1e3
echo "idd_na = $&idd_na"
echo "iin_pa = $&iin_pa"
echo "voutp_mv = $&voutp_mv"
echo "voutn_mv = $&voutn_mv"
echo "vibias_mv = $&vibias_mv"
ac dec 10 1 1meg
meas ac zout_1hz FIND vm(outp) AT=1
meas ac zout_100k FIND vm(outp) AT=100k
let zout_mohm_1hz = zout_1hz / 1e6
let zout_kohm_100k = zout_100k / 1e3
echo "zout_mohm_1hz = $&zout_mohm_1hz"
echo "zout_kohm_100k = $&zout_kohm_100k"
.endc
.end

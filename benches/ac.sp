robdrv small-signal gain and band

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut vdd 0 in out robdrv

* 1 pF unless a row's at sets cload, whose .param signoff places after this one
.param cload=1p
cload out 0 {cload}

.control
* reference current at the DC point
op
let iref_ua = 1e6 * @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
echo "iref_ua = $&iref_ua"
if iref_ua < 4.3
  echo "reference current $&iref_ua uA is below 80% of its lowest design value"
  quit 1
end

* follower bias current at the DC point
let follower_ma = 1e3 * @n.xdut.xfollower.xsink.nsg13_lv_nmos[ids]
echo "follower_ma = $&follower_ma"

ac dec 50 10k 20g

* gain at 500 MHz
let gain = db(v(out) / v(in))
meas ac gain_db find gain at=500e6

* band edges 3 dB below the peak
meas ac peak_db max gain from=10e3 to=20e9
let edge = peak_db - 3
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
let f_low_mhz = f_low / 1e6
let f_high_mhz = f_high / 1e6
let peaking_db = peak_db - gain_db
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "peaking_db = $&peaking_db"

* stage 2 gain and cancellation balance
* k is NL/N2 of robdrv_core; tests/test_cells.py holds the two equal
let k_load = 1/30
let stage2 = mag(v(xdut.out2) / v(xdut.x))
meas ac a2 find stage2 at=500e6
let ka23 = k_load * a2 * a2 * a2
echo "ka23 = $&ka23"
.endc
.end

robdrv small-signal gain and band

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut vdd 0 in out vdd robdrv

* 1 pF unless a row's at sets cload, whose .param signoff places after this one
.param cload=1p
cload out 0 {cload}

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense xdut.vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

* load bias probe
* A unit's devices outside the driver, with their gates on VBNL and VBPL and its drain held
* at OUT2 carries the load's DC currents, which the extracted core does not
* name. Its gates draw no DC current and its drain source only senses OUT2.
xproben probe xdut.vbnl 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xprobep probe xdut.vbpl vdd vdd sg13_lv_pmos w=11u l=0.2u ng=2
eprobe probe 0 xdut.out2 0 1

.control
* unit current at the DC point, from the replica on VBP
op
let unit_ua = 1e6 * abs(@n.xsensep.nsg13_lv_pmos[ids])
echo "unit_ua = $&unit_ua"
if unit_ua < 37.1
  echo "unit current $&unit_ua uA is below 80% of its lowest design value"
  quit 1
end

* active load bias at the DC point
let load_nmos_ua = 1e6 * abs(@n.xproben.nsg13_lv_nmos[ids])
let load_pmos_ua = 1e6 * abs(@n.xprobep.nsg13_lv_pmos[ids])
let load_balance = load_pmos_ua / load_nmos_ua
let load_density = load_nmos_ua / unit_ua
let vbpl_v = v(xdut.vbpl)
let vbnl_v = v(xdut.vbnl)
let load_pmos_margin_v = abs(@n.xprobep.nsg13_lv_pmos[vds]) - abs(@n.xprobep.nsg13_lv_pmos[vdss])
let load_nmos_margin_v = abs(@n.xproben.nsg13_lv_nmos[vds]) - abs(@n.xproben.nsg13_lv_nmos[vdss])
echo "load_nmos_ua = $&load_nmos_ua"
echo "load_pmos_ua = $&load_pmos_ua"
echo "load_balance = $&load_balance"
echo "load_density = $&load_density"
echo "vbpl_v = $&vbpl_v"
echo "vbnl_v = $&vbnl_v"
echo "load_pmos_margin_v = $&load_pmos_margin_v"
echo "load_nmos_margin_v = $&load_nmos_margin_v"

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

* stage 2 gain, held by core_a2
let stage2 = mag(v(xdut.out2) / v(xdut.x))
meas ac a2 find stage2 at=500e6
.endc
.end

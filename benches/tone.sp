robdrv 500 MHz tone gain and supply power

.include $ROOT/cells/robdrv.sp

* 17 mV at the source gives about 15 mV peak on the pin
vdd vdd 0 {vdd}
vsrc src 0 dc 0 sin(0 17m 500meg)
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense xdut.vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
* unit current at the DC point, from the replica on VBP
op
let unit_ua = 1e6 * abs(@n.xsensep.nsg13_lv_pmos[ids])
echo "unit_ua = $&unit_ua"
if unit_ua < 37.1
  echo "unit current $&unit_ua uA is below 80% of its lowest design value"
  quit 1
end
tran 1p 40n 0 20p

* fundamentals over the last ten periods
let w = 2 * pi * 500e6
let out_cos = v(out) * cos(w * time)
let out_sin = v(out) * sin(w * time)
let in_cos = v(in) * cos(w * time)
let in_sin = v(in) * sin(w * time)
meas tran oc integ out_cos from=20n to=40n
meas tran os integ out_sin from=20n to=40n
meas tran ic integ in_cos from=20n to=40n
meas tran is integ in_sin from=20n to=40n
let out_peak_mv = 1e3 * sqrt(oc * oc + os * os) / 10n
let in_peak_mv = 1e3 * sqrt(ic * ic + is * is) / 10n
let gain_db = 20 * log10(out_peak_mv / in_peak_mv)
echo "in_peak_mv = $&in_peak_mv"
echo "out_peak_mv = $&out_peak_mv"
echo "gain_db = $&gain_db"

* supply power over the same window
let supply = -i(vdd)
meas tran supply_avg avg supply from=20n to=40n
meas tran vdd_avg avg v(vdd) from=20n to=40n
let power_mw = 1e3 * supply_avg * vdd_avg
echo "power_mw = $&power_mw"
.endc
.end

robdrv input impedance at 500 MHz

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p

.control
* reference current at the DC point
op
let iref_ua = 1e6 * @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
echo "iref_ua = $&iref_ua"
if iref_ua < 4.3
  echo "reference current $&iref_ua uA is below 80% of its lowest design value"
  quit 1
end

ac lin 1 500meg 500meg

* impedance into IN from the current through rsrc
let zin = 50 * v(in) / (v(src) - v(in))
let yin = 1 / zin
let rin_kohm = 1e-3 / real(yin)
let cin_ff = 1e15 * imag(yin) / (2 * pi * 500e6)
echo "rin_kohm = $&rin_kohm"
echo "cin_ff = $&cin_ff"

* reflection against 50 ohm
let gamma = (zin - 50) / (zin + 50)
let s11_db = db(gamma)
echo "s11_db = $&s11_db"
.endc
.end

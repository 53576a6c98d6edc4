robdrv input impedance at 500 MHz

.include $ROOT/cells/robdrv.sp

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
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

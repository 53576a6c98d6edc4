robdrv supply rejection at 500 MHz

.include $ROOT/cells/robdrv.sp

* the input source is AC-grounded, so IN sees 50 ohm to ground
vdd vdd 0 dc {vdd} ac 0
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

* signal gain from the input pin
ac lin 1 500meg 500meg
let signal_gain_db = db(v(out) / v(in))
echo "signal_gain_db = $&signal_gain_db"
set signal_gain_db = "$&signal_gain_db"

* supply to output with the source off
alter vsrc ac = 0
alter vdd ac = 1
ac lin 1 500meg 500meg
let supply_gain_db = db(v(out) / v(vdd))
echo "supply_gain_db = $&supply_gain_db"

* rejection is positive when OUT moves less than VDD
let psrr_db = -supply_gain_db
let psrr_input_db = $signal_gain_db - supply_gain_db
echo "psrr_db = $&psrr_db"
echo "psrr_input_db = $&psrr_input_db"
.endc
.end

robdrv core stage 2 gain

vdd vdd 0 {vdd}

* core as in the driver, with its own bias and output follower
xdut vdd 0 x x out2 out2 out2 vbp vbpl vbnl robdrv_core
xgmref vdd 0 vbp vbpl vbnl vdd 0 robdrv_gmref
xfollower vdd 0 out2 out vbn vdd 0 robdrv_follower
xbias vdd 0 vbn 0 robdrv_bias
cload out 0 1p

* stage 1 stand-in, a current into X
iin 0 x dc 0 ac 1

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
* unit current at the DC point, from the replica on VBP
op
let unit_ua = 1e6 * abs(@n.xsensep.nsg13_lv_pmos[ids])
echo "unit_ua = $&unit_ua"
if unit_ua < 37.1
  echo "unit current $&unit_ua uA is below 80% of its lowest design value"
  quit 1
end

ac dec 20 100meg 2g

* stage 2 gain at 500 MHz
let stage2 = mag(v(out2) / v(x))
meas ac a2 find stage2 at=500e6
.endc
.end

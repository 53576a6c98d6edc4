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

.control
* reference current at the DC point
op
let iref_ua = 1e6 * @n.xgmref.xm1.nsg13_lv_nmos[ids]
echo "iref_ua = $&iref_ua"
if iref_ua < 4.3
  echo "reference current $&iref_ua uA is below 80% of its lowest design value"
  quit 1
end

ac dec 20 100meg 2g

* stage 2 gain at 500 MHz
let stage2 = mag(v(out2) / v(x))
meas ac a2 find stage2 at=500e6
.endc
.end

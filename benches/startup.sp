robdrv start-up from a supply ramp

.include $ROOT/cells/robdrv.sp

* supply ramps from 0 in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc 0
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) i(vdd) v(out) @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
tran 1n 10u 0 2n
let supply_current = -i(vdd)
wrdata startup.txt v(vdd) supply_current v(out)

* reference current at the end of the run
let iref = 1e6 * @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
meas tran iref_ua find iref at=10u
if iref_ua < 4.3
  echo "reference current $&iref_ua uA is below 80% of its lowest design value"
  quit 1
end
.endc
.end

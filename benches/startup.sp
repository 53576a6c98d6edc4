robdrv start-up from a supply ramp

.include $ROOT/cells/robdrv.sp

* supply ramps from 0 in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc 0
rsrc src in 50
xdut vdd 0 in out vdd robdrv
cload out 0 1p

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense xdut.vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) i(vdd) v(out) @n.xsensep.nsg13_lv_pmos[ids]
tran 1n 10u 0 2n
let supply_current = -i(vdd)
wrdata startup.txt v(vdd) supply_current v(out)

* unit current at the end of the run, from the replica on VBP
let unit = 1e6 * abs(@n.xsensep.nsg13_lv_pmos[ids])
meas tran unit_ua find unit at=10u
if unit_ua < 37.1
  echo "unit current $&unit_ua uA is below 80% of its lowest design value"
  quit 1
end
.endc
.end

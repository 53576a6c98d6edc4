robdrv supply current of each block at the DC point

.include $ROOT/benches/wired.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsrc src 0 dc 0
rsrc src in 50
cload out 0 1p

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

* each block's current from VDD; the follower's is its sink's
let input_ma = 1e3 * i(vinput)
let core_ma = 1e3 * i(vcore)
let follower_ma = 1e3 * i(vfollower)
let bias_ma = 1e3 * i(vbias)
let gmref_ma = 1e3 * i(vgmref)
let enable_ua = 1e6 * i(venable)
echo "input_ma = $&input_ma"
echo "core_ma = $&core_ma"
echo "follower_ma = $&follower_ma"
echo "bias_ma = $&bias_ma"
echo "gmref_ma = $&gmref_ma"
echo "enable_ua = $&enable_ua"
.endc
.end

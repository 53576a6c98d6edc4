robdrv power-down, wake and shutdown

* supply ramps in 1 us with EN held low, EN rises at 2.5 us and falls at 6 us
* 2.2 to 2.5 us gives the power-down current before the first wake, 3.5 us
* the wake's window and 1.3 us the shutdown's, each with 0.3 us of final values
vdd vdd 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 2.5u 0 2.501u {vdd} 6u {vdd} 6.001u 0)
ren enpin en 100

* 17 mV at the source gives about 15 mV peak on the pin, running throughout
vsrc src 0 dc 0 sin(0 17m 500meg)
rsrc src in 50
cload out 0 1p

.include $ROOT/benches/wired.sp

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vdd) i(vdd) v(out) v(en) v(vbp) @n.xsensep.nsg13_lv_pmos[ids]
+ i(vinput) i(vcore) i(vfollower) i(vbias) i(vgmref) i(venable)
* 100 ps steps, 20 a period of the tone: the wake and shutdown read as with
* 50 ps steps within 0.01 us, and 200 ps steps leave the tone's DFT unsettled
tran 100p 7.3u 0 100p

* waveforms for the settling measurements
let supply_current = -i(vdd)
let unit = abs(@n.xsensep.nsg13_lv_pmos[ids])
let vbp = v(vbp)
wrdata powerdown.txt supply_current v(out) v(en) unit vbp

* leakage of each block from VDD before the first wake, 2.2 to 2.5 us
meas tran leak_input_a avg i(vinput) from=2.2u to=2.5u
meas tran leak_core_a avg i(vcore) from=2.2u to=2.5u
meas tran leak_follower_a avg i(vfollower) from=2.2u to=2.5u
meas tran leak_bias_a avg i(vbias) from=2.2u to=2.5u
meas tran leak_gmref_a avg i(vgmref) from=2.2u to=2.5u
meas tran leak_enable_a avg i(venable) from=2.2u to=2.5u
let leak_input_ua = 1e6 * leak_input_a
let leak_core_ua = 1e6 * leak_core_a
let leak_follower_ua = 1e6 * leak_follower_a
let leak_bias_ua = 1e6 * leak_bias_a
let leak_gmref_ua = 1e6 * leak_gmref_a
let leak_enable_ua = 1e6 * leak_enable_a
echo "leak_input_ua = $&leak_input_ua"
echo "leak_core_ua = $&leak_core_ua"
echo "leak_follower_ua = $&leak_follower_ua"
echo "leak_bias_ua = $&leak_bias_ua"
echo "leak_gmref_ua = $&leak_gmref_ua"
echo "leak_enable_ua = $&leak_enable_ua"
.endc
.end

robdrv power-down, wake and shutdown

.include $ROOT/cells/robdrv.sp

* supply ramps in 1 us with EN held low, EN rises at 2.5 us and falls at 6 us
* 2.2 to 2.5 us gives the power-down current before the first wake, 3.5 us
* the wake's window and 1.3 us the shutdown's, each with 0.3 us of final values
vdd vdd 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 2.5u 0 2.501u {vdd} 6u {vdd} 6.001u 0)
ren enpin en 100

* 17 mV at the source gives about 15 mV peak on the pin, running throughout
vsrc src 0 dc 0 sin(0 17m 500meg)
rsrc src in 50
xdut vdd 0 in out en robdrv
cload out 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vdd) i(vdd) v(out) v(en) v(xdut.vbp) @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xfollower.xmsf.nsg13_lv_nmos[ids] @n.xdut.xbias.xsref.nsg13_lv_pmos[ids]
+ @n.xdut.xinput.xs1u1.xp.nsg13_lv_pmos[ids]
+ @n.xdut.xenable.xp1.nsg13_lv_pmos[ids] @n.xdut.xenable.xp2.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xm3.nsg13_lv_pmos[ids] @n.xdut.xgmref.xm4.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xm6.nsg13_lv_pmos[ids] @n.xdut.xgmref.xmpu.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xpd.nsg13_lv_pmos[ids] @n.xdut.xgmref.xmfn.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xdp.nsg13_lv_pmos[ids] @n.xdut.xgmref.xsf.nsg13_lv_nmos[ids]
+ @n.xdut.xgmref.xsn.nsg13_lv_pmos[ids] @n.xdut.xgmref.xpdvpg.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xm5.nsg13_lv_nmos[ids] @n.xdut.xgmref.xpdvbpl.nsg13_lv_pmos[ids]
+ @n.xdut.xgmref.xmsten.nsg13_lv_nmos[ids] @n.xdut.xgmref.xssf.nsg13_lv_nmos[ids]
* 50 ps steps, 40 a period of the tone
tran 50p 7.3u 0 50p

* waveforms for the settling measurements
let supply_current = -i(vdd)
let iref = @n.xdut.xgmref.xm1.nsg13_lv_nmos[ids]
let vbp = v(xdut.vbp)
wrdata powerdown.txt supply_current v(out) v(en) iref vbp

* leakage of each block, and of each reference branch and bias resistor,
* before the first wake, 2.2 to 2.5 us
* Each block's figure is the current of its devices from VDD. VBP's pull-up
* is left out because the planted fault removes it: its current beyond what
* M5 leaks (leak_vbp) flows into the unit gates' coupling capacitors, and the
* remainder after the blocks (leak_rest) holds it with the core's own.
let leak_follower = abs(@n.xdut.xfollower.xmsf.nsg13_lv_nmos[ids])
let leak_bias = abs(@n.xdut.xbias.xsref.nsg13_lv_pmos[ids])
let leak_input = 28 * abs(@n.xdut.xinput.xs1u1.xp.nsg13_lv_pmos[ids])
let leak_enable = abs(@n.xdut.xenable.xp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xenable.xp2.nsg13_lv_pmos[ids])
let leak_gmref = abs(@n.xdut.xgmref.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xm4.nsg13_lv_pmos[ids])
+ + abs(@n.xdut.xgmref.xm6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xmpu.nsg13_lv_pmos[ids])
+ + abs(@n.xdut.xgmref.xpd.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xmfn.nsg13_lv_pmos[ids])
+ + abs(@n.xdut.xgmref.xdp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xsf.nsg13_lv_nmos[ids])
+ + abs(@n.xdut.xgmref.xsn.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xpdvpg.nsg13_lv_pmos[ids])
+ + abs(@n.xdut.xgmref.xpdvbpl.nsg13_lv_pmos[ids])
let leak_iref = abs(@n.xdut.xgmref.xm1.nsg13_lv_nmos[ids])
let leak_mirror = abs(@n.xdut.xgmref.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xm4.nsg13_lv_pmos[ids])
let leak_startup = abs(@n.xdut.xgmref.xmsten.nsg13_lv_nmos[ids]) + abs(@n.xdut.xgmref.xm6.nsg13_lv_pmos[ids])
let leak_vbp = abs(@n.xdut.xgmref.xm5.nsg13_lv_nmos[ids])
let leak_divider = abs(@n.xdut.xgmref.xsn.nsg13_lv_pmos[ids])
let leak_sf = abs(@n.xdut.xgmref.xssf.nsg13_lv_nmos[ids])
let leak_vbpl = abs(@n.xdut.xgmref.xpdvbpl.nsg13_lv_pmos[ids]) + abs(@n.xdut.xgmref.xdp.nsg13_lv_pmos[ids])
meas tran leak_follower_a avg leak_follower from=2.2u to=2.5u
meas tran leak_bias_a avg leak_bias from=2.2u to=2.5u
meas tran leak_input_a avg leak_input from=2.2u to=2.5u
meas tran leak_enable_a avg leak_enable from=2.2u to=2.5u
meas tran leak_gmref_a avg leak_gmref from=2.2u to=2.5u
meas tran leak_total_a avg supply_current from=2.2u to=2.5u
meas tran leak_iref_a avg leak_iref from=2.2u to=2.5u
meas tran leak_mirror_a avg leak_mirror from=2.2u to=2.5u
meas tran leak_startup_a avg leak_startup from=2.2u to=2.5u
meas tran leak_vbp_a avg leak_vbp from=2.2u to=2.5u
meas tran leak_divider_a avg leak_divider from=2.2u to=2.5u
meas tran leak_sf_a avg leak_sf from=2.2u to=2.5u
meas tran leak_vbpl_a avg leak_vbpl from=2.2u to=2.5u
let leak_rest = leak_total_a - leak_follower_a - leak_bias_a - leak_input_a - leak_enable_a - leak_gmref_a
let scale = 1e6
let leak_follower_ua = scale * leak_follower_a
let leak_bias_ua = scale * leak_bias_a
let leak_input_ua = scale * leak_input_a
let leak_enable_ua = scale * leak_enable_a
let leak_gmref_ua = scale * leak_gmref_a
let leak_rest_ua = scale * leak_rest
let leak_iref_ua = scale * leak_iref_a
let leak_mirror_ua = scale * leak_mirror_a
let leak_startup_ua = scale * leak_startup_a
let leak_vbp_ua = scale * leak_vbp_a
let leak_divider_ua = scale * leak_divider_a
let leak_sf_ua = scale * leak_sf_a
let leak_vbpl_ua = scale * leak_vbpl_a
echo "leak_follower_ua = $&leak_follower_ua"
echo "leak_bias_ua = $&leak_bias_ua"
echo "leak_input_ua = $&leak_input_ua"
echo "leak_enable_ua = $&leak_enable_ua"
echo "leak_gmref_ua = $&leak_gmref_ua"
echo "leak_rest_ua = $&leak_rest_ua"
echo "leak_iref_ua = $&leak_iref_ua"
echo "leak_mirror_ua = $&leak_mirror_ua"
echo "leak_startup_ua = $&leak_startup_ua"
echo "leak_vbp_ua = $&leak_vbp_ua"
echo "leak_divider_ua = $&leak_divider_ua"
echo "leak_sf_ua = $&leak_sf_ua"
echo "leak_vbpl_ua = $&leak_vbpl_ua"
.endc
.end

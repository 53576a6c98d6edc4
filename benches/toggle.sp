robdrv EN toggled off and on three times under a running tone

.include $ROOT/cells/robdrv.sp

* supply ramps in 1 us with EN high, so the driver starts as at power-up and
* settles by 2.6 us. EN then falls and rises three times: each off stretch
* 1 us, each on stretch 3.5 us, the wake's window with 0.3 us of final values.
vdd vdd 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1u {vdd} 2.6u {vdd} 2.601u 0 3.6u 0 3.601u {vdd}
+ 7.1u {vdd} 7.101u 0 8.1u 0 8.101u {vdd} 11.6u {vdd} 11.601u 0 12.6u 0 12.601u {vdd})
ren enpin en 100

* 17 mV at the source gives about 15 mV peak on the pin, running throughout
vsrc src 0 dc 0 sin(0 17m 500meg)
rsrc src in 50
xdut vdd 0 in out en robdrv
cload out 0 1p

* replica unit on VBP, supplied through a copy of VDD
esensevdd sensevdd 0 vdd 0 1
xsensen sense sense 0 0 sg13_lv_nmos w=5u l=0.2u ng=2
xsensep sense xdut.vbp sensevdd sensevdd sg13_lv_pmos w=11u l=0.2u ng=2

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vdd) i(vdd) v(out) v(en) v(xdut.vbp) @n.xsensep.nsg13_lv_pmos[ids]
* 100 ps steps, 20 a period of the tone: the wake and shutdown read as with
* 50 ps steps within 0.01 us, and 200 ps steps leave the tone's DFT unsettled
tran 100p 16.1u 0 100p

* waveforms for the settling measurements
let supply_current = -i(vdd)
let unit = abs(@n.xsensep.nsg13_lv_pmos[ids])
let vbp = v(xdut.vbp)
wrdata toggle.txt supply_current v(out) v(en) unit vbp
.endc
.end

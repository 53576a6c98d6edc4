robdrv g_m reference unit current

vdd vdd 0 {vdd}

* reference enabled, with VBPL and VBNL on its own capacitors
xdut vdd 0 vbp vbpl vbnl vdd 0 robdrv_gmref

* one unit PMOS on VBP, its drain held at 0.55 V
xunit d vbp vdd vdd sg13_lv_pmos w=11u l=0.2u ng=2
vd d 0 0.55

.control
op
let unit_ua = 1e6 * i(vd)
echo "unit_ua = $&unit_ua"
.endc
.end
